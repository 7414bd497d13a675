import math
import re
from pathlib import Path

import pytest

from andros import passives
from andros.passives import PassivesError

FIXTURE = Path(__file__).parent / "fixtures" / "passives_ngspice.txt"
PRINTED = re.compile(r"^(r_5p73|r_0p35|c_mim) = ([-+0-9.eE]+)$")
# geometry of the fixture's deck
DECK = {"r_5p73": (5.73, 5.78), "r_0p35": (0.35, 1.04), "c_mim": (9.27, 9.28)}


def read_fixture(path):
    """{(section, temperature): {name: value}} of the ngspice fixture, failing on any line it does not know."""
    assert path.is_file(), f"fixture {path} does not exist"
    runs = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        if line.startswith("== "):
            words = line.split()
            assert len(words) == 3, f"{path}:{number}: run line not understood: {line}"
            current = runs.setdefault((words[1], float(words[2])), {})
            continue
        match = PRINTED.match(line)
        assert match and current is not None, f"{path}:{number}: line not understood: {line}"
        current[match.group(1)] = float(match.group(2))
    assert runs and all(set(values) == set(DECK) for values in runs.values()), f"{path}: runs incomplete"
    return runs


def within(result):
    return abs(result["value"] / result["target"] - 1) <= passives.TOLERANCE


def on_grid(length):
    return abs(length / passives.GRID - round(length / passives.GRID)) < 1e-6


@pytest.mark.parametrize("value, length", [(400.0, 5.78), (296.0, 3.94)])
def test_shifter_resistors_take_one_wide_leg(value, length):
    result = passives.resistor(value)
    assert result["device"] == "sky130_fd_pr__res_high_po_5p73"
    assert result["geometry"] == {"w": 5.73, "l": length, "legs": 1, "parallel": False}
    assert within(result)


def test_narrow_width_gives_its_own_device():
    result = passives.resistor(2000.0, width=0.35)
    assert result["device"] == "sky130_fd_pr__res_high_po_0p35"
    assert on_grid(result["geometry"]["l"]) and within(result)


@pytest.mark.parametrize("value, legs, parallel", [(200.1, None, False), (400.4, 2, False), (100.1, 2, True)])
def test_leg_just_above_the_minimum_is_taken(value, legs, parallel):
    result = passives.resistor(value, legs=legs, parallel=parallel)
    assert result["geometry"]["legs"] == (legs or 1)
    assert within(result)


@pytest.mark.parametrize("value, legs, parallel", [(199.9, None, False), (399.8, 2, False), (99.9, 2, True)])
def test_leg_just_below_the_minimum_is_refused(value, legs, parallel):
    with pytest.raises(PassivesError, match="below the least res_high_po leg of 200 ohm"):
        passives.resistor(value, legs=legs, parallel=parallel)


def test_body_shorter_than_the_generator_allows_is_refused():
    with pytest.raises(PassivesError, match="shorter than the least length"):
        passives.resistor(300.0, width=0.35)


@pytest.mark.parametrize("value", ["4OO", "400", None, True, 0, -400.0, math.nan, math.inf, -math.inf, 10 ** 400])
def test_garbled_resistance_is_refused(value):
    with pytest.raises(PassivesError, match="resistance"):
        passives.resistor(value)


@pytest.mark.parametrize("width, legs, words", [
    (5.7, None, "not one of the fixed widths"),
    ("5.73", None, "not one of the fixed widths"),
    (None, 0, "legs must be"),
    (None, 1.5, "legs must be"),
    (None, True, "legs must be"),
])
def test_garbled_width_or_legs_is_refused(width, legs, words):
    with pytest.raises(PassivesError, match=words):
        passives.resistor(400.0, width=width, legs=legs)


@pytest.mark.parametrize("value", [177.6e-15, 321e-15])
def test_shifter_capacitors_take_one_near_square_mim(value):
    result = passives.capacitor(value)
    width, length = result["geometry"]["w"], result["geometry"]["l"]
    assert result["device"] == "sky130_fd_pr__cap_mim_m3_1"
    assert on_grid(width) and on_grid(length) and abs(width - length) <= passives.GRID + 1e-9
    assert passives.MIM_SIDE_MIN <= min(width, length) and max(width, length) <= passives.MIM_SIDE_MAX
    assert within(result)


def test_mim_just_inside_each_limit_is_taken():
    smallest = passives.capacitance(passives.MIM_SIDE_MIN, passives.MIM_SIDE_MIN)
    largest = passives.capacitance(passives.MIM_SIDE_MAX, passives.MIM_SIDE_MAX)
    assert within(passives.capacitor(smallest * 1.001))
    assert within(passives.capacitor(largest * 0.999))


def test_mim_just_below_the_smallest_is_refused():
    smallest = passives.capacitance(passives.MIM_SIDE_MIN, passives.MIM_SIDE_MIN)
    with pytest.raises(PassivesError, match="below the smallest MIM"):
        passives.capacitor(smallest * 0.999)


def test_mim_just_above_the_largest_is_refused():
    largest = passives.capacitance(passives.MIM_SIDE_MAX, passives.MIM_SIDE_MAX)
    with pytest.raises(PassivesError, match="above the largest single MIM"):
        passives.capacitor(largest * 1.001)


@pytest.mark.parametrize("value", ["177.6f", None, False, 0, -1e-13, math.nan, math.inf])
def test_garbled_capacitance_is_refused(value):
    with pytest.raises(PassivesError, match="capacitance"):
        passives.capacitor(value)


def test_resistor_corner_signs():
    corners = passives.resistor(400.0)["corners"]
    assert corners["high"] > corners["tt"] > corners["low"]
    assert corners["ss"] > corners["tt"] > corners["ff"]

    # the ss section alone widens the poly, so the leg falls, and the ss temperature more than undoes it
    assert passives.resistance(5.73, 5.78, "ss") < corners["tt"] < passives.resistance(5.73, 5.78, "ff")


def test_capacitor_corner_signs():
    corners = passives.capacitor(177.6e-15)["corners"]
    assert corners["high"] > corners["tt"] > corners["low"]
    assert corners["ss"] == corners["tt"] == corners["ff"]


def test_unknown_section_is_refused():
    with pytest.raises(PassivesError, match="unknown library section 'zz'"):
        passives.resistance(5.73, 5.0, "zz")


def test_model_meets_every_ngspice_run():
    for (section, temperature), values in read_fixture(FIXTURE).items():
        for name, (width, length) in DECK.items():
            if name == "c_mim":
                expected = passives.capacitance(width, length, section)
            else:
                expected = passives.resistance(width, length, section, temperature)
            assert values[name] == pytest.approx(expected, rel=1e-5), (section, temperature, name)


def test_mapped_corners_meet_ngspice():
    runs = read_fixture(FIXTURE)
    resistor = passives.resistor(400.0)
    capacitor = passives.capacitor(177.6e-15)
    assert (resistor["geometry"]["l"], capacitor["geometry"]["w"], capacitor["geometry"]["l"]) == (5.78, 9.27, 9.28)
    for corner, run in passives.CORNERS.items():
        assert run in runs, f"the fixture has no ngspice run at {run}"
        assert resistor["corners"][corner] == pytest.approx(runs[run]["r_5p73"], rel=1e-5), corner
        assert capacitor["corners"][corner] == pytest.approx(runs[run]["c_mim"], rel=1e-5), corner


def test_garbled_fixture_fails_to_read(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(FIXTURE.read_text().replace("\nr_0p35 = ", "\nr_0p35 := ", 1))
    with pytest.raises(AssertionError, match="line not understood"):
        read_fixture(path)


def test_missing_fixture_fails_to_read(tmp_path):
    with pytest.raises(AssertionError, match="does not exist"):
        read_fixture(tmp_path / "absent.txt")


def test_map_elements_of_the_shifter():
    mapped = passives.map_elements({"RN": 296.2, "CN": 1.776e-13, "CS": 3.21e-13})
    assert mapped["RN"]["device"] == "sky130_fd_pr__res_high_po_5p73"
    assert mapped["CN"]["device"] == mapped["CS"]["device"] == "sky130_fd_pr__cap_mim_m3_1"
    assert mapped["CS"]["geometry"]["w"] > mapped["CN"]["geometry"]["w"]
    assert all(within(result) and set(result["corners"]) == set(passives.CORNERS) for result in mapped.values())


@pytest.mark.parametrize("elements, words", [
    ({"LX": 1e-9}, "element LX: first letter 'L' is neither R nor C"),
    ({"": 400.0}, "is not a name"),
    ({"RN": "296.2"}, "element RN: resistance must be a number"),
    ({"CS": 1e-18}, "element CS: .* below the smallest MIM"),
    ([("RN", 296.2)], "must be a dict"),
])
def test_garbled_elements_are_refused(elements, words):
    with pytest.raises(PassivesError, match=words):
        passives.map_elements(elements)

import math
import re
from pathlib import Path

import pytest

from andros import study
from andros.study import StudyError

TABLES = Path(__file__).parent.parent / "doc" / "sizing_tables.rst"
CORNERS = ("tt", "ss", "ff")


def _table(title):
    """One list-table of the study's generated tables, its header first, each row a list of cell strings."""
    text = TABLES.read_text()
    start = text.index(title)
    end = text.find(".. list-table::", start)
    block = text[start:end if end > 0 else None]
    rows = []
    for line in block.splitlines():
        found = re.match(r"\s+(\*)? +- ?(.*)$", line)
        if not found:
            continue
        if found.group(1):
            rows.append([])
        rows[-1].append(found.group(2).strip())
    return rows


def _rows(title):
    return _table(title)[1:]


def study_table():
    """The study's decision readings at every code and each corner's needed code, as the study wrote them."""
    decision = {corner: [] for corner in CORNERS}
    for row in _rows("Calibration decision: first NGD branch"):
        for corner, value in zip(CORNERS, row[1:]):
            decision[corner].append(float(value))
    rows = _rows("Detector threshold by the SAR's rule")
    needed = {row[0]: int(row[1]) for row in rows}
    skew = {row[0]: float(row[2]) for row in rows}
    return decision, needed, skew


def test_the_sar_settles_every_corner_on_its_needed_code():
    decision, needed, skew = study_table()
    assert len(decision["tt"]) == 16 and set(needed) == set(CORNERS)
    threshold = study.sar_threshold(decision, needed, skew)
    for corner in CORNERS:
        readings = [value + skew[corner] for value in decision[corner]]
        assert study.sar_code(readings, threshold) == needed[corner]


def test_a_threshold_just_outside_the_window_settles_one_code_off():
    decision, needed, skew = study_table()
    low, high = study.sar_window(decision, needed, skew)
    readings = study.detector_readings(decision, skew)
    below = {corner: study.sar_code(readings[corner], low - 0.01) for corner in CORNERS}
    above = {corner: study.sar_code(readings[corner], high + 0.01) for corner in CORNERS}
    # the corner that sets each bound is the one that moves
    assert sorted(below[corner] - needed[corner] for corner in CORNERS)[0] == -1
    assert sorted(above[corner] - needed[corner] for corner in CORNERS)[-1] == 1
    assert all(below[corner] - needed[corner] in (-1, 0) for corner in CORNERS)
    assert all(above[corner] - needed[corner] in (0, 1) for corner in CORNERS)


def test_sar_code_by_hand():
    readings = [10.0 * code for code in range(16)]
    assert study.sar_code(readings, 75.0) == 7
    assert study.sar_code(readings, 70.0) == 6
    assert study.sar_code(readings, 70.01) == 7
    assert study.sar_code(readings, -1.0) == 0
    assert study.sar_code(readings, 1000.0) == 15


def test_the_window_takes_its_bounds_from_either_corner_in_both_orders():
    readings_a = [10.0 * code for code in range(16)]
    readings_b = [10.0 * code + 3.0 for code in range(16)]
    first = study.sar_window({"a": readings_a, "b": readings_b}, {"a": 7, "b": 7})
    second = study.sar_window({"b": readings_b, "a": readings_a}, {"b": 7, "a": 7})
    assert first == second == (73.0, 80.0)
    assert study.sar_window({"a": readings_a}, {"a": 15}) == (150.0, math.inf)
    # a squarer pair that reads 2 degrees more than is applied moves the window up by as much
    assert study.sar_window({"a": readings_a}, {"a": 7}, skew_deg={"a": 2.0}) == (72.0, 82.0)
    # each corner takes its own skew, and the corner that bounds the window changes with it
    assert study.sar_window({"a": readings_a, "b": readings_b}, {"a": 7, "b": 7},
                            skew_deg={"a": 4.0, "b": 0.0}) == (74.0, 83.0)
    assert study.sar_window({"b": readings_b, "a": readings_a}, {"b": 7, "a": 7},
                            skew_deg={"b": 0.0, "a": -4.0}) == (73.0, 76.0)


@pytest.mark.parametrize("decision, needed, words", [
    ({"a": [10.0 * code for code in range(16)], "b": [10.0 * code - 2.0 for code in range(16)]},
     {"a": 7, "b": 9}, "no detector threshold"),
    ({"a": [10.0 * code for code in range(16)]}, {"a": 15}, "top code"),
    ({"a": [10.0 * code for code in range(16)]}, {"a": 16}, "outside"),
    ({"a": [math.nan] * 16}, {"a": 3}, "not all numbers"),
])
def test_sar_threshold_refuses(decision, needed, words):
    with pytest.raises(StudyError, match=words):
        study.sar_threshold(decision, needed)


@pytest.mark.parametrize("skew, words", [({"b": 1.0}, "has no decision readings"), ({"a": math.nan}, "not all numbers")])
def test_bad_skew_is_refused(skew, words):
    with pytest.raises(StudyError, match=words):
        study.sar_window({"a": [10.0 * code for code in range(16)]}, {"a": 7}, skew)


@pytest.mark.parametrize("readings, words", [([1.0] * 15, "16 codes"), ([1.0] * 15 + [math.nan], "not all numbers")])
def test_sar_code_refuses(readings, words):
    with pytest.raises(StudyError, match=words):
        study.sar_code(readings, 0.5)


def test_masters_in_the_table_are_those_that_the_arms_deck_feeds():
    header, *rows = _table("Gyrator cells at each corner's code")
    deck = (TABLES.parent.parent / "benches" / "arms.sp").read_text()
    # each parameter reads {vdd < .. ? ss : (vdd > .. ? ff : tt)}
    pick = {"ss": 0, "ff": 1, "tt": 2}
    checked = 0
    for row in rows:
        values = dict(zip(header, row))
        role = "ngd" if values["cell"] == "gyrator_ngd" else "tee"
        for column, name in (("NB master, uA", "ib_n"), ("PB master, uA", "ib_p")):
            line = re.search(rf"^\.param {name}_{role} = \{{(.*)\}}$", deck, re.M).group(1)
            fed = [float(value) for value in re.findall(r"\d\.\d+e[+-]\d+", line)]
            assert float(values[column]) == pytest.approx(fed[pick[values["corner"]]] * 1e6, abs=0.006)
            checked += 1
    assert checked == 12

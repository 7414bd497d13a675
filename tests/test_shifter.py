import math

import pytest

from andros import design as design_file
from andros import engine, shifter, synth
from andros.shifter import CellError

DESIGN = "design/quadgen.toml"


def pi_s21(shunt, series, r0):
    """|S21| of a shunt-series-shunt network between r0 ports, from its ABCD matrix."""
    a = 1 + series / shunt
    b = series
    c = 2 / shunt + series / shunt ** 2
    d = a
    return 2 / abs(a + b / r0 + c * r0 + d), (a * r0 + b) / (c * r0 + d)


@pytest.mark.parametrize("s21_db", [-7.63, -3.0])
def test_attenuator_meets_its_loss_and_is_matched(s21_db):
    shunt, series = shifter.attenuator(400.0, s21_db)
    s21, z_in = pi_s21(shunt, series, 400.0)
    assert 20 * math.log10(s21) == pytest.approx(s21_db, abs=1e-9)
    assert z_in == pytest.approx(400.0, rel=1e-9)


def test_attenuator_by_hand_at_minus_six_dB():
    # |S21| = 1/2 gives shunt 3 R0 and series 3/4 R0
    shunt, series = shifter.attenuator(400.0, 20 * math.log10(0.5))
    assert (shunt, series) == (pytest.approx(1200.0), pytest.approx(300.0))


@pytest.mark.parametrize("r0, s21_db, words", [(400.0, 0.0, "below 0 dB"), (400.0, float("nan"), "below 0 dB"),
                                                (-1.0, -6.0, "positive R0"), (400.0, "6", "below 0 dB")])
def test_attenuator_refuses_bad_input(r0, s21_db, words):
    with pytest.raises(CellError, match=words):
        shifter.attenuator(r0, s21_db)


def test_refarm_leg_below_the_least_is_refused():
    # a loss of 0.5 dB needs a series leg of about 23 ohm
    with pytest.raises(CellError, match="refarm: .*below the least res_high_po leg"):
        shifter.refarm_elements(400.0, -0.5)


@pytest.fixture(scope="module")
def design_and_synthesis():
    design = design_file.load(DESIGN, needs=("gyrator", "shifter", "refarm"))
    return design, engine.synthesize(synth.target(design))


def test_cells_hold_every_element_with_plates_and_pins(design_and_synthesis):
    design, synthesis = design_and_synthesis
    texts = shifter.render(design, synthesis)
    lines = texts["shifter"].splitlines()
    assert f".subckt shifter {' '.join(shifter.SHIFTER_PORTS)}" in lines
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert names == ["XRN1", "XRN3", "XCN1", "XCS1", "XCS2", "XCN3", "XG1", "XGT", "XG3"]
    # the top plate faces the gyrator
    assert any(line.startswith("XCN1 L1 A1 sky130_fd_pr__cap_mim_m3_1") for line in lines)
    assert any(line.startswith("XCS2 T OUT ") for line in lines)
    assert "XG1 L1 NB1 PB1 VR1 VDD VSS gyrator_ngd" in lines
    assert "XGT T NBT PBT VRT VDD VSS gyrator_tee" in lines
    assert "XG3 L3 NB3 PB3 VR3 VDD VSS gyrator_ngd" in lines
    assert ".subckt refarm IN OUT VSS" in texts["refarm"]


def test_refarm_without_its_section_matches_the_synthesis(design_and_synthesis):
    design, synthesis = design_and_synthesis
    bare = {key: value for key, value in design.items() if key != "refarm"}
    text = shifter.render(bare, synthesis)["refarm"]
    assert f"{synthesis.figures['s21_f0_db']:.2f} dB" in text


def test_missing_gyrator_role_is_refused(design_and_synthesis):
    design, _ = design_and_synthesis
    roles = {"ngd": dict(design["gyrator"]["roles"]["ngd"], ports=["ngd_in"])}
    broken = dict(design, gyrator=dict(design["gyrator"], roles=roles))
    with pytest.raises(CellError, match="no gyrator role holds the tee's port"):
        shifter.gyrators(broken)


def test_refarm_legs_take_the_asked_width():
    elements = shifter.refarm_elements(400.0, -7.63, 2.85)
    assert {leg["device"] for leg in elements["resistors"]} == {"sky130_fd_pr__res_high_po_2p85"}
    with pytest.raises(CellError, match="not one of the fixed widths"):
        shifter.refarm_elements(400.0, -7.63, 3.0)


def test_refarm_series_leg_takes_its_own_width():
    elements = shifter.refarm_elements(400.0, -7.63, 1.41, 2.85)
    devices = {leg["name"]: leg["device"] for leg in elements["resistors"]}
    assert devices == {"RP1": "sky130_fd_pr__res_high_po_1p41", "RS": "sky130_fd_pr__res_high_po_2p85",
                       "RP2": "sky130_fd_pr__res_high_po_1p41"}
    with pytest.raises(CellError, match="not one of the fixed widths"):
        shifter.refarm_elements(400.0, -7.63, 1.41, 2.0)

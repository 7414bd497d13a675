from pathlib import Path

import pytest

from andros import AndrosError
from andros.layout import builder, library, refarm, shifter

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SHIFTER_PORTS = ("IN", "OUT", "L1", "NB1", "PB1", "VR1", "NBT", "PBT", "VRT", "NB3", "PB3", "VR3", "VDD", "VSS")


def test_refarm_script_names_ports_and_legs():
    script = refarm.refarm_tcl(CASES / "layout_refarm.spice", "build/gds/refarm.gds")
    for leg in ("RP1", "RS", "RP2"):
        assert f"put {leg} " in script
    assert "layout::draw_refarm refarm_res_w5p730_l15p810 refarm_res_w5p730_l5p750 IN OUT VSS" in script
    assert "gds write {build/gds/refarm.gds}" in script


def test_committed_refarm_is_drawn_at_its_own_width():
    script = refarm.refarm_tcl(ROOT / "cells" / "refarm.spice", "build/gds/refarm.gds")
    assert "layout::resistor refarm_res_w2p850_l8p080 sky130_fd_pr__res_high_po_2p85 2.850 8.080" in script


def test_shifter_script_names_ports_elements_and_gyrators():
    script = shifter.shifter_tcl(ROOT / "cells" / "shifter.spice", "build/gds/shifter.gds")
    for name in ("RN1", "RN3", "CN1", "CS1", "CS2", "CN3", "XG1", "XGT", "XG3"):
        assert f"put {name} " in script
    assert "{" + " ".join(f"{port} {port}" for port in SHIFTER_PORTS) + "}" in script
    assert "layout::read_cell gyrator_ngd {build/gds/gyrator_ngd.gds} {P NB PB VR VDD VSS}" in script
    assert "layout::read_cell gyrator_tee {build/gds/gyrator_tee.gds}" in script
    assert "layout::mim shifter_mim_w9p270_l9p270 sky130_fd_pr__cap_mim_m3_1 9.270 9.270" in script
    assert "layout::resistor shifter_res_w5p730_l3p940 sky130_fd_pr__res_high_po_5p73 5.730 3.940" in script


def test_builders_are_registered():
    assert builder("shifter") is shifter.build
    assert builder("refarm") is refarm.build


@pytest.mark.parametrize("case, function, message", [
    ("layout_refarm_missing.spice", refarm.refarm_tcl, "element RS is missing"),
    ("layout_shifter_unknown.spice", shifter.shifter_tcl, "CS1 is a sky130_fd_pr__cap_mim_m3_2, an unknown device"),
    ("layout_shifter_garbled.spice", shifter.shifter_tcl, r"W = '9.2x0' is not a number"),
    ("layout_shifter_unequal.spice", shifter.shifter_tcl, "RN1 and RN3 differ"),
    ("layout_absent.spice", shifter.shifter_tcl, "does not exist"),
])
def test_bad_netlist_is_refused(case, function, message):
    with pytest.raises(AndrosError, match=message):
        function(CASES / case, "build/gds/cell.gds")


def test_shifter_without_gyrator_layouts_writes_nothing(tmp_path):
    with pytest.raises(AndrosError, match="draw the gyrators first"):
        shifter.build(ROOT / "cells" / "shifter.spice", tmp_path / "shifter.gds", tmp_path / "shifter.tcl")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("side, accepted", [("2.000", True), ("1.990", False), ("30.000", True), ("30.010", False)])
def test_mim_side_limits(side, accepted):
    element = {"model": "sky130_fd_pr__cap_mim_m3_1", "nodes": ["T", "IN"], "parameters": {"w": side, "l": "9.280"}}
    if accepted:
        assert library.mim_size("case", "CS1", element) == (float(side), 9.28)
    else:
        with pytest.raises(AndrosError, match="outside the generator"):
            library.mim_size("case", "CS1", element)


@pytest.mark.parametrize("length, message", [("0.490", "below the generator"), ("3.9451", "off the 0.01 um grid"),
                                             ("nan", "not a positive size")])
def test_resistor_length_is_refused(length, message):
    element = {"model": "sky130_fd_pr__res_high_po_5p73", "nodes": ["IN", "A1", "VSS"], "parameters": {"l": length}}
    with pytest.raises(AndrosError, match=message):
        library.resistor_size("case", "RN1", element)


def test_shortest_resistor_is_drawn():
    element = {"model": "sky130_fd_pr__res_high_po_5p73", "nodes": ["IN", "A1", "VSS"], "parameters": {"l": "0.500"}}
    assert library.resistor_size("case", "RN1", element) == (5.73, 0.5)

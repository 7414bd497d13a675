from pathlib import Path

import pytest

from andros import AndrosError
from andros.layout import builder, decap, detector, sibuf

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


def variant(tmp_path, cell, old, new):
    text = (CELLS / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    return path


def test_decap_script_draws_the_gate_and_the_mim():
    script = decap.decap_tcl(CELLS / "decap.spice", "build/gds/decap.gds")
    assert "layout::mim decap_mim_w19p850_l19p850 sky130_fd_pr__cap_mim_m3_1 19.850 19.850" in script
    assert ("layout::draw_decap decap_nfet_w10p000_l10p000 sky130_fd_pr__nfet_01v8 10.000 10.000 2 "
            "decap_mim_w19p850_l19p850 VDD VSS") in script
    assert "gds write {build/gds/decap.gds}" in script


def test_decap_follows_the_finger_count(tmp_path):
    path = variant(tmp_path, "decap", "m=2", "m=3")
    assert " 10.000 10.000 3 decap_mim" in decap.decap_tcl(path, "build/gds/decap.gds")


def test_sibuf_script_places_the_squarer_tiles_and_legs():
    script = sibuf.sibuf_tcl(CELLS / "sibuf.spice", "build/gds/sibuf.gds")
    assert "layout::read_cell squarer {build/gds/squarer.gds} {IN REF OUT EN IB VDD VSS}" in script
    assert "layout::read_cell decap {build/gds/decap.gds} {VDD VSS}" in script
    assert "layout::resistor sibuf_res_w5p730_l5p780 sky130_fd_pr__res_high_po_5p73 5.730 5.780" in script
    assert ("layout::draw_sibuf squarer decap sibuf_res_w5p730_l5p780 4 20 "
            "{IN IN OUT OUT IB IB VDDF VDDF VSS VSS VDDB VDDB}") in script


def test_sibuf_follows_the_counts_of_legs_and_tiles(tmp_path):
    text = (CELLS / "sibuf.spice").read_text()
    kept = [line for line in text.splitlines()
            if not line.startswith(("XRS4 ", "XD13 ", "XD14 ", "XD15 ", "XD16 ", "XD17 ", "XD18 ", "XD19 ", "XD20 "))]
    path = tmp_path / "sibuf.spice"
    path.write_text("\n".join(kept) + "\n")
    assert " 3 12 {IN IN" in sibuf.sibuf_tcl(path, "build/gds/sibuf.gds")


def test_sibuf_ties_the_squarer_reference_to_ground(tmp_path):
    path = variant(tmp_path, "sibuf", "XQ IN VSS OUT", "XQ IN IN OUT")
    with pytest.raises(AndrosError, match=r"element XQ has VSS where the drawing needs IN \(VSS\)"):
        sibuf.sibuf_tcl(path, "build/gds/sibuf.gds")


def test_detector_script_places_both_squarers_and_their_taps():
    script = detector.detector_tcl(CELLS / "detector.spice", "build/gds/detector.gds")
    assert "layout::read_cell squarer {build/gds/squarer.gds} {IN REF OUT EN IB VDD VSS}" in script
    assert script.count("layout::mim detector_mim_w2p090_l2p080 sky130_fd_pr__cap_mim_m3_1 2.090 2.080") == 1
    assert script.count("layout::resistor detector_res_l40p800 sky130_fd_pr__res_xhigh_po_0p35 0.350 40.800") == 1
    assert ("layout::draw_detector squarer {XSA RA detector_res_l40p800 {CA detector_mim_w2p090_l2p080}} "
            "{XSL RT detector_res_l40p800 {CT detector_mim_w2p090_l2p080 CB detector_mim_w2p090_l2p080}} "
            "{A A L L DA DA DL DL CAL CAL IB IB VDDF VDDF VSS VSS}") in script


def test_detector_follows_the_tap_sizes(tmp_path):
    text = (CELLS / "detector.spice").read_text()
    for name in ("XCB ", "XCBR "):
        line = next(line for line in text.splitlines() if line.startswith(name))
        text = text.replace(line, line.replace("W=2.090 L=2.080", "W=3.010 L=3.010"))
    path = tmp_path / "detector.spice"
    path.write_text(text)
    script = detector.detector_tcl(path, "build/gds/detector.gds")
    assert "layout::mim detector_mim_w3p010_l3p010 sky130_fd_pr__cap_mim_m3_1 3.010 3.010" in script
    assert "{CT detector_mim_w2p090_l2p080 CB detector_mim_w3p010_l3p010}" in script


def test_detector_follows_the_tap_resistor_length(tmp_path):
    path = variant(tmp_path, "detector", "res_xhigh_po_0p35 L=40.800", "res_xhigh_po_0p35 L=20.000")
    script = detector.detector_tcl(path, "build/gds/detector.gds")
    assert "layout::resistor detector_res_l20p000 sky130_fd_pr__res_xhigh_po_0p35 0.350 20.000" in script


def test_builders_are_registered():
    assert builder("decap") is decap.build
    assert builder("sibuf") is sibuf.build
    assert builder("detector") is detector.build


@pytest.mark.parametrize("cell, old, new, message", [
    ("decap", "XC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=19.850 L=19.850 mult=1\n", "", "element C is missing"),
    ("sibuf", "XQ IN VSS OUT VDDB IB VDDB VSS squarer\n", "", "element XQ is missing"),
    ("sibuf", "XRS1 ", "XRT1 ", "element RT1 is not part of the drawing"),
    ("detector", "XCB LT VSS sky130_fd_pr__cap_mim_m3_1 W=2.090 L=2.080 mult=1\n", "", "element CB is missing"),
    ("detector", "XRT LT VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=40.800 mult=1\n", "", "element RT is missing"),
    ("detector", "XCT ", "XCU ", "element CU is not part of the drawing"),
])
def test_missing_or_extra_element_is_refused(tmp_path, cell, old, new, message):
    function = {"decap": decap.decap_tcl, "sibuf": sibuf.sibuf_tcl, "detector": detector.detector_tcl}[cell]
    with pytest.raises(AndrosError, match=message):
        function(variant(tmp_path, cell, old, new), f"build/gds/{cell}.gds")


@pytest.mark.parametrize("name", ["CA", "RA", "CAR", "RAR", "CTR", "CBR", "RTR"])
def test_detector_without_a_tap_element_is_refused(tmp_path, name):
    line = next(line for line in (CELLS / "detector.spice").read_text().splitlines() if line.startswith(f"X{name} "))
    with pytest.raises(AndrosError, match=f"element {name} is missing"):
        detector.detector_tcl(variant(tmp_path, "detector", line + "\n", ""), "build/gds/detector.gds")


def test_detector_copy_of_another_size_is_refused(tmp_path):
    path = variant(tmp_path, "detector", "XRAR AR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=40.800",
                   "XRAR AR VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=14.000")
    with pytest.raises(AndrosError, match="elements RA and RAR differ in size"):
        detector.detector_tcl(path, "build/gds/detector.gds")


@pytest.mark.parametrize("cell, old, new, message", [
    ("decap", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "M is a sky130_fd_pr__pfet_01v8, an unknown device"),
    ("sibuf", "XRS2 VDDF VDDB VSS sky130_fd_pr__res_high_po_5p73",
     "XRS2 VDDF VDDB VSS sky130_fd_pr__res_xhigh_po_0p35", "RS2 is a sky130_fd_pr__res_xhigh_po_0p35, an unknown device"),
    ("sibuf", "XD7 VDDB VSS decap", "XD7 VDDB VSS squarer", "XD7 is a squarer, an unknown device"),
    ("detector", "XCT LT L sky130_fd_pr__cap_mim_m3_1", "XCT LT L sky130_fd_pr__cap_mim_m3_2",
     "CT is a sky130_fd_pr__cap_mim_m3_2, an unknown device"),
    ("detector", "XRT LT VSS VSS sky130_fd_pr__res_xhigh_po_0p35", "XRT LT VSS VSS sky130_fd_pr__res_high_po_0p35",
     "RT is a sky130_fd_pr__res_high_po_0p35, an unknown device"),
])
def test_unknown_device_is_refused(tmp_path, cell, old, new, message):
    function = {"decap": decap.decap_tcl, "sibuf": sibuf.sibuf_tcl, "detector": detector.detector_tcl}[cell]
    with pytest.raises(AndrosError, match=message):
        function(variant(tmp_path, cell, old, new), f"build/gds/{cell}.gds")


@pytest.mark.parametrize("cell, old, new, message", [
    ("decap", "W=10.000 L=10.000 m=2", "W=10.0x0 L=10.000 m=2", r"W = '10.0x0' is not a number"),
    ("decap", "W=10.000 L=10.000 m=2", "W=10.000 L=10.000 m=2.5", "m = 2.5, not a whole number"),
    ("decap", "W=19.850 L=19.850", "W=19.850 L=19.8q0", r"L = '19.8q0' is not a number"),
    ("sibuf", "XRS3 VDDF VDDB VSS sky130_fd_pr__res_high_po_5p73 L=5.780",
     "XRS3 VDDF VDDB VSS sky130_fd_pr__res_high_po_5p73 L=5.7q0", r"L = '5.7q0' is not a number"),
    ("sibuf", "XRS3 VDDF VDDB VSS sky130_fd_pr__res_high_po_5p73 L=5.780",
     "XRS3 VDDF VDDB VSS sky130_fd_pr__res_high_po_5p73 L=11.000", "RS3 differs from RS1"),
    ("detector", "W=2.090 L=2.080", "W=2.090 L=nan", "not a positive size"),
    ("detector", "XCAR AR VSS sky130_fd_pr__cap_mim_m3_1 W=2.090", "XCAR AR VSS sky130_fd_pr__cap_mim_m3_1 W=2.0x0",
     r"W = '2.0x0' is not a number"),
    ("detector", "res_xhigh_po_0p35 L=40.800", "res_xhigh_po_0p35 L=40.8q0", r"L = '40.8q0' is not a number"),
    ("detector", "res_xhigh_po_0p35 L=40.800 mult=1", "res_xhigh_po_0p35 L=40.800 mult=2", "mult = 2, but one device"),
])
def test_garbled_size_is_refused(tmp_path, cell, old, new, message):
    function = {"decap": decap.decap_tcl, "sibuf": sibuf.sibuf_tcl, "detector": detector.detector_tcl}[cell]
    with pytest.raises(AndrosError, match=message):
        function(variant(tmp_path, cell, old, new), f"build/gds/{cell}.gds")


def test_wrong_nets_are_refused(tmp_path):
    path = variant(tmp_path, "detector", "XSL LT LR DL CAL IB VDDF VSS squarer", "XSL L LR DL CAL IB VDDF VSS squarer")
    with pytest.raises(AndrosError, match="XSL has L where the drawing needs LT"):
        detector.detector_tcl(path, "build/gds/detector.gds")


@pytest.mark.parametrize("module, cell", [(sibuf, "sibuf"), (detector, "detector")])
def test_cell_without_squarer_layout_writes_nothing(tmp_path, module, cell):
    with pytest.raises(AndrosError, match="draw the squarer first"):
        module.build(CELLS / f"{cell}.spice", tmp_path / f"{cell}.gds", tmp_path / f"{cell}.tcl")
    assert list(tmp_path.iterdir()) == []

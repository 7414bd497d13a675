from pathlib import Path

import pytest

from andros import AndrosError
from andros.layout import builder, squarer

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "squarer.spice"


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "squarer.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_script_draws_every_element_once():
    script = squarer.squarer_tcl(NETLIST, "build/gds/squarer.gds")
    for name in squarer.ELEMENTS:
        assert script.count(f"layout::item X{name} ") == 1
    assert "layout::setup_squarer" in script
    assert "{IN left OUT right EN bottom IB bottom VDD power VSS ground}" in script
    assert "gds write {build/gds/squarer.gds}" in script


def test_script_follows_the_netlist_sizes():
    script = squarer.squarer_tcl(NETLIST, "build/gds/squarer.gds")
    assert ("layout::transistor squarer_nfet_01v8_lvt_w2p000_l0p150_nf2 sky130_fd_pr__nfet_01v8_lvt n "
            "2.000 0.150 2") in script
    assert "layout::resistor squarer_res_l10p900 sky130_fd_pr__res_xhigh_po_0p35 0.350 10.900" in script
    assert "layout::capacitor squarer_mim_w22p210_l22p210 sky130_fd_pr__cap_mim_m3_1 22.210 22.210" in script
    assert "layout::item XN1S squarer_nfet_01v8_lvt_w2p000_l0p150_nf2 n {d O1S g G1S s T1}" in script
    assert "layout::item XCIS squarer_mim_w6p920_l6p920 mim {top G1S bottom IN}" in script


def test_resized_netlist_gives_resized_cells(tmp_path):
    path = edited(tmp_path, "XRF1S G1S O1S VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.900",
                  "XRF1S G1S O1S VSS sky130_fd_pr__res_xhigh_po_0p35 L=12.000")
    script = squarer.squarer_tcl(path, "build/gds/squarer.gds")
    assert "layout::item XRF1S squarer_res_l12p000 res" in script
    assert "layout::item XRF1R squarer_res_l10p900 res" in script


def test_mirrored_halves_share_columns():
    rows = {name: (orientation, groups + covers) for name, _, orientation, groups, covers in squarer.ROWS}
    for signal, replica in (("rS", "rR"), ("pS", "pR"), ("nS", "nR")):
        assert (rows[signal][0], rows[replica][0]) == ("0", "v")
        for stage in range(1, 5):
            upper = [(column, [name[:-1] for name in names if name.endswith(f"{stage}S")])
                     for column, names in rows[signal][1] if any(name.endswith(f"{stage}S") for name in names)]
            lower = [(column, [name[:-1] for name in names if name.endswith(f"{stage}R")])
                     for column, names in rows[replica][1] if any(name.endswith(f"{stage}R") for name in names)]
            assert upper == lower


def test_builder_is_registered():
    assert builder("squarer") is squarer.build


@pytest.mark.parametrize("old, new, message", [
    ("XCT E0 C sky130_fd_pr__cap_mim_m3_1 W=6.920 L=6.920 mult=1\n", "", "element CT is missing"),
    ("XSC VCTL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=1",
     "XSC VCTL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=1\nXSD VCTL ENB VSS VSS "
     "sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=1", "element SD is not part of the drawing"),
    ("XOA F VAVG TO VSS sky130_fd_pr__nfet_01v8 ", "XOA F VAVG TO VSS sky130_fd_pr__nfet_05v0_nvt ",
     "OA is a sky130_fd_pr__nfet_05v0_nvt, an unknown device"),
    ("XRB VCTL E0 VSS sky130_fd_pr__res_xhigh_po_0p35", "XRB VCTL E0 VSS sky130_fd_pr__res_high_po_0p35",
     "RB is a sky130_fd_pr__res_high_po_0p35, an unknown device"),
    ("XN2S O2S G2S T2 VSS sky130_fd_pr__nfet_01v8_lvt W=2.000", "XN2S O2S G2S T2 VSS sky130_fd_pr__nfet_01v8_lvt W=2.0x0",
     r"W = '2.0x0' is not a number"),
    ("XCIS G1S IN sky130_fd_pr__cap_mim_m3_1 W=6.920", "XCIS G1S IN sky130_fd_pr__cap_mim_m3_1 W=6.9x0",
     r"W = '6.9x0' is not a number"),
    ("XT1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=2.000 L=0.500 m=2", "XT1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 "
     "W=2.000 L=0.500 m=1.5", "m = 1.5 is not a whole number"),
    ("XEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=1", "XEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 "
     "W=0.420 L=0.150 m=2", "several fingers"),
    ("XP3S O3S G3S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.000 L=0.350", "XP3S O3S G3S VDD VDD "
     "sky130_fd_pr__pfet_01v8_lvt W=1.000 L=0.150", "at least 0.42 and 0.35 um for sky130_fd_pr__pfet_01v8_lvt"),
    ("XRA OUT VAVG VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.800", "XRA OUT VAVG VSS sky130_fd_pr__res_xhigh_po_0p35 "
     "L=0.300", "below the generator"),
])
def test_bad_netlist_is_refused(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(AndrosError, match=message):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_swapped_nodes_are_refused(tmp_path):
    path = edited(tmp_path, "XCS C O4S TC VSS", "XCS C O4R TC VSS")
    with pytest.raises(AndrosError, match="element CS has nodes C O4R TC VSS"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_changed_ports_are_refused(tmp_path):
    path = edited(tmp_path, ".subckt squarer IN OUT EN IB VDD VSS", ".subckt squarer IN OUT IB EN VDD VSS")
    with pytest.raises(AndrosError, match="the ports are IN OUT IB EN VDD VSS"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_absent_netlist_is_refused(tmp_path):
    with pytest.raises(AndrosError, match="does not exist"):
        squarer.squarer_tcl(tmp_path / "none.spice", "build/gds/squarer.gds")

import re
from collections import defaultdict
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


def line(name):
    for text in NETLIST.read_text().splitlines():
        if text.startswith(f"X{name} "):
            return text
    raise AssertionError(f"X{name} is not in {NETLIST}")


def five_stages(tmp_path):
    """The committed four-stage netlist with a fifth stage like the fourth."""
    lines = NETLIST.read_text().splitlines()
    added = []
    for text in lines:
        name = text.split(" ")[0]
        if re.fullmatch(r"X(N|P|RF)4[SR]|XT4", name):
            added.append(re.sub(r"(?<=[A-Z])4(?=[SR]?\b)", "5", text))
    coupling = [line("CC3S").replace("3S", "4S").replace("G4S", "G5S"),
                line("CC3R").replace("3R", "4R").replace("G4R", "G5R")]
    text = "\n".join(lines)
    anchor = line("CS")
    text = text.replace(anchor, "\n".join(coupling + added + [anchor.replace("O4S", "O5S")]))
    text = text.replace(line("CR"), line("CR").replace("O4R", "O5R"))
    path = tmp_path / "squarer.spice"
    path.write_text(text + "\n")
    return path


def wiring_by_net(text):
    """Wiring capacitance of each net of an extracted netlist in fF: every C line, on both of its nets."""
    totals = defaultdict(float)
    for words in (raw.split() for raw in text.splitlines()):
        if len(words) >= 4 and words[0][0] in "Cc":
            for net in words[1:3]:
                totals[net.upper()] += float(words[3]) * 1e15
    return dict(totals)


def test_script_draws_every_element_once():
    script = squarer.squarer_tcl(NETLIST, "build/gds/squarer.gds")
    chain = set(squarer.chain_names(4))
    for name in squarer.elements_for(4):
        if name in chain:
            assert f"layout::item X{name} " not in script
        else:
            assert script.count(f"layout::item X{name} ") == 1
    assert "layout::item XCHAIN squarer_chain block {}" in script
    assert "{EN bottom IB bottom VSS ground}" in script
    assert "gds write {build/gds/squarer.gds}" in script


def test_script_follows_the_netlist_sizes():
    script = squarer.squarer_tcl(NETLIST, "build/gds/squarer.gds")
    width = re.search(r"W=([0-9.]+)", line("N1S")).group(1)
    resistor = re.search(r"L=([0-9.]+)", line("RF1S")).group(1)
    cell = f"squarer_nfet_01v8_lvt_w{width.replace('.', 'p')}_l0p150_nf1"
    assert f"layout::transistor {cell} sky130_fd_pr__nfet_01v8_lvt n {width} 0.150 1" in script
    assert f"layout::resistor squarer_res_l{resistor.replace('.', 'p')} sky130_fd_pr__res_xhigh_po_0p35" in script
    assert "layout::item XDB " in script and "layout::item XRZ " in script
    assert re.search(r"layout::item XCI squarer_mim_\S+ mim \{top VZ bottom VSS\}", script)
    assert re.search(r"layout::chain squarer_chain 4 \{\{n " + cell, script)


def test_resized_stage_gives_its_own_cell(tmp_path):
    old = line("RF2S")
    path = tmp_path / "resized.spice"
    text = NETLIST.read_text()
    for side in "SR":
        text = text.replace(line(f"RF2{side}"), re.sub(r"L=[0-9.]+", "L=12.000", line(f"RF2{side}")))
    path.write_text(text)
    script = squarer.squarer_tcl(path, "build/gds/squarer.gds")
    assert "rf squarer_res_l12p000 " in script
    assert old in NETLIST.read_text()


def test_five_stages_are_drawn(tmp_path):
    script = squarer.squarer_tcl(five_stages(tmp_path), "build/gds/squarer.gds")
    assert "layout::chain squarer_chain 5 " in script
    assert script.count(" cc {squarer_mim_") == 4
    assert "layout::item XT5 " in script


def test_self_bias_resistor_is_drawn_in_the_chain(tmp_path):
    text = "\n".join(row for row in NETLIST.read_text().splitlines() if not row.startswith("XRS "))
    anchor = line("I1N")
    path = tmp_path / "squarer.spice"
    path.write_text(text.replace(anchor, "XRS E1 E0 VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.900 mult=1\n" + anchor) + "\n")
    script = squarer.squarer_tcl(path, "build/gds/squarer.gds")
    assert "rf {squarer_res_l10p900}}" in script
    assert "layout::item XRS " not in script


def test_three_stages_are_refused(tmp_path):
    text = NETLIST.read_text()
    for name in ("N4S", "P4S", "RF4S", "N4R", "P4R", "RF4R", "T4", "CC3S", "CC3R"):
        text = text.replace(line(name) + "\n", "")
    text = text.replace("O4S TC", "O3S TC").replace("O4R TC", "O3R TC")
    path = tmp_path / "squarer.spice"
    path.write_text(text)
    with pytest.raises(AndrosError, match="the chain has 3 stages"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_builder_is_registered():
    assert builder("squarer") is squarer.build


@pytest.mark.parametrize("name, old, new, message", [
    ("SC", r"$", "\nXSD VCTL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=1", "element SD is not part"),
    ("OA", "sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_05v0_nvt ", "OA is a sky130_fd_pr__nfet_05v0_nvt"),
    ("RB", "xhigh_po_0p35", "high_po_0p35", "RB is a sky130_fd_pr__res_high_po_0p35, an unknown device"),
    ("N2S", r"W=([0-9])\.", r"W=\g<1>.x", r"W = '[0-9]\.x[0-9]*' is not a number"),
    ("CIS", r"W=([0-9])\.", r"W=\g<1>.x", r"W = '[0-9]\.x[0-9]*' is not a number"),
    ("T1", r"m=[0-9]+", "m=1.5", "m = 1.5 is not a whole number"),
    ("EN", r"m=1", "m=2", "several fingers"),
    ("P3S", r"L=0\.350", "L=0.150", "for sky130_fd_pr__pfet_01v8_lvt"),
    ("RA", r"L=[0-9.]+", "L=0.300", "below the generator"),
    ("N3R", r"W=[0-9.]+", "W=5.000", "N3S and N3R differ in size"),
    ("N1S", r"m=1", "m=2", "N1S has m = 2, but the chain draws one finger"),
    ("I3P", r"m=1", "m=2", "I3P has m = 2, but the chain draws one finger"),
    ("PD", r"W=[0-9.]+", "W=3.000", "PC and PD differ in size"),
    ("DB", r"^XDB VSS IB", "XDB VSS IBG", "element DB has nodes VSS IBG"),
])
def test_bad_netlist_is_refused(tmp_path, name, old, new, message):
    original = line(name)
    path = edited(tmp_path, original, re.sub(old, new, original, count=1))
    with pytest.raises(AndrosError, match=message):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


@pytest.mark.parametrize("name", ["CT", "RZ", "DG", "CC2R"])
def test_missing_element_is_refused(tmp_path, name):
    path = edited(tmp_path, line(name) + "\n", "")
    with pytest.raises(AndrosError, match=f"element {name} is missing"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_changed_ports_are_refused(tmp_path):
    path = edited(tmp_path, ".subckt squarer IN OUT EN IB VDD VSS", ".subckt squarer IN OUT IB EN VDD VSS")
    with pytest.raises(AndrosError, match="the ports are IN OUT IB EN VDD VSS"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_absent_netlist_is_refused(tmp_path):
    with pytest.raises(AndrosError, match="does not exist"):
        squarer.squarer_tcl(tmp_path / "none.spice", "build/gds/squarer.gds")


def test_wiring_is_summed_on_both_nets():
    text = "* extracted\nX0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw0 g1s VSS 1.5e-15\nCw1 g1s o1s 2e-16\n"
    totals = wiring_by_net(text)
    assert totals["G1S"] == pytest.approx(1.7)
    assert totals["O1S"] == pytest.approx(0.2)
    assert totals["VSS"] == pytest.approx(1.5)

import re
from pathlib import Path

import pytest

from andros import AndrosError
from andros.layout import builder, library, squarer

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "squarer.spice"
STAGE = re.compile(r"X(CC\d+[SR]|RG\d+[SR]|N\d+[SR]|RL\d+[SR]|T\d+) ")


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


def committed_count():
    return squarer.stage_count(NETLIST, library.read_subcircuit(NETLIST, "squarer")[1])


def with_stages(tmp_path, count):
    """The committed netlist with its chain cut or grown to count stages, each added stage like the second."""
    lines = NETLIST.read_text().splitlines()
    first = next(index for index, text in enumerate(lines) if STAGE.match(text))
    last = max(index for index, text in enumerate(lines) if STAGE.match(text))
    block = lines[first:last + 1]
    chain = [text for text in block if re.match(r"X(RG1|N1|RL1)[SR] |XT1 ", text)]
    second = [text for text in block if re.match(r"X(CC1|RG2|N2|RL2)[SR] |XT2 ", text)]
    for stage in range(2, count + 1):
        for text in second:
            text = re.sub(r"(?<=[A-Z])2(?=[SR]?\b)", "#", text)
            text = re.sub(r"(?<=[A-Z])1(?=[SR]\b)", str(stage - 1), text)
            chain.append(text.replace("#", str(stage)))
    lines[first:last + 1] = chain
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^(XCS C )O\d+S", rf"\g<1>O{count}S", text, flags=re.M)
    text = re.sub(r"^(XCR D )O\d+R", rf"\g<1>O{count}R", text, flags=re.M)
    path = tmp_path / "squarer.spice"
    path.write_text(text)
    return path


def test_script_draws_every_element_once():
    count = committed_count()
    script = squarer.squarer_tcl(NETLIST, "build/gds/squarer.gds")
    chain = set(squarer.chain_names(count))
    for name in squarer.elements_for(count):
        if name in chain:
            assert f"layout::item X{name} " not in script
        else:
            assert script.count(f"layout::item X{name} ") == 1
    assert "layout::item XCHAIN squarer_chain block {}" in script
    assert "layout::item XCM squarer_mim_" in script
    assert "{EN bottom IB bottom VSS ground}" in script
    assert "foreach key {in ref} net {IN REF}" in script
    assert "gds write {build/gds/squarer.gds}" in script


def test_script_follows_the_netlist_sizes():
    script = squarer.squarer_tcl(NETLIST, "build/gds/squarer.gds")
    width = re.search(r"W=([0-9.]+)", line("N1S")).group(1)
    load = re.search(r"L=([0-9.]+)", line("RL1S")).group(1)
    bias = re.search(r"L=([0-9.]+)", line("RG1S")).group(1)
    coupling = re.search(r"W=([0-9.]+)", line("CC1S")).group(1)
    pair = f"squarer_nfet_01v8_lvt_w{width.replace('.', 'p')}_l0p150_pair"
    assert f"layout::pair_transistor {pair} sky130_fd_pr__nfet_01v8_lvt {width} 0.150" in script
    assert f"layout::bare_resistor squarer_res_l{load.replace('.', 'p')}_bare sky130_fd_pr__res_xhigh_po_0p35" in script
    stage = (f"{{n {pair} rl squarer_res_l{load.replace('.', 'p')}_bare rg squarer_res_l{bias.replace('.', 'p')}_bare "
             f"cc {{squarer_mim_w{coupling.replace('.', 'p')}")
    assert f"layout::chain squarer_chain {{{stage}" in script
    assert re.search(r"layout::item XCI squarer_mim_\S+ mim \{top VZ bottom VSS\}", script)
    assert "layout::item XRB " not in script and "layout::item XT1 " in script


def test_resized_loads_give_their_own_cell(tmp_path):
    path = tmp_path / "resized.spice"
    text = NETLIST.read_text()
    for side in "SR":
        text = text.replace(line(f"RL2{side}"), re.sub(r"L=[0-9.]+", "L=3.000", line(f"RL2{side}")))
    path.write_text(text)
    script = squarer.squarer_tcl(path, "build/gds/squarer.gds")
    assert "rl squarer_res_l3p000_bare " in script
    assert script.count("layout::bare_resistor squarer_res_l3p000_bare ") == 1


@pytest.mark.parametrize("count", [4, 8])
def test_other_stage_counts_are_drawn(tmp_path, count):
    script = squarer.squarer_tcl(with_stages(tmp_path, count), "build/gds/squarer.gds")
    assert script.count(" cc {squarer_mim_") == count - 1
    assert script.count(" cc {}}") == 1
    assert f"layout::item XT{count} " in script
    assert f"layout::item XT{count + 1} " not in script


def test_three_stages_are_refused(tmp_path):
    with pytest.raises(AndrosError, match="the chain has 3 stages"):
        squarer.squarer_tcl(with_stages(tmp_path, 3), "build/gds/squarer.gds")


def test_builder_is_registered():
    assert builder("squarer") is squarer.build


@pytest.mark.parametrize("name, old, new, message", [
    ("SC", r"$", "\nXSD VCTL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 m=1", "element SD is not part"),
    ("SC", r"$", "\nXP1S O1S G1S VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.500 L=0.350 m=1", "element P1S is not part"),
    ("OA", "sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_05v0_nvt ", "OA is a sky130_fd_pr__nfet_05v0_nvt"),
    ("RL3S", "xhigh_po_0p35", "high_po_0p35", "RL3S is a sky130_fd_pr__res_high_po_0p35, an unknown device"),
    ("CC2R", "cap_mim_m3_1", "cap_mim_m3_2", "CC2R is a sky130_fd_pr__cap_mim_m3_2, an unknown device"),
    ("N2S", r"W=([0-9])\.", r"W=\g<1>.x", r"W = '[0-9]\.x[0-9]*' is not a number"),
    ("CC1S", r"L=([0-9])\.", r"L=\g<1>.q", r"L = '[0-9]\.q[0-9]*' is not a number"),
    ("RG4R", r"L=[0-9.]+", "L=1e", r"L = '1e' is not a number"),
    ("CIS", r"W=[0-9.]+", "W=6.923", "is off the 0.01 um grid"),
    ("T1", r"m=[0-9]+", "m=1.5", "m = 1.5 is not a whole number"),
    ("EN", r"m=1", "m=2", "several fingers"),
    ("RA", r"L=[0-9.]+", "L=0.300", "below the generator"),
    ("N3R", r"W=[0-9.]+", "W=5.000", "N3S and N3R differ in size"),
    ("RG2S", r"L=[0-9.]+", "L=12.000", "RG2S and RG2R differ in size"),
    ("N1S", r"m=1", "m=2", "N1S has m = 2, but the chain draws one finger"),
    ("RMR", r"mult=1", "mult=2", "RMR has mult = 2, but one device is drawn"),
    ("PD", r"W=[0-9.]+", "W=3.000", "PC and PD differ in size"),
    ("RG5S", r"^XRG5S G5S VCM", "XRG5S G5S VDD", "element RG5S has nodes G5S VDD VSS"),
    ("CS", r"^XCS C O\d+S", "XCS C O1S", "element CS has nodes C O1S TC VSS"),
    ("CIR", r"G1R REF", "G1R VSS", "element CIR has nodes G1R VSS, but the drawing needs G1R REF"),
    ("I1P", r"pfet_01v8(_lvt)? ", "nfet_01v8_lvt ",
     "I1P is a sky130_fd_pr__nfet_01v8_lvt, an unknown device here, where the drawing needs "
     "sky130_fd_pr__pfet_01v8 or sky130_fd_pr__pfet_01v8_lvt"),
    ("PC", r"pfet_01v8 ", "pfet_01v8_lvt ", "PC is a sky130_fd_pr__pfet_01v8_lvt, an unknown device here, where the "
     "drawing needs sky130_fd_pr__pfet_01v8$"),
    ("I2P", r"pfet_01v8(_lvt)? W=([0-9.]+) L=[0-9.]+", r"pfet_01v8_lvt W=\g<2> L=0.340",
     "L = 0.34 um must be at least 0.42 and 0.35 um for sky130_fd_pr__pfet_01v8_lvt"),
    ("I3N", r"L=[0-9.]+", "L=0.410", "I3N: L = 0.41 um is above the 0.4 um that the inverters' drawing holds"),
])
def test_bad_netlist_is_refused(tmp_path, name, old, new, message):
    original = line(name)
    path = edited(tmp_path, original, re.sub(old, new, original, count=1))
    with pytest.raises(AndrosError, match=message):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def inverter_pfets(tmp_path, names, model, length):
    """The committed netlist with the named inverter pfets given as model at length, and their widths."""
    text = NETLIST.read_text()
    widths = []
    for name in names:
        original = line(name)
        text = text.replace(original, re.sub(r"pfet_01v8(_lvt)? W=([0-9.]+) L=[0-9.]+",
                                             rf"{model} W=\g<2> L={length}", original))
        widths.append(re.search(r"W=([0-9.]+)", original).group(1))
    path = tmp_path / "squarer.spice"
    path.write_text(text)
    return path, widths


def chain_pfets(script):
    chain = next(text for text in script.splitlines() if text.startswith("layout::chain "))
    return re.findall(r"\{n \S+ p (\S+?)[ }]", chain)


@pytest.mark.parametrize("name", ["I1P", "I2P", "I3P"])
@pytest.mark.parametrize("model, length", [("pfet_01v8_lvt", "0.350"), ("pfet_01v8_lvt", "0.400"),
                                           ("pfet_01v8", "0.150")])
def test_inverter_pfet_takes_either_threshold(tmp_path, name, model, length):
    path, (width,) = inverter_pfets(tmp_path, [name], model, length)
    script = squarer.squarer_tcl(path, "build/gds/squarer.gds")
    cell = f"squarer_{model}_w{width.replace('.', 'p')}_l{length.replace('.', 'p')}_nf1"
    assert f"layout::transistor {cell} sky130_fd_pr__{model} p {width} {length} 1" in script
    assert chain_pfets(script)[int(name[1]) - 1] == cell


def test_every_inverter_pfet_may_be_low_threshold(tmp_path):
    path, _ = inverter_pfets(tmp_path, ["I1P", "I2P", "I3P"], "pfet_01v8_lvt", "0.350")
    pfets = chain_pfets(squarer.squarer_tcl(path, "build/gds/squarer.gds"))
    assert len(pfets) == 3
    assert all(cell.startswith("squarer_pfet_01v8_lvt_") and cell.endswith("_l0p350_nf1") for cell in pfets)


@pytest.mark.parametrize("name", ["CT", "RZ", "DG", "CM", "RMS", "CIR", "CC2R", "RL4S", "RG1R", "T3"])
def test_missing_element_is_refused(tmp_path, name):
    path = edited(tmp_path, line(name) + "\n", "")
    with pytest.raises(AndrosError, match=f"element {name} is missing"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_changed_ports_are_refused(tmp_path):
    path = edited(tmp_path, ".subckt squarer IN REF OUT EN IB VDD VSS", ".subckt squarer IN REF OUT IB EN VDD VSS")
    with pytest.raises(AndrosError, match="the ports are IN REF OUT IB EN VDD VSS"):
        squarer.squarer_tcl(path, "build/gds/squarer.gds")


def test_absent_netlist_is_refused(tmp_path):
    with pytest.raises(AndrosError, match="does not exist"):
        squarer.squarer_tcl(tmp_path / "none.spice", "build/gds/squarer.gds")

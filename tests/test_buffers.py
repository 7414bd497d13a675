import copy
import math
import re
import tomllib
from pathlib import Path

import pytest

from andros import buffers
from andros.buffers import BufferError

DESIGN = Path(__file__).parent.parent / "design" / "quadgen.toml"


@pytest.fixture
def raw():
    return tomllib.loads(DESIGN.read_text())


def test_committed_design_parses_and_renders(raw):
    parsed = buffers.parse(raw, "design")
    design = {"path": DESIGN, "buffers": parsed}
    cells = buffers.render(design)
    assert set(cells) == {"squarer", "decap", "sibuf", "detector"}
    squarer = cells["squarer"]
    stages = parsed["stages"]
    assert len(re.findall(r"^XN\d[SR] ", squarer, re.M)) == 2 * stages
    assert len(re.findall(r"^XCC\d[SR] ", squarer, re.M)) == 2 * (stages - 1)
    # the replica's input MIM goes to REF, the signal's to IN, each top plate on its gate
    assert re.search(r"^XCIS G1S IN ", squarer, re.M) and re.search(r"^XCIR G1R REF ", squarer, re.M)
    # every gate biased from VCM, every drain loaded from VDD, and the first inverter biased by the loop alone
    assert len(re.findall(r"^XRG\d[SR] G\d[SR] VCM ", squarer, re.M)) == 2 * stages
    assert len(re.findall(r"^XRL\d[SR] VDD O\d[SR] ", squarer, re.M)) == 2 * stages
    assert re.search(r"^XRB VCTL E0 ", squarer, re.M) and not re.search(r"^XRS ", squarer, re.M)
    assert len(re.findall(r"^XD\d+ VDDB VSS decap$", cells["sibuf"], re.M)) == parsed["sibuf"]["decap_tiles"]
    # the buffer's source is the arm's low impedance, so its replica input goes to ground
    assert re.search(r"^XQ IN VSS OUT VDDB IB VDDB VSS squarer$", cells["sibuf"], re.M)
    # each squarer of the detector sees its tap at IN and the tap's copy, grounded at the branch end, at REF
    detector = cells["detector"]
    assert re.search(r"^XSA AT AR DA CAL IB VDDF VSS squarer$", detector, re.M)
    assert re.search(r"^XSL LT LR DL CAL IB VDDF VSS squarer$", detector, re.M)
    for signal, replica in (("XCA AT A ", "XCAR AR VSS "), ("XCT LT L ", "XCTR LR VSS "), ("XCB LT VSS ", "XCBR LR VSS ")):
        sizes = [re.search(rf"^{name}(\S+ W=\S+ L=\S+)", detector, re.M).group(1) for name in (signal, replica)]
        assert sizes[0] == sizes[1]


def test_output_follows_the_input_phase(raw):
    parsed = buffers.parse(raw, "design")
    inversions = parsed["stages"] + 1 + len(parsed["inverters"])
    assert inversions % 2 == 0
    raw["squarer"]["inverters"] = raw["squarer"]["inverters"] + raw["squarer"]["inverters"][-1:]
    with pytest.raises(BufferError, match="must follow IN's phase"):
        buffers.parse(raw, "design")


def test_each_inverter_takes_its_own_models(raw):
    parsed = buffers.parse(raw, "design")
    lines = {line.split()[0]: line for line in buffers.render({"path": DESIGN, "buffers": parsed})["squarer"].splitlines()
             if line.startswith("XI")}
    for index, inverter in enumerate(raw["squarer"]["inverters"], 1):
        for side in ("n", "p"):
            device = inverter[side]
            assert f" sky130_fd_pr__{device['model']} W={device['w']:.3f} L={device['l']:.3f} " in lines[f"XI{index}{side.upper()}"]
    # the first inverter's pfet is the low-threshold one, at its least length
    assert "pfet_01v8_lvt W=6.000 L=0.350" in lines["XI1P"]


@pytest.mark.parametrize("edit, words", [
    (lambda r: r.pop("squarer"), "missing \\[squarer\\]"),
    (lambda r: r["squarer"].update(gain=3), "unknown field 'gain'"),
    (lambda r: r["squarer"]["devices"]["pair"].update(model="nokit_nfet"), "is not one of"),
    (lambda r: r["squarer"]["devices"]["pair"].update(w=0.41), "below the kit's 0.42"),
    (lambda r: r["squarer"]["devices"]["comparator_load"].update(model="pfet_01v8_lvt", l=0.34),
     "below the least 0.35"),
    (lambda r: r["squarer"]["devices"]["tail"].update(m=1.5), "whole number"),
    (lambda r: r["squarer"].update(stages=1), "at least 2"),
    (lambda r: r["squarer"].update(inverters=[[2.0, 6.0], [3.0, 8.0], [4.0, 10.0]]),
     "inverter 1: must be a table of exactly an n and a p device"),
    (lambda r: r["squarer"]["inverters"][1].pop("p"), "inverter 2: must be a table of exactly an n and a p device"),
    (lambda r: r["squarer"]["inverters"][0]["p"].update(l=0.34), "inverter 1 p: l = 0.34 um is below the least 0.35"),
    (lambda r: r["squarer"]["inverters"][0]["p"].update(l=0.35, model="nfet_01v8"), "inverter 1 p: model 'nfet_01v8' is not one of"),
    (lambda r: r["squarer"]["inverters"][2]["n"].update(model="pfet_01v8"), "inverter 3 n: model 'pfet_01v8' is not one of"),
    (lambda r: r["squarer"]["inverters"][0]["n"].update(model="nfet_01v8_lvt"), "inverter 1 n: model 'nfet_01v8_lvt' is not one of"),
    (lambda r: r["squarer"]["inverters"][2]["n"].update(w=0.41), "inverter 3 n: w = 0.41 um is below"),
    (lambda r: r["squarer"].update(inverters=[]), "one or more \\[\\[squarer.inverters\\]\\] tables"),
    (lambda r: r["squarer"]["devices"].update(inverter_p={"model": "pfet_01v8", "w": 1.0, "l": 0.15}),
     "unknown field 'inverter_p'"),
    (lambda r: r["squarer"]["resistors"].update(load=0.49), "shorter than 0.5"),
    (lambda r: r["squarer"]["resistors"].update(self_bias=10.9), "unknown field 'self_bias'"),
    (lambda r: r["squarer"]["capacitors"].update(couple="30f"), "positive number"),
    (lambda r: r["sibuf"].update(idd_ma={"tt": 0.4, "ss": 0.3}), "at tt, ss and ff"),
    (lambda r: r["sibuf"].update(idd_ma={"tt": 0.4, "ss": math.nan, "ff": 0.5}), "positive number"),
    (lambda r: r["detector"].update(skew_deg={"tt": 0.0, "ss": 95.0, "ff": 0.0}), "at ss must be a number of degrees within \\+/-90"),
    (lambda r: r["detector"].update(skew_deg=1.0), "'skew_deg' must give the degrees at tt, ss and ff"),
    (lambda r: r["detector"].update(skew_deg={"tt": 0.0, "ss": 1.0}), "'skew_deg' must give the degrees at tt, ss and ff"),
    (lambda r: r["detector"].pop("r_tap"), "'r_tap' must be a positive number"),
])
def test_refusals(raw, edit, words):
    edit(raw)
    with pytest.raises(BufferError, match=words):
        buffers.parse(raw, "design")


def test_a_capacitor_past_the_largest_mim_is_refused(raw):
    parsed = buffers.parse(raw, "design")
    parsed["capacitors"]["integrator"] = 2e-12
    with pytest.raises(BufferError, match="largest single MIM"):
        buffers.squarer_elements(parsed)


def test_sweep_phase_is_continuous_at_each_segment_frequency():
    # each breakpoint's phase is 2 pi times the time spent at each frequency
    _, phase, stop = buffers.sweep_sources()
    points = phase.split()
    times = [float(value) for value in points[0::2]]
    frequencies = {"f0": 1.9e9, "f_low": 1.85e9, "f_high": 1.95e9}
    segments = buffers.schedule(frequencies)
    assert times[-1] == pytest.approx(stop) == pytest.approx(segments[-1]["end"])
    expected = 0.0
    for segment, text in zip(segments, points[3::2]):
        expected += 2 * math.pi * segment["frequency"] * (segment["end"] - segment["start"])
        value = eval(text.strip("{}"), {}, frequencies)
        assert value == pytest.approx(expected, rel=1e-12)


def test_detector_steps_the_lead_either_side_of_the_threshold():
    lead, stop = buffers.detector_schedule(83.99)
    values = [float(value) for value in lead.split()[1::2]]
    assert math.degrees(values[0]) == pytest.approx(84.99)
    assert math.degrees(values[-1]) == pytest.approx(82.99)
    assert stop == pytest.approx(buffers.DETECTOR_SETTLE + buffers.DETECTOR_SEGMENT)

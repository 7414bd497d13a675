import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from andros import sources
from andros.sources import SourceError

CASES = Path(__file__).parent / "cases"
R0 = 50.0

# branch values in SI, written into the netlist below with suffixes
RN, CN, LN = 60.0, 0.85e-12, 8.25e-9
NGD_BRANCH = """\
* ngd branch alone
.subckt ngd_branch a
RN a n1 60
CN n1 n2 0.85p
LN n2 0 8.25N
.ends ngd_branch
.end
"""
SERIES_INDUCTOR = """\
.subckt series_inductor a b
L1 a b 10n
.ends series_inductor
"""
RC_LOWPASS = """\
.subckt rc_lowpass a b
R1 a b 100
C1 b 0 1p
.ends rc_lowpass
"""


def _both(text, subckt, f_start, f_stop, points, folder):
    run = sources.ngspice_sweep(text, subckt, f_start, f_stop, points, R0, folder)
    network = sources.skrf_network(text, subckt, run["frequency"], R0)
    return run, network


@pytest.mark.parametrize("word, value", [
    ("8.5e-13", 8.5e-13), ("0.85p", 0.85e-12), ("8.25N", 8.25e-9), (".5u", 0.5e-6), ("1m", 1e-3),
    ("1MEG", 1e6), ("2.2k", 2.2e3), ("1g", 1e9), ("3t", 3e12), ("4f", 4e-15),
    ("10x", None), ("1e", None), ("1.2.3", None), ("p", None),
])
def test_values_with_suffixes(word, value):
    assert sources.parse_value(word) == (None if value is None else pytest.approx(value, rel=1e-12))


@pytest.mark.parametrize("file_name, subckt", [
    ("shifter_ideal_pi.spice", "shifter_pi"),
    ("shifter_ideal_tee.spice", "shifter_tee"),
])
def test_skrf_and_ngspice_agree(tmp_path, file_name, subckt):
    text = (CASES / file_name).read_text()
    assert {"ngd_branch", subckt} <= set(sources.read_netlist(text))
    run, network = _both(text, subckt, 1.8e9, 2.0e9, 201, tmp_path)

    inside = (run["frequency"] >= 1.85e9) & (run["frequency"] <= 1.95e9)
    assert inside.sum() == 101
    assert np.max(np.abs(np.abs(network.s[:, 1, 0]) - np.abs(run["s21"]))) < 1e-6
    phase = np.angle(network.s[:, 1, 0] / run["s21"], deg=True)
    assert np.max(np.abs(phase[inside])) < 0.01
    delay = sources.skrf_group_delay(network) - run["gd"]
    assert np.max(np.abs(delay[inside])) < 0.2e-12
    assert np.max(np.abs(network.s[:, 0, 0] - run["s11"])) < 1e-6


def test_ngd_branch_at_resonance_by_hand(tmp_path):
    resonance = 1 / (2 * math.pi * math.sqrt(LN * CN))
    magnitude = 2 * RN / (R0 + 2 * RN)
    delay = -2 * R0 * LN / (RN * (R0 + 2 * RN))
    run, network = _both(NGD_BRANCH, "ngd_branch", 0.999 * resonance, 1.001 * resonance, 201, tmp_path)

    middle = 100
    assert run["frequency"][middle] == pytest.approx(resonance, rel=1e-9)
    assert abs(run["s21"][middle]) == pytest.approx(magnitude, rel=1e-6)
    assert abs(network.s[middle, 1, 0]) == pytest.approx(magnitude, rel=1e-6)
    assert run["gd"][middle] == pytest.approx(delay, rel=1e-3)
    assert sources.skrf_group_delay(network)[middle] == pytest.approx(delay, rel=1e-3)


# both are k / (1 + j w tau) between r0 ports, with a delay of tau / (1 + (w tau)^2)
@pytest.mark.parametrize("text, subckt, tau", [
    (SERIES_INDUCTOR, "series_inductor", 10e-9 / (2 * R0)),
    (RC_LOWPASS, "rc_lowpass", 1e-12 * R0 * (R0 + 100) / (2 * R0 + 100)),
])
def test_plain_delay_is_positive(tmp_path, text, subckt, tau):
    run, network = _both(text, subckt, 1.8e9, 2.0e9, 201, tmp_path)
    omega = 2 * math.pi * run["frequency"][100]
    delay = tau / (1 + (omega * tau) ** 2)
    assert delay > 0
    assert run["gd"][100] == pytest.approx(delay, rel=1e-3)
    assert sources.skrf_group_delay(network)[100] == pytest.approx(delay, rel=1e-3)


@pytest.mark.parametrize("file_name, words", [
    ("sources_unknown_element.spice", "line 3 'D1 a n1 dmod': unknown element letter D"),
    ("sources_garbled_value.spice", "line 4 'CN n1 n2 8.5x-13': value 8.5x-13 is not a number"),
    ("sources_missing_value.spice", "line 3 'RN a n1': expected a name, two nodes and a value"),
    ("sources_missing_ends.spice", "line 8 '.subckt pgd_pi p1 p2': missing .ends"),
    ("sources_unknown_subckt.spice", "line 9 'XN1 in ngd_brunch': instance of unknown subcircuit ngd_brunch"),
    ("sources_node_count.spice", "line 9 'XP in pgd_pi': pgd_pi has 2 ports, but the instance gives 1"),
])
def test_garbled_netlist_fails(file_name, words):
    with pytest.raises(SourceError, match=re.escape(words)):
        sources.read_netlist((CASES / file_name).read_text())


@pytest.mark.parametrize("file_name, subckt, words", [
    ("sources_chain_to_main.spice", "bridged", "the chain r1 c1 from in reaches main node out instead of ground"),
    ("sources_loop.spice", "looped", "the chain r1 r2 c1 from in returns to in, a loop"),
    ("sources_floating.spice", "stub", "the chain r1 from in ends at floating node x"),
    ("sources_no_port_path.spice", "island", "nodes q of island have no path to a port"),
    ("sources_branching_chain.spice", "split", "inner node x of the chain from in connects 3 elements"),
    ("sources_no_main_path.spice", "cut", "no path from port in to port out that avoids ground"),
])
def test_not_a_ladder_fails(file_name, subckt, words):
    text = (CASES / file_name).read_text()
    sources.read_netlist(text)
    with pytest.raises(SourceError, match=re.escape(words)):
        sources.skrf_network(text, subckt, [1.9e9], R0)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SourceError, match="ngspice was not found on PATH"):
        sources.ngspice_sweep(NGD_BRANCH, "ngd_branch", 1.8e9, 2.0e9, 5, R0, tmp_path / "run")


# stand-ins for ngspice that fail in one way each
@pytest.mark.parametrize("script, words", [
    ("exit 3", "ngspice failed in .* with exit code 3"),
    ("exit 0", "ngspice did not write sweep.txt in"),
    ("printf '1.8e9 1 0 0 0 1e-12\\n' > sweep.txt", "sweep.txt has 1 rows, expected 5"),
    ("printf '1.8e9 1 0 0 0 1e-12\\n1.85e9 1 0 zero 0 1e-12\\n' > sweep.txt",
     "sweep.txt:2: line not understood: 1.85e9 1 0 zero 0 1e-12"),
    (f"exec {shutil.which('sleep')} 30", "ngspice took longer than 1 s in"),
])
def test_ngspice_run_fails(tmp_path, monkeypatch, script, words):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SourceError, match=words):
        sources.ngspice_sweep(NGD_BRANCH, "ngd_branch", 1.8e9, 2.0e9, 5, R0, tmp_path / "run", timeout=1)

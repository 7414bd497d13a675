import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest
import skrf

from andros import cli, sources

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "quadgen.toml"
OUTPUTS = ("shifter.s2p", "shifter.svg", "shifter_ideal.spice", "synth.json")


def synth(design, out):
    return cli.main(["synth", str(design), "--out", str(out)])


def test_paper_point_writes_every_output(tmp_path, capsys):
    assert synth(CASES / "paper_pi.toml", tmp_path) == 0
    printed = capsys.readouterr().out
    assert "A = -15.657 dB" in printed
    assert "LP  4.9465 nH" in printed
    assert "|S21| at f0 -3.931 dB" in printed
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(OUTPUTS)

    # the Touchstone file read back by scikit-rf
    network = skrf.Network(str(tmp_path / "shifter.s2p"))
    centre = np.argmin(abs(network.f - 1.9e9))
    assert network.f[centre] == pytest.approx(1.9e9)
    assert np.degrees(np.angle(network.s[centre, 1, 0])) == pytest.approx(-90.0, abs=1e-6)
    assert 20 * math.log10(abs(network.s[centre, 1, 0])) == pytest.approx(-3.931, abs=1e-3)
    assert network.z0[0, 0] == 50

    assert ElementTree.parse(tmp_path / "shifter.svg").getroot().tag.endswith("svg")
    assert "shifter_pi" in sources.read_netlist((tmp_path / "shifter_ideal.spice").read_text())


@pytest.mark.parametrize("form", ["pi", "tee"])
def test_committed_topology_fixtures_match_the_synthesis(tmp_path, form):
    # tests/cases/shifter_ideal_*.spice are andros synth's netlists of the paper cases
    assert synth(CASES / f"paper_{form}.toml", tmp_path) == 0
    fresh = sources.read_netlist((tmp_path / "shifter_ideal.spice").read_text())
    committed = sources.read_netlist((CASES / f"shifter_ideal_{form}.spice").read_text())
    for name in fresh:
        for new, old in zip(fresh[name].elements, committed[name].elements):
            assert new.name == old.name
            assert new.value == pytest.approx(old.value, rel=1e-9)


def test_committed_design_synthesises(tmp_path, capsys):
    assert synth(DESIGN, tmp_path) == 0
    printed = capsys.readouterr().out
    assert "tee form, +90.000 degrees" in printed
    assert "R0 = 400 ohm, gyrator model with series Q 7.2" in printed


def write(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


PAPER = (CASES / "paper_tee.toml").read_text()


@pytest.mark.parametrize("text, words", [
    (PAPER.replace("phi0_deg = 90.0", ""), "missing field 'phi0_deg'"),
    (PAPER.replace("[shifter]\nphi0_deg = 90.0", ""), "missing section \\[shifter\\]"),
    (PAPER.replace("r0 = 50.0", ""), "missing field 'r0'"),
    (PAPER.replace('kit = "sky130"', 'kit = "nokit"'), "kit 'nokit'"),
    (PAPER.replace("phi0_deg = 90.0", "phi0_deg = 0.0"), "phi0_deg = 0 selects no form"),
    (PAPER.replace("phi0_deg = 90.0", 'phi0_deg = "ninety"'), "'phi0_deg' must be a number"),
    (PAPER + "\n[shifter.inductor]\nq_series = 0\n", "'q_series' = 0 must be above 0"),
    (PAPER + "\n[shifter.inductor]\ntau = -1e-12\n", "'tau' = -1e-12 must be 0 or more"),
    (PAPER + "\n[shifter.inductor]\nq = 10\n", "unknown field 'q'"),
    (PAPER.replace("phi0_deg = 90.0", "phi0_deg = 90.0\nflatness_max_deg = 0"), "'flatness_max_deg' = 0.0 must be above 0"),
    (PAPER.replace("phi0_deg = 90.0", "phi0_deg = 90.0\ns21_min_db = \"-6\""), "'s21_min_db' must be a number"),
    (PAPER.replace("phi0_deg = 90.0", "phi0_deg = 90.0\ninductor = 7"), "'inductor' must be a table"),
    (PAPER.replace("phi0_deg = 90.0", "phi0_deg = 10.0"), "has no root"),
    ("kit = [", "not valid TOML"),
])
def test_bad_design_fails_and_writes_nothing(tmp_path, capsys, text, words):
    out = tmp_path / "out"
    assert synth(write(tmp_path, text), out) == 2
    assert re.search(words, capsys.readouterr().err)
    assert not out.exists()


def test_garbled_design_file_fails(tmp_path, capsys):
    assert synth(CASES / "design_garbled.toml", tmp_path / "out") == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_design_file_fails(tmp_path, capsys):
    assert synth(tmp_path / "absent.toml", tmp_path / "out") == 2
    assert "does not exist" in capsys.readouterr().err


def test_failed_target_keeps_earlier_outputs(tmp_path, capsys):
    assert synth(CASES / "paper_tee.toml", tmp_path) == 0
    before = {name: (tmp_path / name).read_bytes() for name in OUTPUTS}
    assert synth(write(tmp_path, PAPER.replace("phi0_deg = 90.0", "phi0_deg = 10.0")), tmp_path) == 2
    assert {name: (tmp_path / name).read_bytes() for name in OUTPUTS} == before
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(OUTPUTS + ("design.toml",))


def test_output_folder_that_is_a_file_fails(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("not a folder")
    assert synth(CASES / "paper_tee.toml", out) == 2
    assert "andros synth:" in capsys.readouterr().err
    assert out.read_text() == "not a folder"


def test_target_that_is_a_folder_replaces_nothing(tmp_path, capsys):
    assert synth(CASES / "paper_tee.toml", tmp_path) == 0
    before = {name: (tmp_path / name).read_bytes() for name in OUTPUTS if name != "shifter_ideal.spice"}
    (tmp_path / "shifter_ideal.spice").unlink()
    (tmp_path / "shifter_ideal.spice").mkdir()
    assert synth(CASES / "paper_pi.toml", tmp_path) == 2
    assert "shifter_ideal.spice: it exists and is not a file" in capsys.readouterr().err
    assert {name: (tmp_path / name).read_bytes() for name in before} == before
    assert not [path for path in tmp_path.iterdir() if path.name.startswith(".")]


def test_outputs_follow_the_umask(tmp_path):
    mask = os.umask(0o022)
    try:
        assert synth(CASES / "paper_tee.toml", tmp_path) == 0
    finally:
        os.umask(mask)
    assert {(tmp_path / name).stat().st_mode & 0o777 for name in OUTPUTS} == {0o644}


def test_synthesis_reads_only_the_shifter_section(tmp_path):
    # a copy of the design away from its wiring file still synthesises
    copy = tmp_path / "quadgen.toml"
    copy.write_text(DESIGN.read_text())
    assert synth(copy, tmp_path / "out") == 0


def test_outputs_cover_a_wide_band(tmp_path):
    path = write(tmp_path, PAPER.replace("f_low = 1.85e9", "f_low = 1.5e9").replace("f_high = 1.95e9",
                                                                                     "f_high = 2.44e9"))
    assert synth(path, tmp_path / "out") == 0
    network = skrf.Network(str(tmp_path / "out" / "shifter.s2p"))
    assert network.f[0] <= 1.5e9 - 0.05 * 1.9e9
    assert network.f[-1] >= 2.44e9 + 0.05 * 1.9e9


def test_lossy_netlist_says_what_its_values_were_solved_for(tmp_path):
    assert synth(DESIGN, tmp_path) == 0
    title = (tmp_path / "shifter_ideal.spice").read_text().splitlines()[0]
    assert "ideal elements whose values were solved for +90 degrees" in title
    assert "series Q 7.2" in title

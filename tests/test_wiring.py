import argparse
import os
from pathlib import Path

import pytest

from andros import wiring
from andros.wiring import WiringError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def test_reads_one_cell_and_adds_both_orders():
    caps = wiring.read_extracted(CASES / "extracted_small.spice", "gyrator")
    assert caps[("P", "VDD")] == pytest.approx(23.37)
    assert caps[("VSS", "X")] == pytest.approx(3.74)
    assert ("A", "B") not in caps


def test_rounding_to_the_step():
    text = wiring.render({("P", "S"): 0.24, ("P", "VDD"): 23.37, ("VSS", "X"): 3.76}, "x")
    assert '["P", "VDD", 23.5]' in text
    assert '["VSS", "X", 4.0]' in text
    assert '"S"' not in text


def test_garbled_capacitor_fails():
    with pytest.raises(WiringError, match="extracted_garbled.spice:5"):
        wiring.read_extracted(CASES / "extracted_garbled.spice", "gyrator")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="does not exist"):
        wiring.read_extracted(tmp_path / "absent.spice", "gyrator")


def test_cell_without_wiring_fails():
    with pytest.raises(WiringError, match="no wiring capacitance"):
        wiring.read_extracted(CASES / "extracted_small.spice", "nocell")


def test_committed_file_loads():
    caps = wiring.load(ROOT / "cells" / "gyrator_tee.wiring.toml")
    assert caps[("P", "VDD")] > 0


@pytest.mark.parametrize("text, words", [
    ("caps = [", "not valid TOML"),
    ("other = 1", "no list 'caps'"),
    ('caps = [["P", "VDD", -1.0]]', "not \\[net, net, fF\\]"),
    ('caps = [["P", 3, 1.0]]', "not \\[net, net, fF\\]"),
])
def test_garbled_wiring_file_fails(tmp_path, text, words):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(WiringError, match=words):
        wiring.load(path)


def test_unchanged_file_keeps_its_time(tmp_path, capsys):
    out = tmp_path / "gyrator.wiring.toml"
    args = argparse.Namespace(extracted=str(CASES / "extracted_small.spice"), cell="gyrator", out=str(out))
    assert wiring.run(args) == 0
    os.utime(out, (1000, 1000))
    assert wiring.run(args) == 0
    assert out.stat().st_mtime == 1000
    assert "is unchanged" in capsys.readouterr().out
    out.write_text(out.read_text() + "# edited\n")
    assert wiring.run(args) == 0
    assert "# edited" not in out.read_text()

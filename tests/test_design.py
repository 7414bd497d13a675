import shutil
from pathlib import Path

import pytest

from andros import design
from andros.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "quadgen.toml"


def test_committed_design_loads():
    loaded = design.load(DESIGN)
    assert loaded["kit"] == "sky130"
    assert loaded["gyrator"]["out_ratio"] == 1.5
    assert loaded["gyrator"]["devices"]["out"]["l"] > 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(DesignError, match="not valid TOML"):
        design.load(CASES / "design_garbled.toml")


def test_wrong_kit_fails():
    with pytest.raises(DesignError, match="kit 'nokit'"):
        design.load(CASES / "design_nokit.toml")


def _edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "quadgen.toml"
    path.write_text(text.replace(old, new))
    return path


def test_missing_field_fails(tmp_path):
    path = _edited(tmp_path, "l_target = 25e-9\n", "")
    with pytest.raises(DesignError, match="missing field 'l_target'"):
        design.load(path)


def test_text_for_number_fails(tmp_path):
    path = _edited(tmp_path, "i_peak = 0.40e-3", 'i_peak = "0.4 mA"')
    with pytest.raises(DesignError, match="'i_peak' must be a number"):
        design.load(path)


def test_band_outside_f0_fails(tmp_path):
    path = _edited(tmp_path, "f_low = 1.85e9", "f_low = 1.95e9")
    with pytest.raises(DesignError, match="f_low < f0 < f_high"):
        design.load(path)


def test_aim_below_least_ratio_fails(tmp_path):
    path = _edited(tmp_path, "out_ratio_aim = 1.6", "out_ratio_aim = 1.49")
    with pytest.raises(DesignError, match="out_ratio_aim"):
        design.load(path)

from pathlib import Path

import pytest

from andros import design
from andros.design import DesignError
from andros.wiring import WiringError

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


@pytest.mark.parametrize("old, new, words", [
    ("l_target = 25e-9\n", "", "missing field 'l_target'"),
    ("i_peak = 0.40e-3", 'i_peak = "0.4 mA"', "'i_peak' must be a number"),
    ("f_low = 1.85e9", "f_low = 1.95e9", "f_low < f0 < f_high"),
    ("out_ratio_aim = 1.6", "out_ratio_aim = 1.49", "out_ratio_aim"),
    ('model = "nfet_01v8_lvt"', 'model = "pfet_01v8"', "model 'pfet_01v8' is not one of"),
    ('wiring = "../cells/gyrator.wiring.toml"', "wiring = 3", "'wiring' must be a path"),
])
def test_bad_field_fails(tmp_path, old, new, words):
    with pytest.raises(DesignError, match=words):
        design.load(_edited(tmp_path, old, new))


def test_missing_wiring_file_fails(tmp_path):
    # the copy's wiring path points beside it, where there is none
    with pytest.raises(WiringError, match="wiring file .* does not exist"):
        design.load(_edited(tmp_path, "kit = ", "kit = "))


def test_committed_design_reads_its_wiring():
    assert design.load(DESIGN)["gyrator"]["wiring"][("P", "VDD")] > 0


def test_huge_integer_fails(tmp_path):
    with pytest.raises(DesignError, match="'f_high' is too large for a number \\(401 digits\\)"):
        design.load(_edited(tmp_path, "f_high = 1.95e9", "f_high = 1" + "0" * 400))


def test_needs_reads_only_the_named_sections(tmp_path):
    # the copy has no wiring file beside it, which only the gyrator section reads
    loaded = design.load(_edited(tmp_path, "kit = ", "kit = "), needs=("shifter",))
    assert "gyrator" not in loaded
    assert loaded["shifter"]["phi0_deg"] == 90.0


def test_needed_section_missing_fails(tmp_path):
    path = tmp_path / "quadgen.toml"
    path.write_text(DESIGN.read_text().replace("[shifter", "[other"))
    with pytest.raises(DesignError, match="missing section \\[shifter\\]"):
        design.load(path, needs=("shifter",))

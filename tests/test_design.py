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


def _edited(tmp_path, old, new, wiring=True):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design" / "quadgen.toml"
    path.parent.mkdir()
    path.write_text(text.replace(old, new))
    if wiring:
        (tmp_path / "cells").mkdir()
        for source in (ROOT / "cells").glob("*.wiring.toml"):
            (tmp_path / "cells" / source.name).write_text(source.read_text())
    return path


@pytest.mark.parametrize("old, new, words", [
    ("[gyrator.roles.tee]\n", "[gyrator.roles.tee]\nout_ratio_aim = 1.49\n", "out_ratio_aim"),
    ("out_ratio = 1.5", 'out_ratio = "1.5"', "'out_ratio' must be a number"),
    ("f_low = 1.85e9", "f_low = 1.95e9", "f_low < f0 < f_high"),
    ("out_ratio_aim = 13.75", "out_ratio_aim = 1.49", "out_ratio_aim"),
    ('model = "nfet_01v8_lvt"', 'model = "pfet_01v8"', "model 'pfet_01v8' is not one of"),
    ('wiring = "../cells/gyrator_tee.wiring.toml"', "wiring = 3", "'wiring' must be a path"),
    ('ports = ["tee"]', 'ports = ["ngd_in"]', "port 'ngd_in' is already the role ngd's"),
    ('ports = ["tee"]', 'ports = ["tie"]', "unknown port 'tie'"),
    ('ports = ["tee"]', "ports = []", "'ports' must be a list"),
    ("[gyrator.roles.tee]", "[gyrator.roles.pgd]", "unknown role"),
    ("drive = 0.16", "drive = 1.5", "'drive' = 1.5 must be below"),
    ("drive = 0.16", "drive = 0", "'drive' = 0.0 must be above 0"),
    ("vin_pk = 0.2", "vin_pk = 0.2\nc_load = 1e-15", "'c_load' is no longer read"),
    ("[loads]\n", "[loads]\nbuffers = {g = 0.0, c = 1e-15}\n", "unknown load 'buffers'"),
    ("buffer = {g = 12.75e-6, c = 9.04e-15}", "buffer = {g = 12.75e-6}", "exactly g"),
    ("buffer = {g = 12.75e-6, c = 9.04e-15}", "buffer = {g = -1e-6, c = 9.04e-15}", "'g' = -1e-06 must be above"),
    ("buffer = {g = 12.75e-6, c = 9.04e-15}", "buffer = 9.04e-15", "exactly g"),
])
def test_bad_field_fails(tmp_path, old, new, words):
    with pytest.raises(DesignError, match=words):
        design.load(_edited(tmp_path, old, new))


def test_missing_wiring_file_fails(tmp_path):
    # the copy's wiring path points beside it, where there is none
    with pytest.raises(WiringError, match="wiring file .* does not exist"):
        design.load(_edited(tmp_path, "kit = ", "kit = ", wiring=False))


def test_committed_design_reads_its_wiring():
    roles = design.load(DESIGN)["gyrator"]["roles"]
    assert roles["ngd"]["wiring"][("P", "VDD")] > 0
    assert roles["tee"]["cell"] == "gyrator_tee"
    assert roles["ngd"]["ports"] == ("ngd_in", "ngd_out")


def test_huge_integer_fails(tmp_path):
    with pytest.raises(DesignError, match="'f_high' is too large for a number \\(401 digits\\)"):
        design.load(_edited(tmp_path, "f_high = 1.95e9", "f_high = 1" + "0" * 400))


def test_needs_reads_only_the_named_sections(tmp_path):
    # the copy has no wiring file beside it, which only the gyrator section reads
    loaded = design.load(_edited(tmp_path, "kit = ", "kit = ", wiring=False), needs=("shifter",))
    assert "gyrator" not in loaded
    assert loaded["shifter"]["phi0_deg"] == 90.0


def test_needed_section_missing_fails(tmp_path):
    path = tmp_path / "quadgen.toml"
    path.write_text(DESIGN.read_text().replace("[shifter", "[other"))
    with pytest.raises(DesignError, match="missing section \\[shifter\\]"):
        design.load(path, needs=("shifter",))


@pytest.mark.parametrize("new, words", [
    ("s21_db = 0.0", "must be below 0"),
    ("s21_db = -40.0", "must be above -40"),
    ("s21_db = \"-7.63\"", "must be a number"),
    ("loss_db = -6.87", "unknown field 'loss_db'"),
])
def test_reference_arm_loss_is_checked(tmp_path, new, words):
    path = _edited(tmp_path, "s21_db = -6.87", new)
    with pytest.raises(DesignError, match=words):
        design.load(path, needs=("refarm",))


def test_reference_arm_section_is_needed_by_the_sizing(tmp_path):
    path = _edited(tmp_path, "[refarm]\ns21_db = -6.87", "")
    with pytest.raises(DesignError, match=r"missing section \[refarm\]"):
        design.load(path, needs=("gyrator", "shifter", "refarm"))

import math
from pathlib import Path

import pytest

from andros import characterise
from andros.characterise import CharacterisationError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("gyrator_ngd", "gyrator_tee")


def _table(tmp_path, lines, first=None):
    path = tmp_path / "table.csv"
    header = first if first is not None else characterise.FIRST_LINE.format(design="design/quadgen.toml")
    path.write_text("\n".join([header, ",".join(characterise.COLUMNS)] + lines) + "\n")
    return path


GOOD = ["{corner},1.0,ac,1.9e+09,0,0,60,280,23.45,0,0,1.1".format(corner=corner) for corner in ("tt", "ss", "ff")]


def test_small_table_reads(tmp_path):
    rows = characterise.read_table(_table(tmp_path, GOOD))
    assert len(rows) == 3
    assert rows[0]["z_im_ohm"] == 280.0


@pytest.mark.parametrize("lines, first, words", [
    (GOOD, "# written by hand", "does not name its generator"),
    (GOOD[:1] + ["tt,1.0,ac,1.9e+09,0,0,60,abc,23.45,0,0,1.1"] + GOOD[1:], None, "z_im_ohm 'abc' is not a number"),
    (GOOD + ["tt,1.0,ac,1.9e+09,0,0,60,nan,23.45,0,0,1.1"], None, "z_im_ohm is nan"),
    (GOOD + ["tt,1.0,ac,1.9e+09,0,0,60"], None, "7 fields, not 12"),
    (GOOD + ["xx,1.0,ac,1.9e+09,0,0,60,280,23.45,0,0,1.1"], None, "unknown corner 'xx'"),
    (GOOD + ["tt,1.0,dc,1.9e+09,0,0,60,280,23.45,0,0,1.1"], None, "unknown kind 'dc'"),
    (GOOD[:2], None, "no AC rows at ff"),
    ([], None, "no rows"),
])
def test_garbled_table_fails(tmp_path, lines, first, words):
    with pytest.raises(CharacterisationError, match=words):
        characterise.read_table(_table(tmp_path, lines, first))


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="does not exist"):
        characterise.read_table(tmp_path / "absent.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(characterise.FIRST_LINE.format(design="x") + "\ncorner,scale\n")
    with pytest.raises(CharacterisationError, match="header"):
        characterise.read_table(path)


def test_ac_impedance_interpolates_and_refuses_outside(tmp_path):
    lines = [f"tt,1.0,ac,{f},0,0,{re},{im},0,0,0,1" for f, re, im in ((1.8e9, 50, 200), (2.0e9, 70, 300))]
    lines += GOOD[1:]
    rows = characterise.read_table(_table(tmp_path, lines))
    assert characterise.ac_impedance(rows, "tt", 1.0, 1.9e9) == pytest.approx(complex(60, 250))
    with pytest.raises(CharacterisationError, match="outside the AC sweep"):
        characterise.ac_impedance(rows, "tt", 1.0, 2.1e9)


@pytest.mark.parametrize("cell", CELLS)
def test_describing_function_meets_ac_at_small_drive(cell):
    # second simulation: the smallest transient drive against the AC run of the same cell and bias
    rows = characterise.read_table(characterise.table_path(ROOT / "andros" / "tables", cell))
    smallest = min(row["drive"] for row in rows if row["kind"] == "df")
    checked = 0
    for row in rows:
        if row["kind"] != "df" or row["drive"] != smallest:
            continue
        ac = characterise.ac_impedance(rows, row["corner"], row["scale"], row["f_hz"])
        df = complex(row["z_re_ohm"], row["z_im_ohm"])
        assert abs(df.imag / ac.imag - 1) < 0.02, (row["corner"], row["scale"], row["f_hz"])
        checked += 1
    assert checked == 27


@pytest.mark.parametrize("cell", CELLS)
def test_committed_tables_cover_every_corner_drive_and_frequency(cell):
    rows = characterise.read_table(characterise.table_path(ROOT / "andros" / "tables", cell))
    for corner in ("tt", "ss", "ff"):
        df = [row for row in rows if row["corner"] == corner and row["kind"] == "df"]
        assert len(df) == len(characterise.FACTORS) * 3 * len(characterise.DRIVES)
        assert {row["drive"] for row in df} == set(characterise.DRIVES)
        ac_scales = {row["scale"] for row in rows if row["corner"] == corner and row["kind"] == "ac"}
        assert {row["scale"] for row in df} <= ac_scales
        assert len(ac_scales) >= len(characterise.GRID)


def test_plan_needs_the_extracted_cells(tmp_path):
    from andros import design, gyrator
    loaded = design.load(ROOT / "design" / "quadgen.toml")
    with pytest.raises(CharacterisationError, match="gyrator_ngd.spice does not exist"):
        characterise.plan(loaded, gyrator.load_tables(), tmp_path)


def test_command_refuses_no_jobs(capsys):
    from andros import cli
    assert cli.main(["characterise", str(ROOT / "design" / "quadgen.toml"), "--jobs", "0"]) == 2
    assert "--jobs must be 1 or more" in capsys.readouterr().err


def test_run_without_its_supply_current_fails(tmp_path):
    job = {"corner": "tt", "points": [{"scale": 1.0, "runs": []}, {"scale": 1.1, "runs": []}]}
    (tmp_path / "run.log").write_text("idd_ma_1 = 1.0\n")
    with pytest.raises(CharacterisationError, match="printed no idd_ma_0"):
        characterise.measure(job, tmp_path)
    (tmp_path / "run.log").write_text("idd_ma_0 = garbled\n")
    with pytest.raises(CharacterisationError, match="idd_ma_0 = 'garbled' is not a number"):
        characterise.measure(job, tmp_path)
    (tmp_path / "run.log").write_text("idd_ma_0 = nan\n")
    with pytest.raises(CharacterisationError, match="idd_ma_0 is nan"):
        characterise.measure(job, tmp_path)


def test_longest_jobs_are_submitted_first(tmp_path):
    small, large = tmp_path / "small.spice", tmp_path / "large.spice"
    small.write_text(".subckt small a b\nX0 a b a b nfet\n.ends\n")
    large.write_text(".subckt large a b\nX0 a b a b nfet\nX1 a b a b nfet\nCw0 a b 1e-15\n.ends\n")

    def job(netlist, runs):
        return {"netlist": netlist, "points": [{"runs": [{}] * runs}]}

    jobs = [job(small, 0), job(small, 21), job(large, 0), job(large, 21), job(small, 21)]
    assert characterise.submission_order(jobs) == [3, 1, 4, 2, 0]

import argparse
import math
import re
import subprocess
from pathlib import Path

import pytest

from andros import AndrosError, gmid
from andros.gmid import TableError, TableRangeError

CASES = Path(__file__).parent / "cases"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# model card values of nshort_model (sky130_fd_pr__nfet_01v8)
EPSILON_OXIDE = 3.9 * 8.8541878e-12
TOXE = 4.148e-9
CGSO = 2.449068e-10

POINT = {"l": 0.3, "vds": 0.5, "vsb": 0.2, "vgs": 0.75}


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


@pytest.fixture(scope="module")
def nfet():
    return gmid.load("nfet_01v8", "tt")


def committed_row(table, key):
    prefix = ",".join(gmid._number(value) for value in key) + ","
    for line in table.path.read_text().splitlines():
        if line.startswith(prefix):
            return dict(zip(gmid.COLUMNS, (float(cell) for cell in line.split(","))))
    raise AssertionError(f"no row {prefix} in {table.path}")


# committed tables

@pytest.mark.parametrize("corner", gmid.CORNERS)
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_committed_table_loads(device, corner):
    table = gmid.load(device, corner)
    assert table.device == f"sky130_fd_pr__{device}"
    assert table.corner == corner
    assert table.temperature == gmid.CORNERS[corner]
    assert table.width_um == 5
    assert tuple(table.lengths) == gmid.LENGTHS_UM
    assert tuple(table.vds) == gmid.VDS
    assert tuple(table.vsb) == gmid.VSB
    assert tuple(table.vgs) == gmid.VGS
    assert table.path.stat().st_size < 1_000_000


def test_lookup_on_grid_returns_the_row(nfet):
    row = committed_row(nfet, (0.3, 0.5, 0.2, 0.75))
    for column in nfet.columns:
        assert nfet.lookup(column, **POINT) == row[column]


def test_lookup_interpolates_linearly(nfet):
    low = nfet.lookup("id_w", 0.3, 0.5, 0.2, 0.75)
    high = nfet.lookup("id_w", 0.3, 0.5, 0.2, 0.775)
    assert nfet.lookup("id_w", 0.3, 0.5, 0.2, 0.7625) == pytest.approx((low + high) / 2, rel=1e-12)

    corners = [nfet.lookup("gm_id", 0.3, vds, vsb, 0.75) for vds in (0.5, 0.9) for vsb in (0.0, 0.2)]
    assert nfet.lookup("gm_id", 0.3, 0.7, 0.1, 0.75) == pytest.approx(sum(corners) / 4, rel=1e-12)


# queries outside the grid

@pytest.mark.parametrize("axis, value", [
    ("vgs", 1.6001), ("vgs", 0.2999),
    ("vds", 1.8001), ("vds", 0.0999),
    ("vsb", -0.001), ("vsb", 0.4001),
])
def test_lookup_outside_an_axis_fails(nfet, axis, value):
    query = dict(POINT, **{axis: value})
    with pytest.raises(TableRangeError) as caught:
        nfet.lookup("id_w", **query)
    message = str(caught.value)
    assert axis in message and f"{value:g}" in message and "range" in message


@pytest.mark.parametrize("length", [0.25, 0.1, 1.2])
def test_length_not_in_table_fails(nfet, length):
    with pytest.raises(TableRangeError, match=r"0\.15, 0\.2, 0\.3, 0\.5, 1 um"):
        nfet.lookup("id_w", **dict(POINT, l=length))


@pytest.mark.parametrize("axis, value", [
    ("vgs", 1.6), ("vgs", 0.3), ("vds", 1.8), ("vds", 0.1),
    ("vsb", 0.0), ("vsb", 0.4), ("l", 0.15), ("l", 1.0),
])
def test_lookup_just_inside_passes(nfet, axis, value):
    assert math.isfinite(nfet.lookup("id_w", **dict(POINT, **{axis: value})))


def test_unknown_column_fails(nfet):
    with pytest.raises(AndrosError, match="unknown column 'gm'"):
        nfet.lookup("gm", **POINT)


# inverse lookups

def branch_limits(table, l, vds, vsb):
    values = [table.lookup("gm_id", l, vds, vsb, vgs) for vgs in table.vgs]
    return max(values), min(values)


def test_gm_id_outside_table_fails(nfet):
    top, bottom = branch_limits(nfet, 0.3, 0.5, 0.2)
    for gm_id in (top * 1.0001, bottom * 0.9999, 50.0):
        with pytest.raises(TableRangeError, match="gm_id"):
            nfet.at_gm_id("id_w", gm_id, 0.3, 0.5, 0.2)


def test_gm_id_just_inside_passes(nfet):
    top, bottom = branch_limits(nfet, 0.3, 0.5, 0.2)
    assert nfet.at_gm_id("id_w", top, 0.3, 0.5, 0.2) == pytest.approx(nfet.lookup("id_w", 0.3, 0.5, 0.2, 0.3))
    assert nfet.at_gm_id("id_w", bottom, 0.3, 0.5, 0.2) == pytest.approx(nfet.lookup("id_w", 0.3, 0.5, 0.2, 1.6))


def test_at_gm_id_matches_grid_point(nfet):
    gm_id = nfet.lookup("gm_id", **POINT)
    for column in ("id_w", "ft_hz", "cgg_w", "gm_gds"):
        assert nfet.at_gm_id(column, gm_id, 0.3, 0.5, 0.2) == pytest.approx(nfet.lookup(column, **POINT), rel=1e-9)


def test_at_gm_id_keeps_to_strong_inversion_branch():
    # the pfet's gm/ID dips and peaks again below threshold, so only the falling run that ends at 1.6 V is used
    table = gmid.load("pfet_01v8", "ff")
    top, _ = branch_limits(table, 1.0, 0.5, 0.0)
    assert top > 35
    with pytest.raises(TableRangeError):
        table.at_gm_id("id_w", 30.0, 1.0, 0.5, 0.0)
    assert table.vgs_at("gm_id", 15.0, 1.0, 0.5, 0.0) > 1.1


def test_vgs_at_current_density(nfet):
    vgs = nfet.vgs_at("id_w", 5e-6, 0.3, 0.5, 0.2)
    assert 0.75 < vgs < 0.8
    assert nfet.lookup("id_w", 0.3, 0.5, 0.2, vgs) == pytest.approx(5e-6, rel=1e-9)
    for density in (1e-3, 1e-13):
        with pytest.raises(TableRangeError, match="id_w"):
            nfet.vgs_at("id_w", density, 0.3, 0.5, 0.2)


# table files

def test_small_table_loads():
    table = gmid.load_table(CASES / "good.csv")
    assert tuple(table.lengths) == (0.15, 0.3)
    assert table.lookup("gm_id", 0.3, 0.5, 0.0, 0.625) == 21.501


@pytest.mark.parametrize("name, line, words", [
    ("empty.csv", 1, "empty"),
    ("no_header.csv", 1, "missing header"),
    ("garbled_number.csv", 20, "id_w '3.36B1e-07' is not a number"),
    ("nan_cell.csv", 23, "gm_gds is nan"),
    ("missing_column.csv", 15, "column 'cgd_w' is missing"),
    ("truncated_row.csv", 27, "truncated row"),
    ("incomplete_grid.csv", 26, "no row for l_um = 0.3, vds = 0.5, vsb = 0, vgs = 0.65"),
    ("duplicate_row.csv", 22, "repeats the point of line 21"),
    ("off_grid.csv", 17, "vgs = 0.63 is not on the header's axis"),
])
def test_broken_table_fails(name, line, words):
    with pytest.raises(TableError) as caught:
        gmid.load_table(CASES / name)
    message = str(caught.value)
    assert f"{name}:{line}:" in message
    assert words in message


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="absent.csv: no such table"):
        gmid.load_table(tmp_path / "absent.csv")


@pytest.mark.parametrize("device, corner, kit, name", [
    ("nfet_01v8", "tt", "nokit", "nokit"),
    ("nfet_05v0", "tt", "sky130", "nfet_05v0"),
    ("sky130_fd_pr__nfet_01v8", "tt", "sky130", "sky130_fd_pr__nfet_01v8"),
    ("pfet_01v8", "fs", "sky130", "fs"),
])
def test_unknown_kit_device_or_corner_fails(device, corner, kit, name):
    with pytest.raises(TableError, match=name):
        gmid.load(device, corner, kit)


# hand calculations

@pytest.mark.parametrize("corner", gmid.CORNERS)
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_id_below_weak_inversion_limit(device, corner):
    table = gmid.load(device, corner)
    limit = 1 / thermal_voltage(table.temperature)
    peak = max(
        table.lookup("gm_id", l, vds, vsb, vgs)
        for l in table.lengths for vds in table.vds for vsb in table.vsb for vgs in table.vgs
    )
    assert peak < limit


@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_long_nfet_weak_inversion_slope(corner):
    # 1/(n Ut) with a slope factor n between 1 and 2
    table = gmid.load("nfet_01v8", corner)
    thermal = thermal_voltage(table.temperature)
    assert 1 / (2 * thermal) < table.lookup("gm_id", 1.0, 0.5, 0.0, 0.3) < 1 / thermal


def test_long_nfet_saturated_cgs(nfet):
    expected = (2 / 3 * EPSILON_OXIDE / TOXE * 1e-6 + CGSO) * 1e-6
    assert nfet.lookup("cgs_w", 1.0, 0.9, 0.0, 1.0) == pytest.approx(expected, rel=0.1)


# second simulation

def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text(gmid.SPICEINIT)
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


CHECK_DECK = """\
* operating point check of the gm/ID tables with body bias
.lib {library} tt
.temp 27
vbn bn 0 dc 0
vsn sn 0 dc 0.2
vgn gn 0 dc {nfet_gate} ac 1
vdn dn 0 dc 0.7
xn dn gn sn bn sky130_fd_pr__nfet_01v8 l=0.3 w=5
vbp bp 0 dc 1.8
vsp sp 0 dc 1.6
vgp gp 0 dc {pfet_gate} ac 1
vdp dp 0 dc 1.1
xp dp gp sp bp sky130_fd_pr__pfet_01v8 l=0.3 w=5
.control
set numdgt=12
op
let nfet_id = -i(vdn)
let pfet_id = i(vdp)
print nfet_id pfet_id
alter vgn dc = {nfet_gate_up}
alter vgp dc = {pfet_gate_up}
op
let nfet_up = -i(vdn)
let pfet_up = i(vdp)
print nfet_up pfet_up
alter vgn dc = {nfet_gate_down}
alter vgp dc = {pfet_gate_down}
op
let nfet_down = -i(vdn)
let pfet_down = i(vdp)
print nfet_down pfet_down
alter vgn dc = {nfet_gate}
alter vgp dc = {pfet_gate}
ac lin 1 1e6 1e6
let nfet_cgg = -imag(i(vgn)) / (2 * pi * 1e6)
let pfet_cgg = -imag(i(vgp)) / (2 * pi * 1e6)
print nfet_cgg
print pfet_cgg
.endc
.end
"""


def test_tables_match_direct_operating_point(tmp_path):
    nfet_vgs, pfet_vsg, step = 0.75, 1.05, 1e-3
    deck = CHECK_DECK.format(
        library=gmid.library_path(),
        nfet_gate=0.2 + nfet_vgs, nfet_gate_up=0.2 + nfet_vgs + step, nfet_gate_down=0.2 + nfet_vgs - step,
        pfet_gate=1.6 - pfet_vsg, pfet_gate_up=1.6 - pfet_vsg - step, pfet_gate_down=1.6 - pfet_vsg + step,
    )
    measured = run_ngspice(tmp_path, deck)

    for device, vgs in (("nfet", nfet_vgs), ("pfet", pfet_vsg)):
        table = gmid.load(f"{device}_01v8", "tt")
        current = measured[f"{device}_id"]
        gm = (measured[f"{device}_up"] - measured[f"{device}_down"]) / (2 * step)
        assert 1e-7 < table.lookup("id_w", 0.3, 0.5, 0.2, vgs) < 1e-5
        assert table.lookup("id_w", 0.3, 0.5, 0.2, vgs) == pytest.approx(current / 5, rel=0.005)
        assert table.lookup("gm_id", 0.3, 0.5, 0.2, vgs) == pytest.approx(gm / current, rel=0.005)
        assert table.lookup("cgg_w", 0.3, 0.5, 0.2, vgs) == pytest.approx(measured[f"{device}_cgg"] / 5, rel=0.02)


def test_one_sweep_run_matches_committed_table(tmp_path):
    version, rows = gmid.sweep("nfet_01v8", "tt", 0.3, tmp_path / "run")
    assert version == "ngspice-45"
    assert len(rows) == len(gmid.VDS) * len(gmid.VSB) * len(gmid.VGS)
    committed = set(gmid.load("nfet_01v8", "tt").path.read_text().splitlines())
    for key, values in rows.items():
        assert gmid.format_row(key, values) in committed


# command line

def arguments(**values):
    namespace = argparse.Namespace(out=None, check=False, jobs=None)
    for name, value in values.items():
        setattr(namespace, name, value)
    return namespace


def test_check_refuses_out(tmp_path):
    with pytest.raises(AndrosError, match="--out"):
        gmid.run(arguments(check=True, out=tmp_path))


def test_zero_jobs_refused(tmp_path):
    with pytest.raises(AndrosError, match="--jobs"):
        gmid.run(arguments(out=tmp_path, jobs=0))


def test_unset_pdk_root_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AndrosError, match="PDK_ROOT is not set"):
        gmid.run(arguments(out=tmp_path, jobs=1))
    assert not list(tmp_path.iterdir())

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from andros import cli, design, gyrator, sizing
from andros.gyrator import SizingError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "quadgen.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.fixture(scope="module")
def loaded():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def tables():
    return gyrator.load_tables()


@pytest.fixture(scope="module")
def sized(loaded, tables):
    return gyrator.size(loaded, tables)


def test_target_inductance_at_every_corner(sized, loaded):
    for corner, values in sized["corners"].items():
        assert values["prediction"]["l"] == pytest.approx(loaded["gyrator"]["l_target"], rel=1e-3), corner


def test_output_device_ratio_at_every_corner(sized, loaded):
    least = min(values["prediction"]["op"]["devices"]["MC"]["id"] for values in sized["corners"].values())
    assert least >= loaded["gyrator"]["out_ratio"] * loaded["gyrator"]["i_peak"]


def test_positive_resistance_and_no_latch(sized):
    for corner, values in sized["corners"].items():
        assert values["prediction"]["rez_min"] > 0, corner
        assert values["prediction"]["op"]["latch_ratio"] >= 1.2, corner


def test_committed_views_equal_a_fresh_render(sized, loaded):
    texts = sizing.render(loaded, sized)
    assert texts["netlist"] == (ROOT / "cells" / "gyrator.spice").read_text()
    assert texts["bench"] == (ROOT / "benches" / "gyrator.sp").read_text()


def _simulate(tmp_path, netlist, bench, corner="tt", vdd=1.8, temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not LIBRARY.is_file():
        pytest.fail(f"model library {LIBRARY} not found")
    lines = bench.splitlines()
    deck = [lines[0], f".lib {LIBRARY} {corner}", f".temp {temp}",
            f".param vdd={vdd} f0=1.9e9 f_low=1.85e9 f_high=1.95e9", netlist] + lines[1:]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_prediction_against_ngspice_on_the_schematic(sized, loaded, tmp_path):
    # second simulation: the same netlist and bias in ngspice, against the tool's nodal model
    texts = sizing.render(loaded, sized)
    figures = _simulate(tmp_path, texts["netlist"], texts["bench"])
    # the schematic has no wiring, so it is held to the prediction without the layout's wiring
    prediction = sized["corners"]["tt"]["bare"]
    assert figures["l_nh"] == pytest.approx(prediction["l"] * 1e9, rel=0.05)
    # Re Z is small beside omega L, so the whole impedance at f0 is compared
    f0 = loaded["f0"]
    z_model = gyrator.port_impedance(dict(sized["devices"], **gyrator.masters(sized["devices"])),
                                     prediction["op"], [f0])[0]
    z_sim = complex(figures["zre_f0"], figures["zim_f0"])
    assert abs(z_sim - z_model) / abs(z_model) < 0.05
    assert figures["v_p"] == pytest.approx(prediction["op"]["v_p"], abs=0.02)
    assert figures["v_x"] == pytest.approx(prediction["op"]["v_x"], abs=0.02)
    assert figures["v_s"] == pytest.approx(prediction["op"]["v_s"], abs=0.02)


def test_unreachable_inductance_is_refused(loaded, tables):
    # 2.5 nH would need about ten times the transconductance product
    low = dict(loaded, gyrator=dict(loaded["gyrator"], l_target=2.5e-9))
    with pytest.raises(SizingError, match="2.5 nH"):
        gyrator.size(low, tables)


@pytest.mark.parametrize("design_path, words", [
    ("absent.toml", "does not exist"),
    (str(ROOT / "tests/cases/design_garbled.toml"), "not valid TOML"),
])
def test_bad_design_leaves_nothing(tmp_path, capsys, design_path, words):
    code = cli.main(["size", str(tmp_path / design_path), "--cells", str(tmp_path / "cells"),
                     "--benches", str(tmp_path / "benches"), "--build", str(tmp_path / "build")])
    assert code == 2
    assert words in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == []

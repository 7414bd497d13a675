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
def roles(loaded, tables):
    return sizing.size_roles(loaded, tables)


@pytest.fixture(scope="module")
def sized(roles):
    return roles[2]["tee"]["result"]


@pytest.fixture(scope="module")
def tee_design(roles):
    return roles[2]["tee"]["design"]


def test_target_inductance_at_every_corner(roles):
    for name, entry in roles[2].items():
        for corner, values in entry["result"]["corners"].items():
            assert values["prediction"]["l"] == pytest.approx(entry["target"]["l_target"], rel=1e-3), (name, corner)


def test_output_device_ratio_at_every_corner(roles, loaded):
    for name, entry in roles[2].items():
        least = min(values["prediction"]["op"]["devices"]["MC"]["id"]
                    for values in entry["result"]["corners"].values())
        assert least >= loaded["gyrator"]["out_ratio"] * entry["target"]["i_peak"], name


def test_positive_resistance_and_no_latch(roles):
    for name, entry in roles[2].items():
        for corner, values in entry["result"]["corners"].items():
            assert values["prediction"]["rez_min"] > 0, (name, corner)
            assert values["bare"]["rez_min"] > 0, (name, corner)
            assert values["prediction"]["op"]["latch_ratio"] >= 1.2, (name, corner)


def test_roles_take_the_louder_port(loaded, roles):
    synthesis, levels, sized_roles = roles
    targets = sizing.role_targets(loaded, synthesis, levels)
    assert targets["ngd"]["port"] == "ngd_in"
    assert targets["ngd"]["v_peak"] == pytest.approx(levels.ports["ngd_in"].v_pk)
    # the same ports listed the other way round
    swapped = dict(loaded, gyrator=dict(loaded["gyrator"], roles=dict(
        loaded["gyrator"]["roles"], ngd=dict(loaded["gyrator"]["roles"]["ngd"], ports=("ngd_out", "ngd_in")))))
    assert sizing.role_targets(swapped, synthesis, levels)["ngd"] == targets["ngd"]


def test_role_with_two_inductances_is_refused(loaded, roles):
    synthesis, levels, _ = roles
    mixed = dict(loaded, gyrator=dict(loaded["gyrator"], roles={
        "tee": dict(loaded["gyrator"]["roles"]["tee"], ports=("tee", "ngd_in"))}))
    with pytest.raises(sizing.RoleError, match="need different inductances"):
        sizing.role_targets(mixed, synthesis, levels)


def test_committed_views_equal_a_fresh_render(loaded, roles):
    synthesis = roles[0]
    for name, entry in roles[2].items():
        cell = entry["target"]["cell"]
        bench = {"port": entry["target"]["port"], "network": sizing.network(synthesis, entry["target"]["port"]),
                 "r0": loaded["r0"], "drive": loaded["shifter"]["drive"]}
        texts = sizing.render(entry["design"], entry["result"], cell, bench)
        assert texts["netlist"] == (ROOT / "cells" / f"{cell}.spice").read_text()
        assert texts["bench"] == (ROOT / "benches" / f"{cell}.sp").read_text()


def _simulate(tmp_path, netlist, bench, corner="tt", vdd=1.8, temp=27):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not LIBRARY.is_file():
        pytest.fail(f"model library {LIBRARY} not found")
    lines = bench.splitlines()
    deck = [lines[0], f".lib {LIBRARY} {corner}", f".temp {temp}",
            f".param vdd={vdd} f0=1.9e9 f_low=1.85e9 f_high=1.95e9 vin_pk=0.2", netlist] + lines[1:]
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


def test_prediction_against_ngspice_on_the_schematic(sized, tee_design, roles, loaded, tmp_path):
    # second simulation: the same netlist and bias in ngspice, against the tool's nodal model
    bench = {"port": "tee", "network": sizing.network(roles[0], "tee"), "r0": loaded["r0"], "drive": 1.0}
    texts = sizing.render(tee_design, sized, "gyrator_tee", bench)
    # the operating point and the AC run only
    deck = texts["bench"][:texts["bench"].index("* describing-function")] + ".endc\n.end\n"
    figures = _simulate(tmp_path, texts["netlist"], deck)
    # the schematic has no wiring, so it is held to the prediction without the layout's wiring
    prediction = sized["corners"]["tt"]["bare"]
    assert figures["l_nh"] == pytest.approx(prediction["l"] * 1e9, rel=0.05)
    # Re Z is small beside omega L, so the whole impedance at f0 is compared
    f0 = tee_design["f0"]
    z_model = gyrator.port_impedance(dict(sized["devices"], **gyrator.masters(sized["devices"])),
                                     prediction["op"], [f0])[0]
    z_sim = complex(figures["zre_f0"], figures["zim_f0"])
    assert abs(z_sim - z_model) / abs(z_model) < 0.05
    assert figures["v_p"] == pytest.approx(prediction["op"]["v_p"], abs=0.02)
    assert figures["v_x"] == pytest.approx(prediction["op"]["v_x"], abs=0.02)
    assert figures["v_s"] == pytest.approx(prediction["op"]["v_s"], abs=0.02)


def test_unreachable_inductance_is_refused(tee_design, tables):
    # 2.5 nH would need about ten times the transconductance product
    low = dict(tee_design, gyrator=dict(tee_design["gyrator"], l_target=2.5e-9))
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


def test_bench_describing_function_reads_a_known_inductor(tmp_path):
    # hand calculation: the bench's own fundamental-component lines on an ideal series R and L
    bench = (ROOT / "benches" / "gyrator_tee.sp").read_text()
    start = bench.index("let wt = ")
    end = bench.index("set l_small")
    lines = ["known inductor through the bench's describing-function lines",
             ".param drive_scale=1", "vin in 0 dc 0 sin(0 0.05 1.9e9)", "rin in ps 400", "vsense ps pl 0",
             "rl pl pm 30", "ll pm 0 22n", ".control", "set num_threads=1", "tran 1p 30n 20n 1p",
             bench[start:end].strip(), "print l_small", ".endc", ".end"]
    (tmp_path / "known.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    match = re.search(r"^l_small\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:]
    assert float(match.group(1)) == pytest.approx(22e-9, rel=2e-3)


def test_bench_inductors_carry_every_loss_of_the_model():
    import dataclasses
    from andros import engine
    target = engine.Target(phi0_deg=90.0, f0=1.9e9, f_low=1.85e9, f_high=1.95e9, r0=400.0,
                           inductor=engine.InductorModel(q_series=7.2, q_parallel=20.0, c_port=50e-15))
    synthesis = engine.synthesize(target)
    lines = sizing.network(synthesis, "tee")
    omega0 = 2 * 3.141592653589793 * 1.9e9
    ln = float(synthesis.values["ngd_l"])
    assert f"RN1s b1 b1_N1 {omega0 * ln / 7.2:.6e}" in lines
    assert f"RN1p b1 0 {omega0 * ln * 20.0:.6e}" in lines
    assert "CN1p b1 0 5.000000e-14" in lines
    assert not any(line.startswith("LT ") for line in lines)
    assert any(line.startswith("CS1 n1 ps ") for line in lines)
    delayed = dataclasses.replace(synthesis, target=dataclasses.replace(
        target, inductor=engine.InductorModel(q_series=7.2, tau=1e-12)))
    with pytest.raises(sizing.RoleError, match="loop delay"):
        sizing.network(delayed, "tee")

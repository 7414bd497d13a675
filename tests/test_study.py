import dataclasses
import math

import numpy as np
import pytest

from andros import amplitudes, engine, passives, study
from andros.study import StudyError

F0 = 1.9e9
IDEAL_TEE = engine.Target(phi0_deg=90.0, f0=F0, f_low=1.85e9, f_high=1.95e9, r0=400.0)


def test_trim_covers_every_corner_one_code_inside_the_ends():
    needed = {"tt": 1.0, "ss": 1.3, "ff": 0.8}
    scales, ratio = study.trim_steps(needed)
    assert len(scales) == 16
    assert ratio == pytest.approx((1.3 / 0.8) ** (1 / 13))
    assert study.nearest_code(scales, 0.8) == 1
    assert study.nearest_code(scales, 1.3) == 14
    assert scales[0] < 0.8 and scales[-1] > 1.3


@pytest.mark.parametrize("needed, words", [
    ({"tt": 1.0, "ss": 1.0, "ff": 1.0}, "no span"),
    ({"tt": 1.0, "ss": -1.0, "ff": 0.8}, "not all positive"),
    ({"tt": 1.0, "ss": math.nan, "ff": 0.8}, "not all positive"),
    ({}, "not all positive"),
])
def test_trim_refuses_bad_needs(needed, words):
    with pytest.raises(StudyError, match=words):
        study.trim_steps(needed)


def test_nearest_code_in_both_orders_and_on_a_tie():
    assert study.nearest_code([1.0, 2.0, 4.0], 1.9) == 1
    assert study.nearest_code([4.0, 2.0, 1.0], 1.9) == 1
    # 2 * sqrt(2) is as far from 2 as from 4 in ratio, and the lower code wins
    assert study.nearest_code([1.0, 2.0, 4.0], 2 * math.sqrt(2)) == 1


def test_least_margin_in_both_orders():
    assert study.least_margin({"tt": 0.2, "ss": 0.05, "ff": 0.1}) == "ss"
    assert study.least_margin({"ff": 0.1, "ss": 0.05, "tt": 0.2}) == "ss"
    with pytest.raises(StudyError, match="not a number"):
        study.least_margin({"tt": 0.2, "ss": math.nan})
    with pytest.raises(StudyError, match="no corner"):
        study.least_margin({})


@pytest.mark.parametrize("values, expected", [
    ([1, 2, 3], True), ([3, 2, 1], True), ([1, 2, 2], False), ([1, 3, 2], False),
])
def test_monotonic(values, expected):
    assert study.monotonic(values) is expected


def test_reference_arm_is_matched_with_the_asked_loss():
    # hand calculation of the tee attenuator between R0 ports
    r0, loss = 400.0, 0.4
    series, shunt = study.reference_arm(r0, loss)
    behind = shunt * (series + r0) / (shunt + series + r0)
    assert series + behind == pytest.approx(r0)
    v_middle = behind / (series + behind)
    assert v_middle * r0 / (series + r0) == pytest.approx(loss)
    for bad in (0.0, 1.0, 1.2):
        with pytest.raises(StudyError, match="0 < |S21| < 1"):
            study.reference_arm(r0, bad)


def test_interpolation_in_scale_refuses_extrapolation():
    scales = np.array([0.5, 1.0, 2.0])
    values = np.array([10.0, 20.0, 40.0])
    assert study.interpolate_scale(scales, values, 1.0, "x") == pytest.approx(20.0)
    assert study.interpolate_scale(scales, values, math.sqrt(2), "x") == pytest.approx(30.0)
    with pytest.raises(StudyError, match="outside the characterised"):
        study.interpolate_scale(scales, values, 2.1, "x")


def _rows(inductance_at, c_port=0.0, scales=(0.5, 1.0, 2.0), corners=("tt",)):
    rows = []
    for corner in corners:
        for scale in scales:
            for f in np.linspace(1.7e9, 2.1e9, 5):
                omega = 2 * math.pi * f
                core = inductance_at(scale)
                x = omega * core / (1 - omega ** 2 * core * c_port)
                rows.append({"corner": corner, "scale": scale, "kind": "ac", "f_hz": f, "drive": 0.0, "v1_mv": 0.0,
                             "z_re_ohm": 30.0, "z_im_ohm": x, "l_nh": 0.0, "h2_pct": 0.0, "h3_pct": 0.0,
                             "idd_ma": scale})
    return rows


def test_needed_scale_falls_through_the_target():
    rows = _rows(lambda scale: 40e-9 / scale ** 2)
    assert study.needed_scale(rows, "tt", 40e-9, F0, "cell") == pytest.approx(1.0, rel=1e-9)
    # between the grid points the crossing is interpolated in log scale
    assert 1.0 < study.needed_scale(rows, "tt", 25e-9, F0, "cell") < 2.0
    with pytest.raises(StudyError, match="never falls through 5 nH"):
        study.needed_scale(rows, "tt", 5e-9, F0, "cell")


def test_port_capacitance_and_core_inductance_from_dispersion():
    # hand calculation: 1/L_eff = 1/L0 - omega^2 C is linear in omega^2
    rows = _rows(lambda scale: 30e-9, c_port=60e-15)
    c_port, core = study.port_capacitance(rows, "tt", 1.0, "cell")
    assert c_port == pytest.approx(60e-15, rel=1e-6)
    assert core == pytest.approx(30e-9, rel=1e-6)
    resonance = amplitudes.self_resonance(core, c_port)
    assert resonance == pytest.approx(1 / (2 * math.pi * math.sqrt(30e-9 * 60e-15)))


def test_port_past_its_resonance_is_refused():
    rows = _rows(lambda scale: 300e-9, c_port=60e-15)
    with pytest.raises(StudyError, match="past its self-resonance"):
        study.port_capacitance(rows, "tt", 1.0, "cell")


@pytest.fixture(scope="module")
def ideal():
    return engine.synthesize(IDEAL_TEE)


def _ideal_ports(scale_ngd=1.0, scale_tee=1.0):
    def port(k):
        return lambda name, inductance, f: 2j * math.pi * f * inductance * k
    return {"ngd_in": port(scale_ngd), "ngd_out": port(scale_ngd), "tee": port(scale_tee)}


def test_arm_response_agrees_with_the_engine(ideal):
    # second route: the nodal solve against the engine's ABCD cascade
    for f in (1.85e9, F0, 1.95e9):
        s21, _ = study.arm_response(ideal, _ideal_ports(), f)
        assert s21 == pytest.approx(ideal.evaluate("shifter", [f])["s21"][0], rel=1e-9)


def test_decision_is_ninety_degrees_at_resonance_and_odd_in_the_error(ideal):
    _, at = study.arm_response(ideal, _ideal_ports(), F0)
    assert math.degrees(np.angle(at)) == pytest.approx(90.0, abs=1e-9)
    # inductors too small: the inductor voltage leads the input by more than 90 degrees
    _, small = study.arm_response(ideal, _ideal_ports(0.95, 0.95), F0)
    _, large = study.arm_response(ideal, _ideal_ports(1.05, 1.05), F0)
    assert math.degrees(np.angle(small)) > 90.0 > math.degrees(np.angle(large))


def test_describing_ratio_needs_its_drive():
    rows = [{"corner": "tt", "scale": 1.0, "kind": "df", "f_hz": F0, "drive": 0.1, "v1_mv": 1.0, "z_re_ohm": 30.0,
             "z_im_ohm": 250.0, "l_nh": 0.0, "h2_pct": 0.0, "h3_pct": 0.0, "idd_ma": 1.0}]
    with pytest.raises(StudyError, match="bracket drive 1.0"):
        study.describing_ratio(rows, "tt", 1.0, F0, 1.0, "cell")
    rows.append(dict(rows[0], drive=1.0, z_im_ohm=260.0))
    assert study.describing_ratio(rows, "tt", 1.0, F0, 1.0, "cell") == pytest.approx(complex(30, 260) / complex(30, 250))
    # a port at a smaller amplitude takes the ratio between the measured drives
    assert study.describing_ratio(rows, "tt", 1.0, F0, 0.55, "cell") == pytest.approx(complex(30, 255) / complex(30, 250))
    with pytest.raises(StudyError, match="bracket drive 1.5"):
        study.describing_ratio(rows, "tt", 1.0, F0, 1.5, "cell")


def _df_rows(changes):
    """Transient rows at three scales, with the inductance at the predicted drive changed by changes[corner] %."""
    rows = []
    for corner, change in changes.items():
        for scale in (0.9, 1.0, 1.1):
            for drive, factor in ((0.1, 1.0), (1.0, 1 + change / 100)):
                rows.append({"corner": corner, "scale": scale, "kind": "df", "f_hz": F0, "drive": drive,
                             "v1_mv": 13.0 * drive, "z_re_ohm": 30.0, "z_im_ohm": 250.0 * factor,
                             "l_nh": 20.94 * factor, "h2_pct": 1.0, "h3_pct": 0.01, "idd_ma": 1.0})
    return rows


def test_linearity_just_inside_and_just_past_the_bound():
    found = study.linearity(_df_rows({"tt": 0.5, "ss": 0.99, "ff": -0.2}), "cell")
    assert max(abs(row["change_pct"]) for row in found) == pytest.approx(0.99)
    with pytest.raises(StudyError, match="ss at 1.9 GHz: the inductance changes by \\+1.010 %"):
        study.linearity(_df_rows({"tt": 0.5, "ss": 1.01, "ff": -0.2}), "cell")
    # the worst corner is found whichever order the corners come in, and a fall counts as well as a rise
    with pytest.raises(StudyError, match="ff at 1.9 GHz: the inductance changes by -1.020 %"):
        study.linearity(_df_rows({"ff": -1.02, "tt": 0.5, "ss": 0.9}), "cell")


def test_linearity_needs_the_predicted_drive():
    rows = [row for row in _df_rows({"tt": 0.5, "ss": 0.5, "ff": 0.5}) if row["drive"] != 1.0]
    with pytest.raises(StudyError, match="no transient at the predicted drive"):
        study.linearity(rows, "cell")


def test_limit_drive_between_measured_drives():
    assert study.limit_drive([0.5, 1.0, 1.5], [0.2, 0.6, 1.4]) == pytest.approx(1.25)
    # never reached, the largest drive measured stands as a lower bound; reached at once, the smallest
    assert study.limit_drive([0.5, 1.0, 1.5], [0.2, 0.4, 0.8]) == 1.5
    assert study.limit_drive([0.5, 1.0, 1.5], [1.2, 1.4, 1.8]) == 0.5


def test_command_refuses_missing_tables_and_writes_nothing(tmp_path, capsys):
    from pathlib import Path
    from andros import cli
    design = Path(__file__).resolve().parents[1] / "design" / "quadgen.toml"
    out = tmp_path / "tables.rst"
    code = cli.main(["study", str(design), "--tables", str(tmp_path / "none"), "--out", str(out),
                     "--runs", str(tmp_path / "runs")])
    assert code == 2
    assert "impedance table" in capsys.readouterr().err
    assert not out.exists()
    assert cli.main(["study", str(design), "--jobs", "0"]) == 2
    assert "--jobs must be 1 or more" in capsys.readouterr().err


def test_ac_grid_must_be_complete():
    rows = _rows(lambda scale: 40e-9 / scale ** 2)
    with pytest.raises(StudyError, match="not complete in scale and frequency"):
        study.needed_scale(rows[1:], "tt", 40e-9, F0, "cell")
    single = [row for row in rows if row["scale"] == 1.0]
    with pytest.raises(StudyError, match="holds 1 scale, at least 2 are needed"):
        study.needed_scale(single, "tt", 40e-9, F0, "cell")


def test_describing_ratio_refuses_a_scale_outside_its_transients():
    rows = []
    for scale in (0.9, 1.1):
        for drive, imag in ((0.1, 250.0), (1.0, 260.0)):
            rows.append({"corner": "tt", "scale": scale, "kind": "df", "f_hz": F0, "drive": drive, "v1_mv": 1.0,
                         "z_re_ohm": 30.0, "z_im_ohm": imag, "l_nh": 0.0, "h2_pct": 0.0, "h3_pct": 0.0,
                         "idd_ma": 1.0})
    assert study.describing_ratio(rows, "tt", 1.0, F0, 1.0, "cell") == pytest.approx(complex(30, 260) / complex(30, 250))
    with pytest.raises(StudyError, match="outside the characterised"):
        study.describing_ratio(rows, "tt", 1.2, F0, 1.0, "cell")


def test_scaling_every_impedance_together_leaves_the_response(ideal):
    # resistors and R0 up by k, capacitors down by k and inductors up by k: the same network at k times the level
    k = 1.2
    values = {"ngd_r": float(ideal.values["ngd_r"]) * k, "ngd_c": float(ideal.values["ngd_c"]) / k,
              "pgd_c": float(ideal.values["pgd_c"]) / k, "r0": ideal.target.r0 * k}
    for f in (1.85e9, F0, 1.95e9):
        s21, decision = study.arm_response(ideal, _ideal_ports(k, k), f, values=values)
        base, at = study.arm_response(ideal, _ideal_ports(), f)
        assert s21 == pytest.approx(base, rel=1e-9) and decision == pytest.approx(at, rel=1e-9)
    # R0 alone moves it
    s21, _ = study.arm_response(ideal, _ideal_ports(), F0, values={"r0": ideal.target.r0 * k})
    assert abs(s21 - study.arm_response(ideal, _ideal_ports(), F0)[0]) > 1e-3


def test_passives_at_the_locked_corners():
    mapped = passives.map_elements({"RN": 296.2, "CN": 177.6e-15, "CS": 321.1e-15, "R0": 400.0})
    tt, ss, ff = (study.passives_at(mapped, corner) for corner in ("tt", "ss", "ff"))
    # the locked ss corner is the high resistors and capacitors at 100 C, ff the low ones at -40 C
    assert ss["r0"] == pytest.approx(470.5, abs=0.5) and ff["r0"] == pytest.approx(334.5, abs=0.5)
    assert ss["ngd_c"] / tt["ngd_c"] == pytest.approx(1.138, abs=0.002)
    assert ff["pgd_c"] < tt["pgd_c"] < ss["pgd_c"]
    with pytest.raises(StudyError, match="no mapped passive value for 'CS'"):
        study.passives_at({key: value for key, value in mapped.items() if key != "CS"}, "tt")


@pytest.mark.parametrize("currents, worst", [({"tt": 2.2, "ss": 3.2, "ff": 1.7}, "ss"),
                                             ({"tt": 2.2, "ss": 1.7, "ff": 3.2}, "ff")])
def test_budget_takes_the_gyrators_excess_from_the_buffers(currents, worst):
    rows = {row["line"]: row for row in study.budget(currents)}
    assert rows["three gyrators"]["corner"] == worst and rows["three gyrators"]["ma"] == 3.2
    assert rows[study.BUFFER_LINE]["ma"] == pytest.approx(0.8)
    assert rows["margin"]["ma"] == 0.5
    assert rows["total"]["ma"] == pytest.approx(5.0)


def test_budget_just_within_and_just_past_the_gyrators_line():
    rows = {row["line"]: row for row in study.budget({"tt": 2.0, "ss": 3.0, "ff": 1.5})}
    assert rows[study.BUFFER_LINE]["ma"] == 1.0
    rows = {row["line"]: row for row in study.budget({"tt": 2.0, "ss": 3.01, "ff": 1.5})}
    assert rows[study.BUFFER_LINE]["ma"] == pytest.approx(0.99)
    with pytest.raises(StudyError, match="cannot give up"):
        study.budget({"tt": 2.0, "ss": 4.0, "ff": 1.5})
    with pytest.raises(StudyError, match="no corner"):
        study.budget({})


def test_measured_lines_stand_at_their_own_worst_corner():
    measured = {study.BUFFER_LINE: {"tt": 0.80, "ss": 0.70, "ff": 1.05}, "detector": {"tt": 0.17, "ss": 0.19, "ff": 0.15}}
    rows = {row["line"]: row for row in study.budget({"tt": 2.0, "ss": 3.19, "ff": 1.5}, measured)}
    assert rows[study.BUFFER_LINE]["ma"] == pytest.approx(1.05) and rows[study.BUFFER_LINE]["corner"] == "ff"
    assert rows["detector"]["ma"] == pytest.approx(0.19) and rows["detector"]["corner"] == "ss"
    assert rows["total"]["ma"] == pytest.approx(3.19 + 1.05 + 0.19 + 0.3 + 0.5)
    # the same worst picked when the corners come in the other order
    reordered = {line: dict(reversed(list(corners.items()))) for line, corners in measured.items()}
    rows = {row["line"]: row for row in study.budget({"ff": 1.5, "ss": 3.19, "tt": 2.0}, reordered)}
    assert rows[study.BUFFER_LINE]["corner"] == "ff" and rows["detector"]["corner"] == "ss"


@pytest.mark.parametrize("measured, words", [
    ({"buffers": {"tt": 0.8, "ss": 0.7, "ff": 1.0}}, "no current line"),
    ({"detector": {"tt": math.nan, "ss": 0.2, "ff": 0.2}}, "not a number"),
    ({"detector": {}}, "not a number"),
])
def test_measured_lines_refused(measured, words):
    with pytest.raises(StudyError, match=words):
        study.budget({"tt": 2.0, "ss": 3.0, "ff": 1.5}, measured)


def _sized(id_tail, id_out):
    corners = {corner: {"prediction": {"op": {"devices": {"MT": {"id": id_tail}, "MPP": {"id": id_out}}}}}
               for corner in ("tt", "ss", "ff")}
    return {name: {"target": {"l_target": inductance}, "result": {"corners": corners}}
            for name, inductance in (("ngd", 20e-9), ("tee", 30e-9))}


def test_level_prediction_counts_every_instance():
    prediction = study.level_prediction(_sized(0.4e-3, 0.1e-3))
    # two NGD cells and one tee cell at 0.5 mA each
    assert prediction["current_ma"] == pytest.approx({"tt": 1.5, "ss": 1.5, "ff": 1.5})
    assert prediction["l_target"] == {"ngd": 20e-9, "tee": 30e-9}


def test_screen_keeps_the_order_of_its_levels_and_their_refusals():
    predictions = {300.0: study.level_prediction(_sized(0.4e-3, 0.1e-3)), 600.0: {"problem": "Re Z below zero"}}
    rows = study.screen({"f0": F0, "f_high": 1.95e9}, {"ngd": 60e-15, "tee": 60e-15}, predictions)
    assert [row["r0"] for row in rows] == [300.0, 600.0]
    assert rows[1] == {"r0": 600.0, "problem": "Re Z below zero"}
    # the tee's 30 nH is the lower resonance: its core inductance against the 60 fF across the port
    core = 30e-9 / (1 + (2 * math.pi * F0) ** 2 * 30e-9 * 60e-15)
    assert rows[0]["f_sr_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(core * 60e-15)) / 1e9)
    assert rows[0]["resonance_ok"]


def test_size_level_returns_the_refusal(monkeypatch):
    from andros import AndrosError

    def refuse(design, tables):
        raise AndrosError(f"R0 {design['r0']:g} cannot be sized")

    monkeypatch.setattr(study.sizing, "size_roles", refuse)
    assert study.size_level({"r0": 400.0}, {}, 600.0) == {"problem": "R0 600 cannot be sized"}


import math

import numpy as np
import pytest

from andros import engine, sources
from andros.engine import EngineError, InductorModel, Target

F0 = 1.9e9
W0 = 2 * math.pi * F0


def paper(phi0=-90.0, r0=50.0, **fields):
    values = {"phi0_deg": phi0, "f0": F0, "f_low": 1.85e9, "f_high": 1.95e9, "r0": r0}
    values.update(fields)
    return Target(**values)


@pytest.fixture(scope="module")
def pi():
    return engine.synthesize(paper())


@pytest.fixture(scope="module")
def tee():
    return engine.synthesize(paper(90.0))


def test_first_numerical_pass_of_the_plan(pi, tee):
    # the plan's estimates: -15.7 dB, -3.9 dB, 0.07 degrees (pi); -10.7 dB, -5.6 dB, 10.3 dB, 0.19 degrees (tee)
    assert 20 * math.log10(pi.reflection) == pytest.approx(-15.7, abs=0.05)
    assert pi.figures["s21_f0_db"] == pytest.approx(-3.9, abs=0.05)
    assert pi.figures["phase_flatness_deg"] == pytest.approx(0.07, abs=0.005)
    assert 20 * math.log10(tee.reflection) == pytest.approx(-10.7, abs=0.05)
    assert tee.figures["s21_f0_db"] == pytest.approx(-5.6, abs=0.05)
    assert tee.figures["rl_band_db"] == pytest.approx(10.3, abs=0.05)
    assert tee.figures["phase_flatness_deg"] == pytest.approx(0.19, abs=0.005)


def test_ideal_root_is_exact(pi, tee):
    assert pi.figures["phase_f0_deg"] == pytest.approx(-90.0, abs=1e-9)
    assert tee.figures["phase_f0_deg"] == pytest.approx(90.0, abs=1e-9)
    for synthesis in (pi, tee):
        assert synthesis.scale == 1.0
        assert abs(synthesis.figures["gd_f0_s"]) < 1e-20


def test_ngd_cell_delay_against_equation_63(pi):
    # hand calculation: tau_n = -2 R0 L / (R (R0 + 2 R)), the NGD phase shifter paper, section V
    r, l, r0 = pi.values["ngd_r"], pi.values["ngd_l"], 50.0
    expected = -2 * r0 * l / (r * (r0 + 2 * r))
    assert expected == pytest.approx(-59.23e-12, abs=0.01e-12)
    assert pi.evaluate("ngd", [F0])["gd"][0] == pytest.approx(expected, rel=1e-9)
    assert abs(pi.evaluate("ngd", [F0])["s21"][0]) == pytest.approx(2 * r / (r0 + 2 * r), rel=1e-12)


def test_pgd_cell_delay_against_equation_55(pi):
    # tau_p = 2 sqrt(1 - A^2) / omega0 for the pi cell alone at its closed-form values
    expected = 2 * math.sqrt(1 - pi.reflection**2) / W0
    assert pi.evaluate("pgd_pi", [F0])["gd"][0] == pytest.approx(expected, rel=1e-9)
    assert abs(pi.evaluate("pgd_pi", [F0])["s11"][0]) == pytest.approx(pi.reflection, rel=1e-9)


def ngd_band_by_hand(synthesis, r0=50.0):
    # the branch's delay changes sign where its reactance is +/- sqrt(R (R0 + 2 R) / 2)
    r, l, c = (synthesis.values[role] for role in ("ngd_r", "ngd_l", "ngd_c"))
    x = math.sqrt(r * (r0 + 2 * r) / 2)
    edges = []
    for sign in (-1, 1):
        omega = (sign * x + math.sqrt(x * x + 4 * l / c)) / (2 * l)
        edges.append(omega / (2 * math.pi))
    return edges


def test_ngd_band_edges_against_hand_calculation(pi):
    low, high = ngd_band_by_hand(pi)
    assert low == pytest.approx(1.4761e9, rel=1e-4)
    assert high == pytest.approx(2.4457e9, rel=1e-4)
    for edge in (low, high):
        below, above = pi.evaluate("ngd", [edge * (1 - 1e-4), edge * (1 + 1e-4)])["gd"]
        assert below * above < 0


def test_band_just_inside_the_ngd_band_holds(pi):
    low, _ = ngd_band_by_hand(pi)
    synthesis = engine.synthesize(paper(f_low=low * 1.001))
    assert synthesis.figures["cells"]["ngd"]["gd_band_max_s"] < 0


def test_band_just_past_the_ngd_band_fails(pi):
    low, _ = ngd_band_by_hand(pi)
    with pytest.raises(EngineError, match="wider than the network can hold: the NGD cell's group delay"):
        engine.synthesize(paper(f_low=low * 0.999))


def test_flatness_limit_just_past(pi):
    flatness = pi.figures["phase_flatness_deg"]
    engine.synthesize(paper(flatness_max_deg=flatness * 1.001))
    with pytest.raises(EngineError, match="the phase moves by 0.067 degrees over it, against"):
        engine.synthesize(paper(flatness_max_deg=flatness * 0.999))


@pytest.mark.parametrize("q, gd_only_deg", [(10.0, 91.164), (5.0, 91.100)])
def test_lossy_gyrators_need_the_joint_solve(q, gd_only_deg):
    # with series loss alone the root of GD(f0) = 0 misses the phase, and the joint solve meets both
    target = paper(90.0, r0=400.0, inductor=InductorModel(q_series=q))
    roots = engine.gd_roots(target)
    assert len(roots) == 1
    phase = math.degrees(np.angle(engine.model("tee").at_f0(roots[0], 1.0, target)[0]))
    assert phase == pytest.approx(gd_only_deg, abs=0.001)
    synthesis = engine.synthesize(target)
    assert synthesis.figures["phase_f0_deg"] == pytest.approx(90.0, abs=1e-6)
    assert abs(synthesis.figures["gd_f0_s"]) < 1e-18
    assert synthesis.scale == pytest.approx(1.022, abs=0.0005)


@pytest.mark.parametrize("model, words", [
    (InductorModel(q_series=0.7), "no solution with this gyrator model: the group delay at f0 has no zero"),
    (InductorModel(c_port=100e-15), "no solution with this gyrator model: the group delay at f0 has no zero"),
    (InductorModel(tau=10e-12), "no solution with this gyrator model: its Re Z is negative"),
])
def test_lossy_model_without_solution_fails(model, words):
    with pytest.raises(EngineError, match=words):
        engine.synthesize(paper(90.0, r0=400.0, inductor=model))


def delay_for_zero_resistance(q_series, frequency):
    # Re Z = L (omega0 / Q cos(omega tau) - omega sin(omega tau)) is zero at tan(omega tau) = omega0 / (Q omega)
    omega = 2 * math.pi * frequency
    return math.atan(W0 / (q_series * omega)) / omega


def test_loop_delay_just_below_negative_resistance_holds():
    tau = delay_for_zero_resistance(7.2, 1.95e9)
    assert tau == pytest.approx(10.98e-12, rel=1e-3)
    engine.synthesize(paper(90.0, r0=400.0, inductor=InductorModel(q_series=7.2, tau=tau * 0.999)))


def test_loop_delay_just_past_negative_resistance_fails():
    tau = delay_for_zero_resistance(7.2, 1.95e9)
    with pytest.raises(EngineError, match="Re Z is negative from 1.95 to 1.95 GHz"):
        engine.synthesize(paper(90.0, r0=400.0, inductor=InductorModel(q_series=7.2, tau=tau * 1.001)))


def test_phase_without_root_fails():
    with pytest.raises(EngineError, match="phase target \\+10.000 degrees has no root"):
        engine.synthesize(paper(10.0))


def test_zero_phase_selects_no_form():
    with pytest.raises(EngineError, match="phi0 = 0 selects no form"):
        engine.synthesize(paper(0.0))


def test_band_without_f0_fails():
    with pytest.raises(EngineError, match="does not hold f0"):
        engine.synthesize(paper(f_low=1.91e9))


@pytest.mark.parametrize("offset", [-2.0, 1.5])
def test_offset_of_the_i_arm_moves_the_target(offset):
    synthesis = engine.synthesize(paper(90.0, r0=400.0, offset_deg=offset))
    assert synthesis.figures["phase_f0_deg"] == pytest.approx(90.0 + offset, abs=1e-6)
    assert abs(synthesis.figures["gd_f0_s"]) < 1e-18


def test_impedance_level_scales_elements(tee):
    # the ideal network is the same at any R0 once R and L scale with it and C against it
    scaled = engine.synthesize(paper(90.0, r0=400.0))
    assert scaled.reflection == pytest.approx(tee.reflection, rel=1e-9)
    assert scaled.values["ngd_r"] == pytest.approx(8 * tee.values["ngd_r"], rel=1e-9)
    assert scaled.values["pgd_l"] == pytest.approx(8 * tee.values["pgd_l"], rel=1e-9)
    assert scaled.values["pgd_c"] == pytest.approx(tee.values["pgd_c"] / 8, rel=1e-9)


def test_elements_carry_the_topology_names(pi, tee):
    assert set(pi.elements) == {"RN", "CN", "LN", "CP", "LP"}
    assert set(tee.elements) == {"RN", "CN", "LN", "CS", "LT"}
    assert tee.elements["LT"] == tee.values["pgd_l"]


def solution(s21_db, problem=None):
    return (s21_db, "a", "x", "values", "figures", problem)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_sound_root_with_least_loss(order):
    solutions = [solution(-6.0), solution(-4.0), solution(-3.0, "band too wide")][::order]
    assert engine.choose(solutions)[0] == -4.0


@pytest.mark.parametrize("order", [1, -1])
def test_choose_reports_the_least_lossy_failure(order):
    solutions = [solution(-6.0, "phase missed"), solution(-3.0, "band too wide")][::order]
    with pytest.raises(EngineError, match="band too wide"):
        engine.choose(solutions)


def test_choose_without_roots_fails():
    with pytest.raises(EngineError, match="no root"):
        engine.choose([])


def test_unknown_ladder_section_fails():
    with pytest.raises(EngineError, match="neither series nor shunt"):
        engine.abcd([("parallel", engine.omega)])


def test_lossy_solve_against_a_second_simulation(tmp_path):
    # series loss alone is a resistor beside each inductor, which scikit-rf and ngspice simulate as drawn
    q = 10.0
    synthesis = engine.synthesize(paper(90.0, r0=400.0, inductor=InductorModel(q_series=q)))
    values = synthesis.elements
    loss = {name: W0 * values[name] / q for name in ("LN", "LT")}
    text = "\n".join([
        "* tee shifter with series-loss inductors",
        ".subckt ngd_branch a",
        f"RN a n1 {values['RN'] + loss['LN']:.12e}",
        f"CN n1 n2 {values['CN']:.12e}",
        f"LN n2 0 {values['LN']:.12e}",
        ".ends ngd_branch",
        ".subckt shifter in out",
        "XN1 in ngd_branch",
        f"CS1 in m {values['CS']:.12e}",
        f"LT m t {values['LT']:.12e}",
        f"RT t 0 {loss['LT']:.12e}",
        f"CS2 m out {values['CS']:.12e}",
        "XN2 out ngd_branch",
        ".ends shifter",
    ]) + "\n"
    frequencies = np.linspace(1.8e9, 2.0e9, 201)
    ours = synthesis.evaluate("shifter", frequencies)
    network = sources.skrf_network(text, "shifter", frequencies, 400.0)
    spice = sources.ngspice_sweep(text, "shifter", 1.8e9, 2.0e9, 201, 400.0, tmp_path)
    band = slice(50, 151)
    for s21 in (network.s[:, 1, 0], spice["s21"]):
        assert np.max(np.abs(np.degrees(np.angle(ours["s21"][band] / s21[band])))) < 1e-6
        assert np.max(np.abs(np.abs(ours["s21"][band]) / np.abs(s21[band]) - 1)) < 1e-9
    for s11 in (network.s[:, 0, 0], spice["s11"]):
        assert np.max(np.abs(ours["s11"][band] - s11[band])) < 1e-9
    for delay in (sources.skrf_group_delay(network), spice["gd"]):
        assert np.max(np.abs(ours["gd"][band] - delay[band])) < 0.01e-12
    assert spice["frequency"][100] == pytest.approx(F0)
    assert np.degrees(np.angle(spice["s21"][100])) == pytest.approx(90.0, abs=1e-6)
    assert abs(spice["gd"][100]) < 0.01e-12


@pytest.mark.parametrize("fields, words", [
    ({"phi0_deg": 270.0}, "phi0 = \\+270 degrees is outside -180 to \\+180 degrees"),
    ({"phi0_deg": -90.0, "offset_deg": 180.0}, "leaves the pi form's range of -180 to 0 degrees"),
    ({"phi0_deg": 90.0, "offset_deg": -95.0}, "leaves the tee form's range of 0 to \\+180 degrees"),
])
def test_phase_outside_its_form_fails(fields, words):
    values = {"f0": F0, "f_low": 1.85e9, "f_high": 1.95e9, "r0": 50.0}
    values.update(fields)
    with pytest.raises(EngineError, match=words):
        engine.synthesize(Target(**values))


def test_insertion_loss_floor_just_past(tee):
    s21 = tee.figures["s21_f0_db"]
    engine.synthesize(paper(90.0, s21_min_db=s21 - 0.001))
    with pytest.raises(EngineError, match="\\|S21\\| at f0 is -5.631 dB, below the least"):
        engine.synthesize(paper(90.0, s21_min_db=s21 + 0.001))


def test_return_loss_floor_just_past(tee):
    loss = tee.figures["rl_band_db"]
    engine.synthesize(paper(90.0, rl_min_db=loss - 0.001))
    with pytest.raises(EngineError, match="the return loss falls to 10.251 dB in the band, below the least"):
        engine.synthesize(paper(90.0, rl_min_db=loss + 0.001))


def test_nan_figures_are_a_problem(tee):
    figures = dict(tee.figures, phase_f0_deg=math.nan)
    assert "degrees at f0" in engine._problem(tee.target, figures)
    figures = dict(tee.figures, gd_f0_s=math.nan)
    assert "group delay at f0" in engine._problem(tee.target, figures)


def test_overflowing_targets_fail():
    with pytest.raises(EngineError, match="overflow"):
        engine.synthesize(paper(f0=1.9e300, f_low=1.85e300, f_high=1.95e300))


def test_pole_of_the_pgd_cell_inside_a_bracket_is_no_crash():
    # port capacitance turns the pi's series inductor into a tank whose pole falls inside the scale grid
    target = paper(-90.0, r0=400.0, inductor=InductorModel(c_port=500e-15))
    with pytest.raises(EngineError):
        engine.synthesize(target)


def test_lossy_root_that_only_the_loss_floors_refuse():
    model = InductorModel(q_series=1.0)
    synthesis = engine.synthesize(paper(90.0, r0=400.0, inductor=model))
    assert synthesis.scale == pytest.approx(0.18, abs=0.005)
    assert synthesis.figures["s21_f0_db"] == pytest.approx(-21.8, abs=0.05)
    assert synthesis.figures["rl_band_db"] == pytest.approx(1.4, abs=0.05)
    with pytest.raises(EngineError, match="below the least -12 dB"):
        engine.synthesize(paper(90.0, r0=400.0, inductor=model, s21_min_db=-12.0))


@pytest.mark.parametrize("key, value, words", [
    ("phase_f0_deg", 90.0 + 1.01e-6, "degrees at f0 against the target"),
    ("gd_f0_s", 1.01e-9 / W0, "of group delay at f0"),
    ("gd_f0_s", -1.01e-9 / W0, "of group delay at f0"),
    ("s21_f0_db", 0.001, "has gain"),
])
def test_solved_network_just_past_each_limit_is_a_problem(tee, key, value, words):
    assert words in engine._problem(tee.target, dict(tee.figures, **{key: value}))


@pytest.mark.parametrize("key, value", [
    ("phase_f0_deg", 90.0 + 0.99e-6),
    ("gd_f0_s", 0.99e-9 / W0),
    ("gd_f0_s", -0.99e-9 / W0),
    ("s21_f0_db", -0.001),
])
def test_solved_network_just_inside_each_limit_is_sound(tee, key, value):
    assert engine._problem(tee.target, dict(tee.figures, **{key: value})) is None

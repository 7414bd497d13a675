import copy
from pathlib import Path

import numpy as np
import pytest

from andros import cli, engine, threesource
from andros.threesource import CheckError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", params=["pi", "tee"])
def checked(request, tmp_path_factory):
    design = CASES / f"paper_{request.param}.toml"
    folder = tmp_path_factory.mktemp(request.param)
    lines, failures = threesource.check(design, folder)
    synthesis = engine.synthesize(threesource.synth.target(threesource.design_file.load(design)))
    frequencies, marks = threesource.grid(synthesis.target)
    found = threesource.responses(synthesis, threesource.synth.netlist(synthesis, design), frequencies,
                                  folder / "again")
    reference = threesource.closed_form(synthesis.reflection, synthesis.target.omega0, pgd=True)
    return {"lines": lines, "failures": failures, "found": found, "frequencies": frequencies, "marks": marks,
            "target": synthesis.target, "form": request.param, "reference": reference}


def compare(checked, found=None, reference=None):
    return threesource.compare(checked["found"] if found is None else found, checked["frequencies"],
                               checked["marks"], checked["target"], reference)


def test_three_sources_agree(checked):
    assert checked["failures"] == []
    band = slice(checked["marks"]["f_low"], checked["marks"]["f_high"] + 1)
    shifter = checked["found"]["shifter"]
    for source in ("scikit-rf", "ngspice"):
        difference = np.degrees(np.angle(shifter["sympy"]["s21"][band] / shifter[source]["s21"][band]))
        assert np.max(np.abs(difference)) < 0.01
    assert compare(checked, reference=checked["reference"]) == []


def test_paper_figures_are_printed_beside(checked):
    assert any("the paper's figures, printed beside the result and not a pass condition" in line
               for line in checked["lines"])


def test_ngd_cell_alone_is_negative_in_every_source(checked):
    for source, response in checked["found"]["ngd"].items():
        assert response["gd"][checked["marks"]["f0"]] < -50e-12, source


def shifted(checked, network, source, key, change, index):
    found = copy.deepcopy(checked["found"])
    found[network][source][key][index] = change(found[network][source][key][index])
    return compare(checked, found)


def test_phase_difference_just_under_the_limit_passes(checked):
    rotation = np.exp(1j * np.radians(0.099))
    assert shifted(checked, "pgd", "ngspice", "s21", lambda v: v * rotation, checked["marks"]["f_high"]) == []


def test_phase_difference_just_past_the_limit_fails(checked):
    rotation = np.exp(1j * np.radians(0.101))
    failures = shifted(checked, "pgd", "ngspice", "s21", lambda v: v * rotation, checked["marks"]["f_high"])
    assert any("pgd: sympy and ngspice differ by 0.1010 degrees in phase at 1.9500 GHz" in f for f in failures)


def test_magnitude_difference_just_past_the_limit_fails(checked):
    index = checked["marks"]["f_low"] + 5
    assert shifted(checked, "ngd", "scikit-rf", "s21", lambda v: v * 10 ** (0.0099 / 20), index) == []
    failures = shifted(checked, "ngd", "scikit-rf", "s21", lambda v: v * 10 ** (0.0101 / 20), index)
    assert any("differ by 0.0101 dB in |S21|" in failure for failure in failures)


def test_reflection_difference_just_past_the_limit_fails(checked):
    index = checked["marks"]["f_high"]
    assert shifted(checked, "shifter", "ngspice", "s11", lambda v: v + 0.99e-4, index) == []
    failures = shifted(checked, "shifter", "ngspice", "s11", lambda v: v + 1.01e-4, index)
    assert any("shifter: sympy and ngspice differ by 1.01e-04 in S11 at 1.9500 GHz" in f for f in failures)


def test_signed_delay_just_past_the_limit_fails(checked):
    f_low = checked["marks"]["f_low"]
    assert shifted(checked, "pgd", "sympy", "gd", lambda v: v + 0.045e-12, f_low) == []
    failures = shifted(checked, "pgd", "sympy", "gd", lambda v: v + 0.055e-12, f_low)
    assert any("in signed group delay at 1.8500 GHz" in failure for failure in failures)


def test_closed_form_just_past_the_limit_fails(checked):
    # a value error that every source shares shows only against the paper's closed form
    reference = checked["reference"]
    for name in ("ngd", "pgd"):
        s11, s21, delay = reference[name]
        close = dict(reference, **{name: (s11 + 0.9e-6, s21 - 0.9e-6, delay + 0.045e-12)})
        assert compare(checked, reference=close) == []
        far = dict(reference, **{name: (s11 + 1.1e-6, s21 - 1.1e-6, delay + 0.055e-12)})
        failures = compare(checked, reference=far)
        assert sum("from the paper's closed form" in failure for failure in failures) == 9


def test_closed_form_error_shared_by_every_source_fails(tmp_path, monkeypatch):
    # L and C of the NGD branch scaled by 1.1 and 1/1.1 keep its resonance, and every source shares them
    original = engine.closed_form

    def scaled(form):
        values = original(form)
        values["ngd_l"] = values["ngd_l"] * 1.1
        values["ngd_c"] = values["ngd_c"] / 1.1
        return values

    monkeypatch.setattr(engine, "closed_form", scaled)
    engine.model.cache_clear()
    try:
        lines, failures = threesource.check(CASES / "paper_pi.toml", tmp_path)
    finally:
        engine.model.cache_clear()
    assert failures
    assert all("from the paper's closed form" in failure for failure in failures)
    assert any(failure.startswith("ngd: ngspice gives") for failure in failures)


def test_delay_at_f0_just_past_zero_fails(checked):
    f0 = checked["marks"]["f0"]
    # the other sources follow, so only the zero condition can fail
    found = copy.deepcopy(checked["found"])
    for shift, fails in ((0.0099e-12, False), (0.0101e-12, True)):
        for source in threesource.SOURCES:
            found["shifter"][source]["gd"][f0] = shift
        failures = compare(checked, found)
        assert any("of group delay at f0" in failure for failure in failures) == fails


def test_flipped_delay_sign_of_the_engine_fails(checked):
    # the derivative's sign leaves the root and the phases alone; the signed delays must show it
    found = copy.deepcopy(checked["found"])
    for network in found:
        found[network]["sympy"]["gd"] = -found[network]["sympy"]["gd"]
    failures = compare(checked, found)
    assert any(failure.startswith("ngd: sympy and scikit-rf differ") and "signed group delay" in failure
               for failure in failures)
    assert any(failure.startswith("shifter: sympy and ngspice differ") and "signed group delay" in failure
               for failure in failures)
    assert any("ngd: sympy gives the NGD cell alone" in failure for failure in failures)


def test_positive_ngd_delay_fails(checked):
    f0 = checked["marks"]["f0"]
    found = copy.deepcopy(checked["found"])
    for source in threesource.SOURCES:
        found["ngd"][source]["gd"][f0] = 1e-15
    failures = compare(checked, found)
    assert sum("not negative" in failure for failure in failures) == 3


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_greatest_difference(order):
    differences = np.array([0.01, -0.3, 0.2])[::order]
    frequencies = np.array([1.0, 2.0, 3.0])[::order]
    assert threesource.worst(differences, frequencies) == (0.3, 2.0)


@pytest.mark.parametrize("differences", [[], [0.1, np.nan]])
def test_worst_of_nothing_or_nan_fails(differences):
    with pytest.raises(CheckError, match="empty or not finite"):
        threesource.worst(differences, np.arange(len(differences)))


def test_grid_holds_the_band_edges():
    target = engine.Target(phi0_deg=90, f0=1.9e9, f_low=1.85e9, f_high=1.95e9, r0=50.0)
    frequencies, marks = threesource.grid(target)
    assert [frequencies[marks[key]] for key in ("f_low", "f0", "f_high")] == pytest.approx([1.85e9, 1.9e9, 1.95e9])
    assert marks["f_low"] == threesource.MARGIN_STEPS


def test_grid_steps_about_one_in_1900_of_f0():
    target = engine.Target(phi0_deg=90, f0=1.9e9, f_low=1.8e9, f_high=1.95e9, r0=50.0)
    frequencies, marks = threesource.grid(target)
    assert frequencies[1] - frequencies[0] == pytest.approx(1e6)
    assert [frequencies[marks[key]] for key in ("f_low", "f0", "f_high")] == pytest.approx([1.8e9, 1.9e9, 1.95e9])


def test_grid_without_a_common_step_fails():
    target = engine.Target(phi0_deg=90, f0=1.9e9, f_low=1.85e9, f_high=1.9e9 + 50e6 * np.sqrt(2), r0=50.0)
    with pytest.raises(CheckError, match="not whole multiples of one step"):
        threesource.grid(target)


@pytest.mark.parametrize("band", [(1.5e9, 2.3e9), (1.6e9, 2.2e9)])
def test_wide_band_keeps_the_delay_limits(tmp_path, band):
    # the step follows f0, not the band, so the numerical delay error stays small
    path = tmp_path / "wide.toml"
    text = (CASES / "paper_pi.toml").read_text()
    path.write_text(text.replace("f_low = 1.85e9", f"f_low = {band[0]}").replace("f_high = 1.95e9",
                                                                                 f"f_high = {band[1]}"))
    lines, failures = threesource.check(path, tmp_path / "runs")
    assert failures == []


def test_lossy_design_is_refused(tmp_path, capsys):
    path = tmp_path / "lossy.toml"
    path.write_text((CASES / "paper_tee.toml").read_text() + "\n[shifter.inductor]\nq_series = 10\n")
    assert cli.main(["threesource", str(path), "--build", str(tmp_path / "runs")]) == 2
    assert "three-source check FAILED: " in capsys.readouterr().out


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["threesource", str(CASES / "paper_pi.toml"), "--build", str(tmp_path / "runs")]) == 2
    printed = capsys.readouterr().out
    assert "three-source check FAILED: ngspice was not found on PATH" in printed
    assert "three-source check passed" not in printed


def test_missing_design_fails(tmp_path, capsys):
    assert cli.main(["threesource", str(tmp_path / "absent.toml"), "--build", str(tmp_path / "runs")]) == 2
    assert "three-source check FAILED: design file" in capsys.readouterr().out


def test_every_listed_fault_patch_says_it_is_a_test_bug():
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        assert patch.read_text().startswith("deliberate test bug"), patch.name


def test_positive_pgd_delay_is_required(checked):
    f0 = checked["marks"]["f0"]
    found = copy.deepcopy(checked["found"])
    for source in threesource.SOURCES:
        found["pgd"][source]["gd"][f0] = 0.0
    failures = compare(checked, found)
    assert sum("not positive" in failure for failure in failures) == 3


def test_phase_target_at_f0_just_past_fails(checked):
    f0 = checked["marks"]["f0"]
    found = copy.deepcopy(checked["found"])
    for turn, fails in ((0.099, False), (0.101, True)):
        for source in threesource.SOURCES:
            original = checked["found"]["shifter"][source]["s21"][f0]
            found["shifter"][source]["s21"][f0] = original * np.exp(1j * np.radians(turn))
        failures = compare(checked, found)
        assert sum("misses the phase target by +0.1" in failure for failure in failures) == (3 if fails else 0)

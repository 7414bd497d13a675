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
    return {"lines": lines, "failures": failures, "found": found, "frequencies": frequencies, "marks": marks,
            "target": synthesis.target, "form": request.param}


def test_three_sources_agree(checked):
    assert checked["failures"] == []
    band = slice(checked["marks"]["f_low"], checked["marks"]["f_high"] + 1)
    shifter = checked["found"]["shifter"]
    for source in ("scikit-rf", "ngspice"):
        difference = np.degrees(np.angle(shifter["sympy"][0][band] / shifter[source][0][band]))
        assert np.max(np.abs(difference)) < 0.01


def test_paper_figures_are_printed_beside(checked):
    assert any("the paper's figures, printed beside the result and not a pass condition" in line
               for line in checked["lines"])


def test_ngd_cell_alone_is_negative_in_every_source(checked):
    for source, (_, delay) in checked["found"]["ngd"].items():
        assert delay[checked["marks"]["f0"]] < -50e-12, source


def shifted(checked, network, source, s21_factor=1.0, delay_shift=0.0, index=None):
    found = copy.deepcopy(checked["found"])
    s21, delay = found[network][source]
    where = slice(None) if index is None else index
    s21 = s21.copy()
    delay = delay.copy()
    s21[where] = s21[where] * s21_factor
    delay[where] = delay[where] + delay_shift
    found[network][source] = (s21, delay)
    return threesource.compare(found, checked["frequencies"], checked["marks"], checked["target"])


def test_phase_difference_just_under_the_limit_passes(checked):
    rotation = np.exp(1j * np.radians(0.099))
    assert shifted(checked, "pgd", "ngspice", s21_factor=rotation, index=checked["marks"]["f_high"]) == []


def test_phase_difference_just_past_the_limit_fails(checked):
    rotation = np.exp(1j * np.radians(0.101))
    failures = shifted(checked, "pgd", "ngspice", s21_factor=rotation, index=checked["marks"]["f_high"])
    assert any("pgd: sympy and ngspice differ by 0.1010 degrees in phase at 1.9500 GHz" in f for f in failures)


def test_magnitude_difference_just_past_the_limit_fails(checked):
    assert shifted(checked, "ngd", "scikit-rf", s21_factor=10 ** (0.0099 / 20), index=5 + 10) == []
    failures = shifted(checked, "ngd", "scikit-rf", s21_factor=10 ** (0.0101 / 20), index=5 + 10)
    assert any("differ by 0.0101 dB in |S21|" in failure for failure in failures)


def test_signed_delay_just_past_the_limit_fails(checked):
    f_low = checked["marks"]["f_low"]
    assert shifted(checked, "pgd", "sympy", delay_shift=0.045e-12, index=f_low) == []
    failures = shifted(checked, "pgd", "sympy", delay_shift=0.055e-12, index=f_low)
    assert any("in signed group delay at 1.8500 GHz" in failure for failure in failures)


def test_delay_at_f0_just_past_zero_fails(checked):
    f0 = checked["marks"]["f0"]
    # the other sources follow, so only the zero condition can fail
    found = copy.deepcopy(checked["found"])
    for shift, fails in ((0.008e-12, False), (0.012e-12, True)):
        for source in threesource.SOURCES:
            s21, delay = checked["found"]["shifter"][source]
            delay = delay.copy()
            delay[f0] = shift
            found["shifter"][source] = (s21, delay)
        failures = threesource.compare(found, checked["frequencies"], checked["marks"], checked["target"])
        assert any("of group delay at f0" in failure for failure in failures) == fails


def test_flipped_delay_sign_of_the_engine_fails(checked):
    # the derivative's sign leaves the root and the phases alone; the signed delays must show it
    found = copy.deepcopy(checked["found"])
    for network in found:
        s21, delay = found[network]["sympy"]
        found[network]["sympy"] = (s21, -delay)
    failures = threesource.compare(found, checked["frequencies"], checked["marks"], checked["target"])
    assert any(failure.startswith("ngd: sympy and scikit-rf differ") and "signed group delay" in failure
               for failure in failures)
    assert any(failure.startswith("shifter: sympy and ngspice differ") and "signed group delay" in failure
               for failure in failures)
    assert any("ngd: sympy gives the NGD cell alone" in failure for failure in failures)


def test_positive_ngd_delay_fails(checked):
    f0 = checked["marks"]["f0"]
    found = copy.deepcopy(checked["found"])
    for source in threesource.SOURCES:
        s21, delay = found["ngd"][source]
        delay = delay.copy()
        delay[f0] = 1e-15
        found["ngd"][source] = (s21, delay)
    failures = threesource.compare(found, checked["frequencies"], checked["marks"], checked["target"])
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


def test_grid_without_a_common_step_fails():
    target = engine.Target(phi0_deg=90, f0=1.9e9, f_low=1.85e9, f_high=1.9e9 + 50e6 * np.sqrt(2), r0=50.0)
    with pytest.raises(CheckError, match="no common step"):
        threesource.grid(target)


def test_lossy_design_is_refused(tmp_path, capsys):
    path = tmp_path / "lossy.toml"
    path.write_text((CASES / "paper_tee.toml").read_text() + "\n[shifter.inductor]\nq_series = 10\n")
    assert cli.main(["threesource", str(path), "--build", str(tmp_path / "runs")]) == 1
    assert "three-source check FAILED: " in capsys.readouterr().out


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["threesource", str(CASES / "paper_pi.toml"), "--build", str(tmp_path / "runs")]) == 1
    printed = capsys.readouterr().out
    assert "three-source check FAILED: ngspice was not found on PATH" in printed
    assert "three-source check passed" not in printed


def test_missing_design_fails(tmp_path, capsys):
    assert cli.main(["threesource", str(tmp_path / "absent.toml"), "--build", str(tmp_path / "runs")]) == 1
    assert "three-source check FAILED: design file" in capsys.readouterr().out


def test_every_listed_fault_patch_says_it_is_a_test_bug():
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        assert patch.read_text().startswith("deliberate test bug"), patch.name

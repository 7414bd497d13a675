import math

import numpy as np
import pytest

from andros import AndrosError, benches, passives

F0, F_LOW, F_HIGH = 1.9e9, 1.85e9, 1.95e9


def write_ac(folder, qa, ia):
    lines = ["frequency vr(qa) vi(qa) vr(ia) vi(ia)"]
    for frequency in (F_LOW, F0, F_HIGH):
        lines.append(f"{frequency:.9e} {qa[frequency].real:.9e} {qa[frequency].imag:.9e} "
                     f"{ia[frequency].real:.9e} {ia[frequency].imag:.9e}")
    (folder / "ac.txt").write_text("\n".join(lines) + "\n")


def write_tran(folder, lead_deg, h2=0.0, periods=20, points=400):
    time = np.arange(periods * points + 1) / (points * F0)
    phase = 2 * math.pi * F0 * time
    ia = 0.0066 * np.sin(phase)
    qa = 0.0070 * (np.sin(phase + math.radians(lead_deg)) + h2 * np.sin(2 * phase + 0.7))
    lines = ["time v(ia) v(qa)"] + [f"{t:.12e} {a:.9e} {b:.9e}" for t, a, b in zip(time, ia, qa)]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")


def quadrature(folder, phases=(89.0, 90.0, 91.5), ratios_db=(0.1, 0.0, -0.3)):
    qa, ia = {}, {}
    for frequency, phase, ratio in zip((F_LOW, F0, F_HIGH), phases, ratios_db):
        ia[frequency] = complex(0.4, -0.1)
        qa[frequency] = ia[frequency] * 10 ** (ratio / 20) * np.exp(1j * math.radians(phase))
    write_ac(folder, qa, ia)


def test_figures_of_a_known_quadrature(tmp_path):
    quadrature(tmp_path)
    write_tran(tmp_path, 90.2)
    figures = benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)
    assert figures["ac_f0_deg"] == pytest.approx(90.0, abs=1e-6)
    assert figures["ac_min_deg"] == pytest.approx(89.0, abs=1e-6)
    assert figures["ac_max_deg"] == pytest.approx(91.5, abs=1e-6)
    assert figures["ratio_db"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["tran_deg"] == pytest.approx(90.2, abs=1e-3)
    assert figures["tran_ac_deg"] == pytest.approx(0.2, abs=1e-3)
    assert figures["edge_tran_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["tran_ratio_db"] == pytest.approx(20 * math.log10(7.0 / 6.6), abs=1e-3)
    assert figures["v1_ia_mv"] == pytest.approx(6.6, rel=1e-3)


def test_lagging_q_reads_negative(tmp_path):
    quadrature(tmp_path, phases=(-89.0, -90.0, -91.0))
    write_tran(tmp_path, -90.0)
    figures = benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)
    assert figures["ac_f0_deg"] == pytest.approx(-90.0, abs=1e-6)
    assert figures["tran_deg"] == pytest.approx(-90.0, abs=1e-3)


@pytest.mark.parametrize("ratios, worst", [((0.2, 0.0, -0.4), -0.4), ((0.4, 0.0, -0.2), 0.4)])
def test_ratio_is_the_one_furthest_from_zero_in_either_order(tmp_path, ratios, worst):
    quadrature(tmp_path, ratios_db=ratios)
    write_tran(tmp_path, 90.0)
    assert benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)["ratio_db"] == pytest.approx(worst, abs=1e-6)


def test_second_harmonic_leaves_the_edges_on_the_fundamental(tmp_path):
    quadrature(tmp_path)
    write_tran(tmp_path, 90.0, h2=0.05)
    figures = benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)
    assert figures["h2_qa_pct"] == pytest.approx(5.0, rel=1e-3)
    assert figures["edge_tran_deg"] == pytest.approx(0.0, abs=0.05)


def test_missing_transient_fails(tmp_path):
    quadrature(tmp_path)
    with pytest.raises(AndrosError, match="does not exist"):
        benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)


def test_ac_without_f0_fails(tmp_path):
    quadrature(tmp_path)
    write_tran(tmp_path, 90.0)
    with pytest.raises(AndrosError, match="no point at 1.9"):
        benches.arms_figures(tmp_path, 1.9e9 + 1e6, F_LOW, F_HIGH)


def test_garbled_ac_fails(tmp_path):
    (tmp_path / "ac.txt").write_text("frequency vr(qa) vi(qa) vr(ia) vi(ia)\n1.9e9 0.1 zero 0.1 0.1\n")
    write_tran(tmp_path, 90.0)
    with pytest.raises(AndrosError, match="not a number"):
        benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)


def test_too_short_transient_fails(tmp_path):
    quadrature(tmp_path)
    write_tran(tmp_path, 90.0, periods=1)
    with pytest.raises(AndrosError, match="fewer than 2"):
        benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)


def test_post_script_needs_its_folder_and_parameters(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benches.main(["arms"]) == 1
    assert "no run folder" in capsys.readouterr().err
    quadrature(tmp_path)
    write_tran(tmp_path, 90.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_F0", raising=False)
    assert benches.main(["arms"]) == 1
    assert "SIGNOFF_F0 is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_F0", "1.9 GHz")
    monkeypatch.setenv("SIGNOFF_F_LOW", str(F_LOW))
    monkeypatch.setenv("SIGNOFF_F_HIGH", str(F_HIGH))
    assert benches.main(["arms"]) == 1
    assert "is not a number" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_F0", str(F0))
    assert benches.main(["arms"]) == 0
    printed = capsys.readouterr().out
    assert "ac_f0_deg = 90" in printed and "edge_tran_deg = " in printed


@pytest.mark.parametrize("phases", [(89.0, 90.0, 91.5), (91.5, 90.0, 89.0)])
def test_band_least_and_greatest_in_either_order(tmp_path, phases):
    quadrature(tmp_path, phases=phases)
    write_tran(tmp_path, 90.0)
    figures = benches.arms_figures(tmp_path, F0, F_LOW, F_HIGH)
    assert (figures["ac_min_deg"], figures["ac_max_deg"]) == (pytest.approx(89.0), pytest.approx(91.5))


def test_feed_is_r0_behind_the_drive():
    legs = benches.feed(400.0, 0.16)
    # 2500 ohm over 476 ohm: Thevenin 400 ohm and an open-circuit ratio of 0.16, each leg within the mapping's 0.5 %
    assert legs["series"]["device"] == "sky130_fd_pr__res_high_po_5p73"
    series = passives.resistance(legs["series"]["w"], legs["series"]["l"])
    shunt = passives.resistance(legs["shunt"]["w"], legs["shunt"]["l"])
    assert series * shunt / (series + shunt) == pytest.approx(400.0, rel=0.005)
    assert shunt / (series + shunt) == pytest.approx(0.16, rel=0.005)


@pytest.mark.parametrize("drive", [0.0, 1.0, -0.2])
def test_feed_refuses_a_drive_outside_zero_to_one(drive):
    with pytest.raises(AndrosError, match="0 < drive < 1"):
        benches.feed(400.0, drive)

import math
from pathlib import Path

import numpy as np
import pytest

from andros import AndrosError, waveform
from andros.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
FREQUENCY = 1.9e9
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY

# linear interpolation loses (k w dt)^2 / 12 of harmonic k, so 1e-6 needs this many samples a period
FINE = 16384

# with this frequency the time axis is the fundamental's angle in radians
RADIANS = 1 / (2 * math.pi)


def record(periods, per_period=4096, offset=0.0, period=PERIOD):
    """Uniform sample times over the given number of periods, starting offset periods in."""
    return (offset + np.arange(round(periods * per_period) + 1) / per_period) * period


def angles(periods=3, offset=0.3):
    return record(periods, offset=offset, period=2 * math.pi)


# wrdata files

def test_fixture_reads_the_ngspice_columns():
    time, columns = waveform.read_wrdata(FIXTURES / "wrdata_rl.txt", ["v(a)", "i(vx)"])
    assert time.size == 888
    assert (time[0], time[-1]) == (0.0, 2.2e-9)
    assert columns["v(a)"][1] == 0.50002985
    assert columns["i(vx)"][0] == 0.01


def test_fixture_gives_the_series_port():
    time, columns = waveform.read_wrdata(FIXTURES / "wrdata_rl.txt", ["v(a)", "i(vx)"])
    port = waveform.describing_impedance(time, columns["v(a)"], columns["i(vx)"], FREQUENCY, 2)

    # ngspice integrates the inductor with 2.5 ps steps, so 1e-3 rather than the exact value
    assert port["z"].real == pytest.approx(50, rel=1e-3)
    assert port["inductance"] == pytest.approx(5e-9, rel=1e-3)
    assert port["v1"] == pytest.approx(0.1, rel=1e-3)


def test_fixture_reads_an_ac_sweep():
    frequency, columns = waveform.read_wrdata(FIXTURES / "wrdata_rl_ac.txt", ["zr", "zi"])
    assert list(frequency) == [1.85e9, 1.9e9, 1.95e9]
    assert columns["zr"] == pytest.approx([50] * 3, rel=1e-7)
    assert columns["zi"] == pytest.approx(2 * math.pi * frequency * 5e-9, rel=1e-7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not exist"):
        waveform.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(WaveformError, match=r"no column v\(b\)"):
        waveform.read_wrdata(FIXTURES / "wrdata_rl.txt", ["v(a)", "v(b)"])


@pytest.mark.parametrize("path, words", [
    (CASES / "wrdata_garbled_number.txt", ":3: not a number"),
    (CASES / "wrdata_nan.txt", ":3: value not finite"),
    (CASES / "wrdata_short_row.txt", ":3: 2 values, expected 3"),
    (CASES / "wrdata_no_header.txt", "no header line"),
    (CASES / "wrdata_one_row.txt", "1 data rows"),
    (CASES / "wrdata_time_backwards.txt", ":4: time does not increase"),
    (FIXTURES / "wrdata_no_singlescale.txt", "wr_singlescale"),
])
def test_garbled_file_fails(path, words):
    with pytest.raises(AndrosError, match=words):
        waveform.read_wrdata(path, ["v(a)", "i(vx)"])


# harmonics

def test_phasors_of_a_sine_with_dc():
    time = record(3, FINE, offset=0.123)
    result = waveform.harmonics(time, 0.3 + 0.7 * np.cos(OMEGA * time + 0.4), FREQUENCY, 2)
    assert result.dc == pytest.approx(0.3, rel=1e-6)
    assert abs(result.phasors[1] - 0.7 * np.exp(0.4j)) < 1e-6 * 0.7
    assert all(abs(result.phasors[k]) < 1e-8 for k in range(2, 6))


@pytest.mark.parametrize("harmonic, size, other", [(2, 0.03, 3), (3, 0.02, 2)])
def test_distortion_of_one_harmonic(harmonic, size, other):
    time = record(3, FINE)
    x = np.cos(OMEGA * time) + size * np.cos(harmonic * OMEGA * time + 0.7)
    result = waveform.harmonics(time, x, FREQUENCY, 2, 3)
    assert result.distortion(harmonic) == pytest.approx(size, rel=1e-6)
    assert np.angle(result.phasors[harmonic]) == pytest.approx(0.7, abs=1e-6)
    assert result.distortion(other) < 1e-8


def test_describing_impedance_returns_r_and_l():
    impedance = 20 + 1j * OMEGA * 4e-9
    time = record(3)
    voltage = 0.1 * np.cos(OMEGA * time)
    current = 0.1 / abs(impedance) * np.cos(OMEGA * time - np.angle(impedance))
    port = waveform.describing_impedance(time, voltage, current, FREQUENCY, 2)
    assert port["z"].real == pytest.approx(20, rel=1e-6)
    assert port["inductance"] == pytest.approx(4e-9, rel=1e-6)
    assert port["v1"] == pytest.approx(0.1, rel=1e-6)
    assert port["h2"] < 1e-8 and port["h3"] < 1e-8


def test_record_just_shorter_than_the_cycles_fails():
    time = record(2)
    x = np.cos(OMEGA * time)
    assert abs(waveform.harmonics(time, x, FREQUENCY, 2).phasors[1]) == pytest.approx(1, rel=1e-6)
    with pytest.raises(WaveformError, match="periods, 2 are needed"):
        waveform.harmonics(time[1:], x[1:], FREQUENCY, 2)


@pytest.mark.parametrize("per_period, fails", [(64 * 3, False), (63 * 3, True)])
def test_too_few_samples_a_period_fails(per_period, fails):
    time = record(3, per_period)
    x = np.cos(OMEGA * time)
    if fails:
        with pytest.raises(WaveformError, match="1/64 of the period of harmonic 3"):
            waveform.harmonics(time, x, FREQUENCY, 2, 3)
    else:
        assert abs(waveform.harmonics(time, x, FREQUENCY, 2, 3).phasors[1]) == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("size, fails", [(0.0, True), (0.5e-9, True), (2e-9, False)])
def test_zero_fundamental_current_fails(size, fails):
    time = record(3)
    current = 1 + size * np.cos(OMEGA * time)
    if fails:
        with pytest.raises(WaveformError, match="fundamental of the port current is zero"):
            waveform.describing_impedance(time, np.cos(OMEGA * time), current, FREQUENCY, 2)
    else:
        port = waveform.describing_impedance(time, np.cos(OMEGA * time), current, FREQUENCY, 2)
        assert abs(port["z"]) == pytest.approx(1 / size, rel=1e-6)


# edges

@pytest.mark.parametrize("phase", [0.7, 2.0])
def test_second_harmonic_moves_no_edge_at_the_50_percent_threshold(phase):
    theta = angles()
    x = np.sin(theta) + 0.05 * np.sin(2 * theta + phase)

    # x equals 0.05 sin(phase) at 0 and at pi, and lies above it in between
    level = waveform.duty_threshold(theta, x, RADIANS, 2)
    assert level == pytest.approx(0.05 * math.sin(phase), abs=1e-6)
    rising = waveform.crossings(theta, x, level, True)
    falling = waveform.crossings(theta, x, level, False)
    assert np.allclose(rising, 2 * math.pi * np.array([1, 2, 3]), atol=1e-4)
    assert np.allclose(falling, math.pi + 2 * math.pi * np.array([0, 1, 2]), atol=1e-4)


@pytest.mark.parametrize("phase", [0.7, 2.0])
def test_second_harmonic_moves_the_zero_volt_edges_apart(phase):
    theta = angles()
    size = 0.05
    x = np.sin(theta) + size * np.sin(2 * theta + phase)

    # one Newton step from each zero of sin, shift = -x / x'
    # at 0 x = h sin p and x' = 1 + 2h cos p, at pi x = h sin p and x' = -1 + 2h cos p
    rising_shift = -size * math.sin(phase) / (1 + 2 * size * math.cos(phase))
    falling_shift = size * math.sin(phase) / (1 - 2 * size * math.cos(phase))
    rising = waveform.crossings(theta, x, 0.0, True)[0] - 2 * math.pi
    falling = waveform.crossings(theta, x, 0.0, False)[0] - math.pi
    assert rising < 0 < falling
    assert rising == pytest.approx(rising_shift, rel=0.02)
    assert falling == pytest.approx(falling_shift, rel=0.02)


def test_third_harmonic_moves_both_edges_of_b_the_same_way():
    theta = angles()
    size, phase = 0.05, 0.7
    advanced = theta + math.pi / 2
    b = np.sin(advanced) + size * np.sin(3 * advanced + phase)

    # b is half-wave symmetric, so its threshold is 0, and at both zeros of sin
    # x = +-h sin p and x' = +-(1 + 3h cos p), so both edges come earlier by the same angle
    lead = math.degrees(size * math.sin(phase) / (1 + 3 * size * math.cos(phase)))
    result = waveform.four_edge_phase(theta, np.sin(theta), b, RADIANS, 2)
    assert result.phase - 90 == pytest.approx(lead, rel=0.02)
    shifts = np.array(result.spacings) - 90
    assert shifts == pytest.approx([lead, -lead, lead, -lead], rel=0.02)


def test_quadrature_sines_give_90_on_every_edge():
    theta = angles()
    result = waveform.four_edge_phase(theta, np.sin(theta), np.cos(theta), RADIANS, 2)
    assert result.phase == pytest.approx(90, abs=1e-6)
    assert result.spacings == pytest.approx([90] * 4, abs=1e-6)


def test_offset_b_splits_only_at_a_fixed_threshold():
    theta = angles()
    a = np.sin(theta)
    b = np.cos(theta) - math.sin(0.05 * math.pi)

    # b lies above 0 V for 45 % of the period, from -81 to +81 degrees
    result = waveform.four_edge_phase(theta, a, b, RADIANS, 2)
    assert result.spacings == pytest.approx([90] * 4, abs=1e-6)
    assert fixed_threshold_spacings(theta, a, b, 0.0) == pytest.approx([81, 81, 99, 99], abs=1e-4)


def fixed_threshold_spacings(theta, a, b, level):
    edges = [waveform.crossings(theta, x, level, rising)[-1] for x, rising in
             ((b, True), (a, True), (b, False), (a, False))]
    degrees = [math.degrees(edge) % 360 for edge in edges]
    return [(degrees[(k + 1) % 4] - degrees[k]) % 360 for k in range(4)]


@pytest.mark.parametrize("lead, spacings", [(80, [80, 100, 80, 100]), (100, [100, 80, 100, 80])])
def test_least_and_greatest_spacing(lead, spacings):
    theta = angles()
    result = waveform.four_edge_phase(theta, np.sin(theta), np.sin(theta + math.radians(lead)), RADIANS, 2)
    assert result.phase == pytest.approx(lead, abs=1e-6)
    assert result.spacings == pytest.approx(spacings, abs=1e-6)
    assert (result.least, result.greatest) == (min(result.spacings), max(result.spacings))
    assert (result.least, result.greatest) == pytest.approx((80, 100), abs=1e-6)


@pytest.mark.parametrize("size, fails", [(0.9, False), (1.1, True)])
def test_extra_crossings_fail(size, fails):
    theta = angles()
    x = np.sin(theta) + size * np.sin(3 * theta)
    if fails:
        with pytest.raises(WaveformError, match="6 times rising and 6 times falling"):
            waveform.duty_threshold(theta, x, RADIANS, 2)
    else:
        assert waveform.duty_threshold(theta, x, RADIANS, 2) == pytest.approx(0, abs=1e-8)


def test_waveform_that_never_crosses_fails():
    theta = angles()
    with pytest.raises(WaveformError, match="constant"):
        waveform.duty_threshold(theta, np.full(theta.size, 0.4), RADIANS, 2)
    with pytest.raises(WaveformError, match="never crosses 1.5 rising"):
        waveform.crossings(theta, np.sin(theta), 1.5, True)

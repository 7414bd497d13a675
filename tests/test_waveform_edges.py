import math

import numpy as np
import pytest

from andros import waveform
from andros.waveform import WaveformError

FREQUENCY = 1.9e9
PERIOD = 1 / FREQUENCY

# with this frequency the time axis is the fundamental's angle in radians
RADIANS = 1 / (2 * math.pi)


def record(periods, per_period=4096, offset=0.0):
    """Uniform sample times over the given number of periods, starting offset periods in."""
    return (offset + np.arange(round(periods * per_period) + 1) / per_period) * PERIOD


def pulses(time, duty=0.5, delay=0.0, rise=0.1, fall=None, low=0.0, high=1.0):
    """A pulse train from low to high with linear edges, crossing its midpoint at delay and delay + duty.

    delay, duty and the edge times rise and fall are fractions of the period."""
    fall = rise if fall is None else fall
    cycle = (time / PERIOD - delay + (1 - duty) / 2) % 1
    middle = (1 - duty) / 2
    shape = np.where(cycle < 0.5, 0.5 + (cycle - middle) / rise, 0.5 - (cycle - middle - duty) / fall)
    return low + (high - low) * np.clip(shape, 0, 1)


def garbled(time, x):
    """A NaN sample, times that run backwards and lengths that differ."""
    nan = x.copy()
    nan[len(x) // 2] = np.nan
    backwards = time.copy()
    backwards[len(time) // 2] = backwards[len(time) // 2 - 2]
    return [(time, nan), (backwards, x), (time[:-1], x)]


# duty cycle

@pytest.mark.parametrize("duty", [0.40, 0.45, 0.6])
@pytest.mark.parametrize("delay", [0.0, 0.3, 0.75])
def test_duty_of_a_known_pulse(duty, delay):
    time = record(3, offset=0.17)
    x = pulses(time, duty, delay, rise=0.08, fall=0.03, low=0.2, high=1.6)
    assert waveform.duty_cycle(time, x, FREQUENCY, 2) == pytest.approx(duty, abs=1e-6)


def test_duty_at_the_midpoint_of_a_clipped_sine():
    theta = record(3, offset=0.3) * 2 * math.pi * FREQUENCY
    x = np.maximum(np.sin(theta), -0.5)

    # the swing is -0.5 to 1, so x lies above 0.25 from asin(0.25) to pi - asin(0.25)
    expected = (math.pi - 2 * math.asin(0.25)) / (2 * math.pi)
    assert waveform.duty_cycle(theta, x, RADIANS, 2) == pytest.approx(expected, abs=1e-6)


def test_duty_window_one_period_longer_than_the_record_fails():
    time = record(3)
    x = pulses(time, 0.45, 0.3)
    assert waveform.duty_cycle(time, x, FREQUENCY, 3) == pytest.approx(0.45, abs=1e-6)
    with pytest.raises(WaveformError, match="periods, 4 are needed"):
        waveform.duty_cycle(time, x, FREQUENCY, 4)
    with pytest.raises(WaveformError, match="periods, 3 are needed"):
        waveform.duty_cycle(time[1:], x[1:], FREQUENCY, 3)


@pytest.mark.parametrize("depth, fails", [(0.45, False), (0.55, True)])
def test_duty_notch_that_crosses_the_midpoint_fails(depth, fails):
    time = record(3, offset=0.1)
    x = pulses(time, 0.5)
    notch = (time > 1.2 * PERIOD) & (time < 1.3 * PERIOD)
    x[notch] -= depth
    if fails:
        with pytest.raises(WaveformError, match="3 times rising and 3 times falling"):
            waveform.duty_cycle(time, x, FREQUENCY, 2)
    else:
        assert waveform.duty_cycle(time, x, FREQUENCY, 2) == pytest.approx(0.5, abs=1e-6)


def test_duty_of_a_constant_fails():
    time = record(3)
    with pytest.raises(WaveformError, match="constant at 0.9"):
        waveform.duty_cycle(time, np.full(time.size, 0.9), FREQUENCY, 2)


def test_duty_of_a_garbled_record_fails():
    time = record(3)
    for t, x in garbled(time, pulses(time)):
        with pytest.raises(WaveformError):
            waveform.duty_cycle(t, x, FREQUENCY, 2)


# edge delay

@pytest.mark.parametrize("delay", [0.0, 1.0, 100.0, 359.0])
def test_delay_between_known_pulses(delay):
    time = record(3, offset=0.05)
    x = pulses(time, 0.5, 0.2)
    y = pulses(time, 0.3, 0.2 + delay / 360, rise=0.02, low=-0.4, high=0.7)
    assert waveform.edge_delay(time, x, y, FREQUENCY, 2) == pytest.approx(delay, abs=1e-6)


def test_delay_in_both_orders():
    time = record(3, offset=0.05)
    x = pulses(time, 0.5, 0.1)
    y = pulses(time, 0.5, 0.1 + 100 / 360)
    assert waveform.edge_delay(time, x, y, FREQUENCY, 2) == pytest.approx(100, abs=1e-6)
    assert waveform.edge_delay(time, y, x, FREQUENCY, 2) == pytest.approx(260, abs=1e-6)


@pytest.mark.parametrize("early, delay", [(1e-12, 0.0), (1e-6, 360 - 3.6e-4)])
def test_delay_to_an_edge_just_before_reads_0_or_under_360(early, delay):
    time = record(3, offset=0.05)
    x = pulses(time, 0.5, 0.1)
    result = waveform.edge_delay(time, x, pulses(time, 0.5, 0.1 - early), FREQUENCY, 2)
    assert result == pytest.approx(delay, abs=1e-7)
    assert 0 <= result < 360


def test_delays_either_side_of_0_average_to_0():
    time = record(3, offset=0.05)
    x = pulses(time, 0.5, 0.1)
    y = pulses(time, 0.5, 0.1)

    # on edges of 0.1 period, y's rising edge at 1.1 periods comes 1.8 degrees late and the one at 2.1 as early
    y[(time > 0.9 * PERIOD) & (time < 1.3 * PERIOD)] -= 0.05
    y[(time > 1.9 * PERIOD) & (time < 2.3 * PERIOD)] += 0.05
    assert waveform.edge_delay(time, x, y, FREQUENCY, 2) == pytest.approx(0, abs=1e-6)


def test_delay_window_one_period_longer_than_the_record_fails():
    time = record(2)
    x = pulses(time, 0.5, 0.1)
    y = pulses(time, 0.5, 0.3)
    assert waveform.edge_delay(time, x, y, FREQUENCY, 2) == pytest.approx(72, abs=1e-6)
    with pytest.raises(WaveformError, match="periods, 3 are needed"):
        waveform.edge_delay(time, x, y, FREQUENCY, 3)


def test_delay_to_a_constant_fails():
    time = record(3)
    with pytest.raises(WaveformError, match="y is constant"):
        waveform.edge_delay(time, pulses(time), np.zeros(time.size), FREQUENCY, 2)


def test_delay_of_a_garbled_record_fails():
    time = record(3)
    for t, x in garbled(time, pulses(time)):
        with pytest.raises(WaveformError):
            waveform.edge_delay(t, x, x, FREQUENCY, 2)
    with pytest.raises(WaveformError, match="one length"):
        waveform.edge_delay(time, pulses(time), pulses(time)[:-1], FREQUENCY, 2)


# spacings by cycle

@pytest.mark.parametrize("lead, spacings", [(90, [90, 90, 90, 90]), (80, [80, 100, 80, 100]),
                                            (-80, [280, 260, 280, 260])])
def test_spacings_of_known_pulses(lead, spacings):
    time = record(4, offset=0.02)
    a = pulses(time, 0.5, 0.1)
    b = pulses(time, 0.5, 0.1 - lead / 360, rise=0.05, low=0.3, high=1.5)
    result = waveform.spacings_by_cycle(time, a, b, FREQUENCY, 0.5 * PERIOD, 3)
    assert result.shape == (3, 4)
    assert result == pytest.approx(np.tile(spacings, (3, 1)), abs=1e-6)
    edge = waveform.four_edge_phase(time, a, b, FREQUENCY, 3)
    assert np.mean(result, axis=0) == pytest.approx(edge.spacings, abs=1e-6)


def test_one_late_edge_changes_two_spacings():
    time = record(4, offset=0.02)
    a = pulses(time, 0.5, 0.1)
    b = pulses(time, 0.5, 0.1 - 0.25)

    # lowered by 0.05 around its rising edge at 1.85 periods, b crosses 0.5 later by 0.05 x 0.1 period,
    # which ends a falling to b rising from 1.6 and starts b rising to a rising to 2.1, both in row 1
    dip = (time > 1.6 * PERIOD) & (time < 2.0 * PERIOD)
    b[dip] -= 0.05
    shift = 360 * 0.05 * 0.1
    result = waveform.spacings_by_cycle(time, a, b, FREQUENCY, 0.5 * PERIOD, 3, (0.5, 0.5))
    expected = np.full((3, 4), 90.0)
    expected[1, 3] += shift
    expected[1, 0] -= shift
    assert result == pytest.approx(expected, abs=1e-6)


def test_edge_after_the_span_ends_the_last_row():
    time = record(4, offset=0.02)
    a = pulses(time, 0.5, 0.1)
    b = pulses(time, 0.5, 0.1 - 0.25)

    # the span ends at 3.7 periods, and a falling at 3.6 is followed by b rising at 3.85
    dip = (time > 3.6 * PERIOD) & (time < 4.0 * PERIOD)
    b[dip] -= 0.05
    result = waveform.spacings_by_cycle(time, a, b, FREQUENCY, 0.7 * PERIOD, 3, (0.5, 0.5))
    expected = np.full((3, 4), 90.0)
    expected[2, 3] += 360 * 0.05 * 0.1
    assert result == pytest.approx(expected, abs=1e-6)


def test_span_one_period_longer_than_the_record_fails():
    time = record(3)
    a = pulses(time, 0.5, 0.1)
    b = pulses(time, 0.5, -0.15)
    assert waveform.spacings_by_cycle(time, a, b, FREQUENCY, 0.0, 3) == pytest.approx(np.full((3, 4), 90),
                                                                                      abs=1e-6)
    with pytest.raises(WaveformError, match="does not hold the 4 periods"):
        waveform.spacings_by_cycle(time, a, b, FREQUENCY, 0.0, 4)
    with pytest.raises(WaveformError, match="does not hold the 2 periods"):
        waveform.spacings_by_cycle(time, a, b, FREQUENCY, 1.01 * PERIOD, 2)
    with pytest.raises(WaveformError, match="does not hold the 1 periods"):
        waveform.spacings_by_cycle(time, a, b, FREQUENCY, -0.01 * PERIOD, 1)


@pytest.mark.parametrize("levels", [(0.5,), (0.5, math.nan), "high", 0.5])
def test_spacings_at_malformed_levels_fail(levels):
    time = record(3)
    with pytest.raises(WaveformError, match="levels"):
        waveform.spacings_by_cycle(time, pulses(time), pulses(time, 0.5, 0.25), FREQUENCY, 0.0, 2, levels)


def test_spacings_at_a_level_outside_the_swing_fail():
    time = record(3)
    with pytest.raises(WaveformError, match="b crosses 1.2 0 times rising"):
        waveform.spacings_by_cycle(time, pulses(time), pulses(time, 0.5, 0.25), FREQUENCY, 0.0, 2, (0.5, 1.2))


def test_spacings_of_a_garbled_record_fail():
    time = record(3)
    for t, x in garbled(time, pulses(time)):
        with pytest.raises(WaveformError):
            waveform.spacings_by_cycle(t, x, x, FREQUENCY, 0.0, 2)


# spacing change

def test_threshold_shift_moves_two_spacings_by_twice_the_edge_shift():
    time = record(4, offset=0.02)
    a = pulses(time, 0.5, 0.1)
    b = pulses(time, 0.5, 0.1 - 0.25)
    reference = waveform.spacings_by_cycle(time, a, b, FREQUENCY, 0.5 * PERIOD, 3)

    # lowered by 0.05 on edges of 0.1 period, both rising edges cross 0.5 later by 1.8 degrees
    # and both falling edges earlier, so a rising to b falling shrinks and a falling to b rising grows
    disturbed = waveform.spacings_by_cycle(time, a - 0.05, b - 0.05, FREQUENCY, 0.5 * PERIOD, 3, (0.5, 0.5))
    shift = 360 * 0.05 * 0.1
    assert disturbed == pytest.approx(np.tile([90, 90 - 2 * shift, 90, 90 + 2 * shift], (3, 1)), abs=1e-6)
    changes, greatest = waveform.spacing_change(reference, disturbed)
    assert changes == pytest.approx((0, 2 * shift, 0, 2 * shift), abs=1e-6)
    assert greatest == pytest.approx(3.6, abs=1e-6)

    # at their own midpoints the lowered waveforms have not moved
    own = waveform.spacings_by_cycle(time, a - 0.05, b - 0.05, FREQUENCY, 0.5 * PERIOD, 3)
    assert waveform.spacing_change(reference, own)[1] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("disturbed, changes", [
    ([[95, 90, 90, 91], [90, 88, 90, 90]], (5, 2, 0, 1)),
    ([[90, 88, 90, 90], [95, 90, 90, 91]], (5, 2, 0, 1)),
    ([[90, 90, 91, 83], [89, 91, 90, 90]], (1, 1, 1, 7)),
    ([[89, 91, 90, 90], [90, 90, 91, 97]], (1, 1, 1, 7)),
])
def test_largest_change_in_either_order(disturbed, changes):
    reference = [[89, 91, 89, 91], [91, 89, 91, 89]]
    result, greatest = waveform.spacing_change(reference, disturbed)
    assert result == pytest.approx(changes, abs=1e-12)
    assert greatest == max(changes)


def test_change_across_360_is_small():
    reference = [[359.8, 0.1, 90, 90], [0.2, 359.9, 90, 90]]
    changes, greatest = waveform.spacing_change(reference, [[0.5, 359.5, 90, 90]])
    assert changes == pytest.approx((0.5, 0.5, 0, 0), abs=1e-9)
    assert greatest == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("reference, disturbed", [
    (np.empty((0, 4)), [[90] * 4]),
    ([[90] * 4], np.empty((0, 4))),
    ([90] * 4, [[90] * 4]),
    ([[90] * 4], [[90] * 3]),
    ([[90] * 4], [[90, 90, math.nan, 90]]),
    ([[90] * 4], [["a", 90, 90, 90]]),
])
def test_malformed_spacings_fail(reference, disturbed):
    with pytest.raises(WaveformError, match="spacings"):
        waveform.spacing_change(reference, disturbed)


# xor phase

@pytest.mark.parametrize("lead, expected", [(80, (80, 1)), (-80, (80, -1)), (100, (100, 1)),
                                            (-100, (100, -1)), (179, (179, 1)), (181, (179, -1))])
def test_xor_phase_of_sines_that_lead_and_lag(lead, expected):
    theta = record(3, offset=0.3) * 2 * math.pi * FREQUENCY
    phase, sign = waveform.xor_phase(theta, np.sin(theta), 0.2 + np.sin(theta + math.radians(lead)), RADIANS, 2)
    assert phase == pytest.approx(expected[0], abs=1e-6)
    assert sign == expected[1]


def test_xor_phase_at_the_reference_levels():
    time = record(3, offset=0.1)
    a = pulses(time, 0.5, 0.2)
    b = pulses(time, 0.5, 0.2 - 80 / 360, rise=0.2, fall=0.02)
    assert waveform.xor_phase(time, a, b, FREQUENCY, 2) == pytest.approx((80, 1), abs=1e-6)

    # lowered by 0.1, b rises 0.02 period later and falls 0.002 period earlier at 0.5,
    # so the XOR is high for 2 x 80/360 - 0.018 of the period
    phase, sign = waveform.xor_phase(time, a, b - 0.1, FREQUENCY, 2, (0.5, 0.5))
    assert phase == pytest.approx(80 - 180 * 0.018, abs=1e-6)
    assert sign == 1
    assert waveform.xor_phase(time, a, b - 0.1, FREQUENCY, 2) == pytest.approx((80, 1), abs=1e-6)


def test_xor_phase_window_one_period_longer_than_the_record_fails():
    time = record(2)
    a = pulses(time, 0.5, 0.2)
    b = pulses(time, 0.5, 0.4)
    assert waveform.xor_phase(time, a, b, FREQUENCY, 2) == pytest.approx((72, -1), abs=1e-6)
    with pytest.raises(WaveformError, match="periods, 3 are needed"):
        waveform.xor_phase(time, a, b, FREQUENCY, 3)


def test_xor_phase_at_a_level_outside_the_swing_fails():
    time = record(3)
    with pytest.raises(WaveformError, match="a crosses -0.1 0 times rising"):
        waveform.xor_phase(time, pulses(time), pulses(time, 0.5, 0.25), FREQUENCY, 2, (-0.1, 0.5))


def test_xor_phase_of_a_garbled_record_fails():
    time = record(3)
    for t, x in garbled(time, pulses(time)):
        with pytest.raises(WaveformError):
            waveform.xor_phase(t, x, x, FREQUENCY, 2)


# full edges and squaring

def test_full_edges_of_a_known_pulse():
    # linear rises over 0.1 period through 0.5 at delay 0.3 pass 0.8 a quarter of a rise later
    time = record(4, offset=0.05)
    x = pulses(time, duty=0.5, delay=0.3, rise=0.1)
    edges = waveform.full_edges(time, x, 0.2, 0.8)
    assert edges / PERIOD == pytest.approx(np.arange(4) + 0.3 + 0.03, abs=1e-6)


def test_a_rise_that_turns_back_is_no_full_edge():
    time = record(3)
    x = pulses(time, delay=0.3)
    # in the second period the output rises only to 0.7 and falls back
    second = (time >= 1.2 * PERIOD) & (time < 2.2 * PERIOD)
    x = np.where(second, np.minimum(x, 0.7), x)
    edges = waveform.full_edges(time, x, 0.2, 0.8)
    assert edges.size == 2
    assert edges[1] / PERIOD == pytest.approx(2.3 + 0.03, abs=1e-6)


def test_a_fall_that_stops_above_low_joins_two_rises_into_one_edge():
    time = record(3)
    x = pulses(time, delay=0.3)
    second = (time >= 1.5 * PERIOD) & (time < 2.5 * PERIOD)
    x = np.where(second, np.maximum(x, 0.3), x)
    assert waveform.full_edges(time, x, 0.2, 0.8).size == 2


@pytest.mark.parametrize("low, high", [(0.8, 0.2), (0.5, 0.5), (float("nan"), 0.8)])
def test_full_edge_levels_out_of_order_fail(low, high):
    time = record(2)
    with pytest.raises(WaveformError, match="levels of a full edge"):
        waveform.full_edges(time, pulses(time), low, high)


@pytest.mark.parametrize("case", range(3))
def test_full_edges_of_a_garbled_record_fail(case):
    time = record(2)
    t, x = garbled(time, pulses(time))[case]
    with pytest.raises(WaveformError):
        waveform.full_edges(t, x, 0.2, 0.8)


def edge_times(periods, phase=0.3):
    return (np.arange(periods) + phase) * PERIOD


def test_every_period_squared_from_the_start():
    assert waveform.squared_from(edge_times(20), 0.0, 20 * PERIOD, FREQUENCY) == 0.0


# a gap between two edges of half to one and a half periods is a squared period, and just past either is not
@pytest.mark.parametrize("gap, squared", [(1.49, True), (1.51, False), (0.51, True), (0.49, False)])
def test_gap_just_inside_and_past_the_bounds(gap, squared):
    edges = np.concatenate((edge_times(10), edge_times(10, phase=9.3 + gap)))
    since = waveform.squared_from(edges, 0.0, edges[-1] + 0.5 * PERIOD, FREQUENCY)
    assert (since == 0.0) == squared
    if not squared:
        assert since == pytest.approx(edges[10])


def test_squared_from_the_last_of_two_misses():
    edges = np.delete(edge_times(30), [5, 17])
    assert waveform.squared_from(edges, 0.0, 30 * PERIOD, FREQUENCY) == pytest.approx(edges[16])
    assert waveform.squared_from(edges[::-1], 0.0, 30 * PERIOD, FREQUENCY) == pytest.approx(edges[16])


@pytest.mark.parametrize("phase, squared", [(1.4, True), (1.6, False)])
def test_first_edge_late_after_the_start(phase, squared):
    edges = edge_times(10, phase=phase)
    since = waveform.squared_from(edges, 0.0, edges[-1] + 0.5 * PERIOD, FREQUENCY)
    assert since == (0.0 if squared else pytest.approx(edges[0]))


@pytest.mark.parametrize("tail, squared", [(1.4, True), (1.6, False)])
def test_last_edge_early_before_the_end(tail, squared):
    edges = edge_times(10)
    since = waveform.squared_from(edges, 0.0, edges[-1] + tail * PERIOD, FREQUENCY)
    assert since == (0.0 if squared else None)


def test_no_edge_squares_nothing():
    assert waveform.squared_from(np.array([]), 0.0, 10 * PERIOD, FREQUENCY) is None
    # edges before the span are not looked at
    assert waveform.squared_from(edge_times(5), 6 * PERIOD, 10 * PERIOD, FREQUENCY) is None


@pytest.mark.parametrize("start, end, frequency", [(1e-9, 1e-9, FREQUENCY), (0.0, float("nan"), FREQUENCY),
                                                   (0.0, 1e-9, 0.0), (0.0, 1e-9, -FREQUENCY)])
def test_squared_from_refuses_an_empty_span_or_a_bad_frequency(start, end, frequency):
    with pytest.raises(WaveformError):
        waveform.squared_from(edge_times(3), start, end, frequency)


# quiet phase

@pytest.mark.parametrize("order", [1, -1])
def test_quiet_phase_at_the_middle_of_the_widest_gap(order):
    # edges at 0.1, 0.6 and 0.3, 0.5 of the period leave gaps of 0.2, 0.2, 0.1 and 0.5, the widest from 0.6
    time = record(6, offset=0.05)
    records = [(pulses(time, delay=0.1, rise=0.02), 0.5), (pulses(time, duty=0.2, delay=0.3, rise=0.02), 0.5)]
    quiet = waveform.quiet_phase(time, records[::order], FREQUENCY, 0.0, time[-1])
    assert quiet == pytest.approx(0.85, abs=1e-6)


def test_quiet_phase_wraps_round_the_period():
    # edges at 0.3, 0.8 and 0.4, 0.6: the widest gap runs from 0.8 to 1.3, so its middle is at 0.05
    time = record(6, offset=0.05)
    records = [(pulses(time, delay=0.3, rise=0.02), 0.5), (pulses(time, duty=0.2, delay=0.4, rise=0.02), 0.5)]
    assert waveform.quiet_phase(time, records, FREQUENCY, 0.0, time[-1]) == pytest.approx(0.05, abs=1e-6)


def test_quiet_phase_of_a_record_without_edges_fails():
    time = record(3)
    with pytest.raises(WaveformError, match="never crosses"):
        waveform.quiet_phase(time, [(pulses(time), 0.5), (np.zeros(time.size), 0.5)], FREQUENCY, 0.0, time[-1])


@pytest.mark.parametrize("edges", [np.array([1e-10, np.nan, 2e-9]), np.array([[1e-10, 6e-10]])])
def test_squared_from_refuses_garbled_edges(edges):
    with pytest.raises(WaveformError, match="vector of finite times"):
        waveform.squared_from(edges, 0.0, 1e-9, FREQUENCY)


def test_quiet_phase_of_a_garbled_record_fails():
    time = record(3)
    x = pulses(time)
    x[len(x) // 2] = np.nan
    with pytest.raises(WaveformError, match="not finite"):
        waveform.quiet_phase(time, [(pulses(time), 0.5), (x, 0.5)], FREQUENCY, 0.0, time[-1])

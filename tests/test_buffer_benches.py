import math
import re

import numpy as np
import pytest

from andros import AndrosError, benches, buffers

F0, F_LOW, F_HIGH = 1.9e9, 1.85e9, 1.95e9
FREQUENCIES = {"f0": F0, "f_low": F_LOW, "f_high": F_HIGH}
POINTS = 200
SWING = 1.8
EDGE_DEG = 20.0
RIPPLE_F = 100e6


def pulse(phase_deg, duty=0.5):
    """0 to SWING, crossing SWING / 2 rising at phase 0 and falling at 360 * duty, on linear edges EDGE_DEG wide."""
    position = np.mod(phase_deg, 360)
    top = 360 * duty
    inside = np.where(position < top, np.minimum(position, top - position),
                      -np.minimum(position - top, 360 - position))
    return SWING * np.clip(0.5 + inside / EDGE_DEG, 0, 1)


def grid(start, end, points=POINTS):
    """A uniform grid of points a period of F0, off the peaks and zero crossings of F0 and off start and end, and
    a sample at end as at a pwl breakpoint."""
    step = 1 / (points * F0)
    times = (np.arange(math.floor(start / step), math.ceil(end / step)) + 0.37) * step
    return np.append(times[(times >= start) & (times < end - step / 10)], end)


def write(path, names, columns, garble=None):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def scale_column(path, net, scale):
    lines = path.read_text().splitlines()
    column = lines[0].split().index(net)
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{float(row[column]) * scale:.12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


# sweep

# the input's conductance and capacitance in the sweep's records
G_IN, C_IN = 25e-6, 10e-15


def write_sweep(folder, duty=None, delay=None, earlier=None, current=-1.02e-3,
                names=("v(src)", "v(out)", "i(vdd)", "v(in)", "i(vac)"), segments=None, garble=None, swing=1.0):
    """The buffer's output at the duty and delay of each (frequency, scale) of buffers.SWEEP, 50 % and 30
    degrees where not given, and at the duty in earlier up to the last window, sampled over the last two
    windows and two periods of each segment. The input is the source less 10 %, into G_IN and C_IN."""
    duty, delay, earlier = duty or {}, delay or {}, earlier or {}
    schedule = buffers.schedule(FREQUENCIES)[:segments]
    times, source, output, node, into = [], [], [], [], []
    phase = 0.0
    for segment, key in zip(schedule, buffers.SWEEP):
        frequency = segment["frequency"]
        t = grid(segment["end"] - (2 * buffers.WINDOW_CYCLES + 2) / frequency, segment["end"], points=100)
        degrees = phase + 360 * frequency * (t - segment["start"])
        times.append(t)
        source.append(0.05 * segment["scale"] * np.sin(np.radians(degrees)))
        node.append(0.9 * source[-1])
        omega = 2 * math.pi * frequency
        into.append(0.9 * 0.05 * segment["scale"] * (G_IN * np.sin(np.radians(degrees))
                                                     + omega * C_IN * np.cos(np.radians(degrees))))
        last = duty.get(key, 50.0)
        before = np.where(t <= segment["end"] - buffers.WINDOW_CYCLES / frequency, earlier.get(key, last), last)
        output.append(swing * pulse(degrees - delay.get(key, 30.0), before / 100))
        phase += 360 * frequency * (segment["end"] - segment["start"])
    t = np.concatenate(times)
    columns = {"v(src)": np.concatenate(source), "v(out)": np.concatenate(output), "i(vdd)": np.full(t.size, current),
               "v(in)": np.concatenate(node), "i(vac)": -np.concatenate(into)}
    write(folder / "sweep.txt", ("time", *names), [t] + [columns[name] for name in names], garble)


# the duty furthest from 50 % on either side, a duty off at 1 dB less that the figure leaves out, and the
# delay change furthest from 0 with the other frequency's change of the opposite sign; the duty of a window
# before the last settles to that of the last
SWEEP_CASES = [
    {"duty": {("f_low", 2.0): 50.3, ("f0", 0.5): 49.8, ("f0", buffers.DB_DOWN): 50.6},
     "delay": {("f0", buffers.DB_UP): 29.8, ("f_high", buffers.DB_UP): 30.4},
     "earlier": {("f_high", 1.0): 50.25, ("f0", 2.0): 49.9}, "settle": -0.25,
     "current": -1.02e-3, "worst": 50.3, "least": 49.8, "greatest": 50.3, "change": 0.4, "two": 2.0},
    {"duty": {("f_high", 0.5): 49.6, ("f_low", 1.0): 50.2},
     "delay": {("f0", buffers.DB_DOWN): 29.8, ("f_high", buffers.DB_DOWN): 30.4},
     "earlier": {}, "settle": 0.0,
     "current": -0.52e-3, "worst": 49.6, "least": 49.6, "greatest": 50.2, "change": -0.4, "two": 1.0},
]


@pytest.mark.parametrize("case", SWEEP_CASES)
def test_sweep_figures(tmp_path, case):
    write_sweep(tmp_path, duty=case["duty"], delay=case["delay"], earlier=case["earlier"], current=case["current"])
    figures = benches.sweep_figures(tmp_path, FREQUENCIES, SWING)
    assert figures["duty_pct"] == pytest.approx(case["worst"], abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(case["least"], abs=1e-3)
    assert figures["duty_max_pct"] == pytest.approx(case["greatest"], abs=1e-3)
    assert figures["duty_f0_x0p891_pct"] == pytest.approx(case["duty"].get(("f0", buffers.DB_DOWN), 50.0), abs=1e-3)
    assert figures["settle_pct"] == pytest.approx(case["settle"], abs=1e-3)
    assert figures["delay_change_deg"] == pytest.approx(case["change"], abs=0.01)
    assert figures["delay_deg"] == pytest.approx(30.0, abs=0.01)
    assert figures["delay_f_high_x1p122_deg"] == pytest.approx(case["delay"].get(("f_high", buffers.DB_UP), 30.0),
                                                              abs=0.01)
    # i(vdd) is negative while the supply delivers current, and each buffer's 20 uA bias is taken off
    assert figures["idd_ma"] == pytest.approx(-case["current"] * 1e3 - buffers.IB * 1e3, abs=1e-9)
    assert figures["idd_two_ma"] == pytest.approx(case["two"], abs=1e-9)
    # the source's current is the negative of the input's, so a capacitance reads positive
    assert figures["g_in_us"] == pytest.approx(G_IN * 1e6, rel=1e-3)
    assert figures["c_in_ff"] == pytest.approx(C_IN * 1e15, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    ({"names": ("v(src)", "v(out)"), "segments": 2}, "no column i\\(vdd\\)"),
    ({"names": ("v(src)", "v(out)", "i(vdd)", "v(in)"), "segments": 2}, "no column i\\(vac\\)"),
    ({"segments": len(buffers.SWEEP) - 1}, "stops at"),
    ({"garble": 5, "segments": 2}, "not a number"),
])
def test_damaged_sweep_fails(tmp_path, damage, message):
    write_sweep(tmp_path, **damage)
    with pytest.raises(AndrosError, match=message):
        benches.sweep_figures(tmp_path, FREQUENCIES, SWING)


# a dead output whose input couples through swings a few percent of the rail; the floor is half of VDD
@pytest.mark.parametrize("swing, fails", [(0.51, False), (0.49, True), (1e-8, True)])
def test_sweep_output_must_swing_half_the_rail(tmp_path, swing, fails):
    write_sweep(tmp_path, swing=swing)
    if fails:
        with pytest.raises(AndrosError, match="swings .* less than 0.5 of the corner's 1.8 V"):
            benches.sweep_figures(tmp_path, FREQUENCIES, SWING)
    else:
        assert benches.sweep_figures(tmp_path, FREQUENCIES, SWING)["duty_pct"] == pytest.approx(50.0, abs=1e-3)


# start

def write_start(folder, duty=50.0, scale=1.0, quiet=None, stop=buffers.START + buffers.STEP, names=None,
                garble=None, low=0.0):
    """The buffer's output 30 degrees behind a sine at F0 from 0 to stop, at the duty given, scaled by scale,
    held low over each (start, end) in quiet and never below low. The supply delivers 1.02 mA."""
    t = grid(0.0, stop, points=100)
    degrees = 360 * F0 * t
    output = scale * pulse(degrees - 30.0, duty / 100)
    for start, end in quiet or ():
        output = np.where((t >= start) & (t <= end), 0.0, output)
    output = np.maximum(output, low)
    columns = {"v(src)": 0.01 * np.sin(np.radians(degrees)), "v(out)": output, "i(vdd)": np.full(t.size, -1.02e-3)}
    names = names or ("v(src)", "v(out)", "i(vdd)")
    write(folder / "start.txt", ("time", *names), [t] + [columns[name] for name in names], garble)


WINDOW_START = buffers.START - (buffers.SQUARE_CYCLES + 0.25) / F0


@pytest.mark.parametrize("duty", [50.0, 45.0])
def test_start_that_squares_throughout(tmp_path, duty):
    write_start(tmp_path, duty=duty)
    figures = benches.start_figures(tmp_path, F0, SWING)
    assert figures["square"] == 1.0
    assert figures["edges"] == figures["periods"] == buffers.SQUARE_CYCLES
    assert figures["duty_pct"] == pytest.approx(duty, abs=1e-3)
    assert figures["delay_deg"] == pytest.approx(30.0, abs=0.01)
    # the first full edge comes within a period of the record's first sample
    assert figures["square_from_ns"] == pytest.approx(0.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.02 - buffers.IB * 1e3, abs=1e-9)


# an output that starts late squares from its first edge; one that stops for two periods in the window does not
# square, and one that stops for two periods just before the window does; each span ends with the output low
@pytest.mark.parametrize("quiet, square", [((0.0, 200e-9), 1.0), ((WINDOW_START + 20e-9, WINDOW_START + 21e-9), 0.0),
                                           ((WINDOW_START - 3 / F0, WINDOW_START - 1 / F0), 1.0)])
def test_start_with_a_quiet_span(tmp_path, quiet, square):
    write_start(tmp_path, quiet=[quiet])
    figures = benches.start_figures(tmp_path, F0, SWING)
    assert figures["square"] == square
    assert figures["square_from_ns"] == pytest.approx(quiet[1] * 1e9, abs=1.1 / F0 * 1e9)
    assert ("duty_pct" in figures) == bool(square)


@pytest.mark.parametrize("scale, square", [(0.76, 1.0), (0.74, 0.0)])
def test_start_output_must_pass_three_quarters_of_the_rail(tmp_path, scale, square):
    write_start(tmp_path, scale=scale)
    figures = benches.start_figures(tmp_path, F0, SWING)
    assert figures["square"] == square
    assert figures["edges"] == (buffers.SQUARE_CYCLES if square else 0)
    assert ("square_from_ns" in figures) == bool(square)


# a full edge must start below a quarter of VDD; an output whose low level stops just above it makes none
@pytest.mark.parametrize("low, square", [(0.24, 1.0), (0.26, 0.0)])
def test_start_output_must_fall_below_a_quarter_of_the_rail(tmp_path, low, square):
    write_start(tmp_path, low=low * SWING)
    figures = benches.start_figures(tmp_path, F0, SWING)
    assert figures["square"] == square
    assert figures["edges"] == (buffers.SQUARE_CYCLES if square else 0)


@pytest.mark.parametrize("damage, message", [
    ({"names": ("v(src)", "v(out)")}, "no column i\\(vdd\\)"),
    ({"stop": buffers.START - 1e-9}, "stops at"),
    ({"garble": 7}, "not a number"),
])
def test_damaged_start_fails(tmp_path, damage, message):
    write_start(tmp_path, **damage)
    with pytest.raises(AndrosError, match=message):
        benches.start_figures(tmp_path, F0, SWING)


def test_missing_start_fails(tmp_path):
    with pytest.raises(AndrosError, match="start.txt does not exist"):
        benches.start_figures(tmp_path, F0, SWING)


# ripple

def write_ripple(folder, offset, stop=buffers.RIPPLE_SETTLE + 3 * buffers.RIPPLE_SPAN + 2e-9):
    """I and Q 90 degrees apart, 30 degrees behind their sources, both moved up by offset volts from 5 ns after
    the ripple starts."""
    start = buffers.RIPPLE_SETTLE + buffers.RIPPLE_SPAN
    t = grid(buffers.RIPPLE_SETTLE - 1e-9, stop)
    degrees = 360 * F0 * t
    shift = np.where(t >= start + 5e-9, offset, 0.0)
    ripple = np.where(t >= start, 0.005 * np.sin(2 * math.pi * RIPPLE_F * (t - start)), 0.0)
    write(folder / "ripple.txt", ("time", "v(i)", "v(q)", "v(vddf)", "i(vdd)"),
          [t, pulse(degrees - 30) + shift, pulse(degrees + 60) + shift, 1.7 + ripple, np.full(t.size, -2.5e-3)])


def test_ripple_offset_moves_two_spacings_by_twice_the_edge_shift(tmp_path):
    # 36 mV on edges of 1.8 V in 20 degrees moves rising edges 0.4 degree earlier and falling ones later
    offset = 0.036
    shift = offset / SWING * EDGE_DEG
    write_ripple(tmp_path, offset)
    figures = benches.ripple_figures(tmp_path, F0, RIPPLE_F, SWING)
    for index in range(1, 5):
        assert figures[f"spacing{index}_deg"] == pytest.approx(90.0, abs=1e-3)
    assert figures["spacing1_change_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["spacing2_change_deg"] == pytest.approx(2 * shift, abs=1e-3)
    assert figures["spacing3_change_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["spacing4_change_deg"] == pytest.approx(2 * shift, abs=1e-3)
    assert figures["spacing_change_deg"] == pytest.approx(0.8, abs=1e-3)
    assert figures["vddf_ripple_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["idd_two_ma"] == pytest.approx(2.5 - 2 * buffers.IB * 1e3, abs=1e-9)


def test_ripple_without_offset_changes_nothing(tmp_path):
    write_ripple(tmp_path, 0.0)
    assert benches.ripple_figures(tmp_path, F0, RIPPLE_F, SWING)["spacing_change_deg"] == pytest.approx(0.0, abs=1e-3)


def test_ripple_with_a_dead_output_fails(tmp_path):
    # Q swings just under half the rail while I squares
    write_ripple(tmp_path, 0.0)
    scale_column(tmp_path / "ripple.txt", "v(q)", 0.49)
    with pytest.raises(AndrosError, match=re.escape("v(q): swings")):
        benches.ripple_figures(tmp_path, F0, RIPPLE_F, SWING)


# a rising edge on a whole period of F0, where the measured spans used to start, drifting by 0.1 degree either
# way across the ripple's span, so that the edges at both ends of a span starting there fall outside it
@pytest.mark.parametrize("drifting", ["v(i)", "v(q)"])
def test_edge_on_a_whole_period_is_measured(tmp_path, drifting):
    start = buffers.RIPPLE_SETTLE + buffers.RIPPLE_SPAN + 1 / RIPPLE_F
    t = grid(buffers.RIPPLE_SETTLE - 1e-9, buffers.RIPPLE_SETTLE + 3 * buffers.RIPPLE_SPAN + 2e-9)
    degrees = 360 * F0 * t
    drift = np.clip((t - start) / (2 / RIPPLE_F), 0, 1) * 0.2 - np.where(t >= start, 0.1, 0.0)
    edges = {"v(i)": pulse(degrees - 90), "v(q)": pulse(degrees)}
    edges[drifting] = pulse(degrees - (90 if drifting == "v(i)" else 0) - drift)
    write(tmp_path / "ripple.txt", ("time", "v(i)", "v(q)", "v(vddf)", "i(vdd)"),
          [t, edges["v(i)"], edges["v(q)"], np.full(t.size, 1.7), np.full(t.size, -2.5e-3)])
    figures = benches.ripple_figures(tmp_path, F0, RIPPLE_F, SWING)
    assert figures["spacing1_deg"] == pytest.approx(90.0, abs=1e-3)
    assert figures["spacing_change_deg"] == pytest.approx(0.1, abs=0.01)


def test_truncated_ripple_fails(tmp_path):
    write_ripple(tmp_path, 0.0, stop=buffers.RIPPLE_SETTLE + 2.25 * buffers.RIPPLE_SPAN)
    with pytest.raises(AndrosError, match="before two ripple periods"):
        benches.ripple_figures(tmp_path, F0, RIPPLE_F, SWING)


# detector

# each input's conductance and capacitance in the decision's records
G_A, C_A, G_L, C_L = 15e-6, 10e-15, 14e-6, 30e-15


def write_decision(folder, threshold, skew=0.0, shift=0.0, columns_out=None, held=None):
    """A and L as sines with L leading by the threshold plus shift and a degree, then by it less a degree, and DA
    and DL as their squared outputs 40 degrees behind, DL's edges late by skew degrees more. A and L sit behind
    the sources' resistors into G_A, C_A and G_L, C_L. The first segment is written over the periods in which
    both must square, and held = (net, start, end, level) holds da or dl at level from start to end."""
    ends = (buffers.DETECTOR_SETTLE, buffers.DETECTOR_SETTLE + buffers.DETECTOR_SEGMENT)
    leads = (threshold + shift + buffers.DETECTOR_STEP_DEG, threshold + shift - buffers.DETECTOR_STEP_DEG)
    omega = 2 * math.pi * F0
    columns = []
    for index, (end, lead) in enumerate(zip(ends, leads)):
        cycles = buffers.SQUARE_CYCLES + 2 if index == 0 else buffers.WINDOW_CYCLES
        t = grid(end - (cycles + 2) / F0, end, points=100)
        radians = np.radians(360 * F0 * t)
        a = 0.09 * np.sin(radians)
        l = 0.036 * np.sin(radians + math.radians(lead))
        into_a = 0.09 * (G_A * np.sin(radians) + omega * C_A * np.cos(radians))
        into_l = 0.036 * (G_L * np.sin(radians + math.radians(lead)) + omega * C_L * np.cos(radians + math.radians(lead)))
        degrees = np.degrees(radians)
        squared = {"da": pulse(degrees - 40), "dl": pulse(degrees + lead - 40 - skew)}
        if held is not None:
            net, start, stop, level = held
            squared[net] = np.where((t >= start) & (t <= stop), level, squared[net])
        columns.append([t, a / 0.9, l / 0.9, squared["da"], squared["dl"],
                        np.full(t.size, math.radians(lead)), np.full(t.size, -0.54e-3),
                        np.full(t.size, math.radians(threshold)), a, l, -into_a, -into_l])
    names = ("time", "v(src_a)", "v(src_l)", "v(da)", "v(dl)", "v(lead)", "i(vdd)", "v(threshold)", "v(a)", "v(l)",
             "i(vac_a)", "i(vac_l)")
    merged = [np.concatenate(parts) for parts in zip(*columns)]
    keep = [index for index, name in enumerate(names) if columns_out is None or name not in columns_out]
    write(folder / "decision.txt", [names[index] for index in keep], [merged[index] for index in keep])


@pytest.mark.parametrize("threshold", [79.77, -79.77, 0.5])
def test_detector_decides_either_side_of_the_threshold(tmp_path, threshold):
    write_decision(tmp_path, threshold)
    figures = benches.detector_figures(tmp_path, F0, SWING)
    # 0.54 mA from the supply, less the two squarers' 20 uA bias currents
    assert figures["idd_ma"] == pytest.approx(0.5, rel=1e-9)
    assert figures["threshold_deg"] == pytest.approx(threshold, abs=0.01)
    assert figures["lead_above_deg"] == pytest.approx(threshold + 1, abs=0.01)
    assert figures["reading_below_deg"] == pytest.approx(threshold - 1, abs=0.01)
    assert figures["decisions_right"] == 1.0
    assert figures["error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["skew_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["g_a_high_us"] == pytest.approx(G_A * 1e6, rel=1e-3)
    assert figures["c_a_high_ff"] == pytest.approx(C_A * 1e15, rel=1e-3)
    assert figures["g_l_high_us"] == pytest.approx(G_L * 1e6, rel=1e-3)
    assert figures["c_l_high_ff"] == pytest.approx(C_L * 1e15, rel=1e-3)


@pytest.mark.parametrize("threshold", [79.77, -79.77])
def test_late_dl_reads_as_negative_skew(tmp_path, threshold):
    write_decision(tmp_path, threshold, skew=0.5)
    figures = benches.detector_figures(tmp_path, F0, SWING)
    assert figures["skew_deg"] == pytest.approx(-0.5, abs=0.01)
    assert figures["error_deg"] == pytest.approx(-0.5, abs=0.01)
    assert figures["decisions_right"] == 1.0


@pytest.mark.parametrize("skew", [1.5, -1.5])
def test_leads_shifted_by_the_skew_put_the_reading_either_side(tmp_path, skew):
    # DL late by skew reads as a skew of minus that, and the deck applies leads about the threshold less the
    # skew, so the reading still falls a degree either side of the threshold
    write_decision(tmp_path, 79.77, skew=skew, shift=skew)
    figures = benches.detector_figures(tmp_path, F0, SWING)
    assert figures["skew_deg"] == pytest.approx(-skew, abs=0.01)
    assert figures["centre_deg"] == pytest.approx(79.77 + skew, abs=0.01)
    assert figures["reading_above_deg"] == pytest.approx(80.77, abs=0.01)
    assert figures["reading_below_deg"] == pytest.approx(78.77, abs=0.01)
    assert figures["decisions_right"] == 1.0


@pytest.mark.parametrize("missing", ["v(threshold)", "i(vac_l)"])
def test_decision_without_a_column_fails(tmp_path, missing):
    write_decision(tmp_path, 79.77, columns_out=(missing,))
    with pytest.raises(AndrosError, match=re.escape(f"no column {missing}")):
        benches.detector_figures(tmp_path, F0, SWING)


def test_reading_on_the_wrong_side_is_a_wrong_decision(tmp_path):
    # DL 1.5 degrees late reads the lead a degree above the threshold as half a degree below it
    write_decision(tmp_path, 79.77, skew=1.5)
    figures = benches.detector_figures(tmp_path, F0, SWING)
    assert figures["decision_above"] == 0.0
    assert figures["decision_below"] == 0.0
    assert figures["decisions_right"] == 0.0


# a full edge must pass 0.75 of VDD; a squarer that stops short squares no period, and the rest is not measured
@pytest.mark.parametrize("net", ["da", "dl"])
@pytest.mark.parametrize("scale, squares", [(0.76, 1.0), (0.74, 0.0)])
def test_squarer_that_stops_short_of_a_full_edge(tmp_path, net, scale, squares):
    write_decision(tmp_path, 79.77)
    scale_column(tmp_path / "decision.txt", f"v({net})", scale)
    figures = benches.detector_figures(tmp_path, F0, SWING)
    assert figures["squares"] == squares
    assert figures[f"edges_{net}"] == (buffers.SQUARE_CYCLES if squares else 0)
    assert ("decisions_right" in figures) == bool(squares)


# DA or DL held for two periods within the window, or for two that end a period and a half before it
@pytest.mark.parametrize("net", ["da", "dl"])
@pytest.mark.parametrize("level", [0.0, SWING])
@pytest.mark.parametrize("periods_before, squares", [(40, 0.0), (buffers.SQUARE_CYCLES + 3.5, 1.0)])
def test_squarer_that_misses_periods(tmp_path, net, level, periods_before, squares):
    end = buffers.DETECTOR_SETTLE - 0.25 / F0
    start = end - periods_before / F0
    write_decision(tmp_path, 79.77, held=(net, start, start + 2 / F0, level))
    figures = benches.detector_figures(tmp_path, F0, SWING)
    assert figures["squares"] == squares
    assert figures["edges_da" if net == "dl" else "edges_dl"] == buffers.SQUARE_CYCLES


def test_lead_that_differs_from_the_applied_fails(tmp_path):
    write_decision(tmp_path, 79.77)
    path = tmp_path / "decision.txt"
    lines = path.read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows:
        row[5] = f"{float(row[5]) + math.radians(0.2):.12e}"
    path.write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(AndrosError, match="applied"):
        benches.detector_figures(tmp_path, F0, SWING)


# noise and jitter

def test_flat_density_integrates_to_its_root_bandwidth():
    frequency = np.linspace(1e9, 3e9, 11)
    assert benches.integrated_noise(frequency, np.full(11, 2e-9)) == pytest.approx(2e-9 * math.sqrt(2e9), rel=1e-12)


def test_falling_density_within_the_trapezoid_error():
    # density squared k / f from 1e7 to 3e10 integrates to k ln(3000); over a step of h in ln f the trapezoid
    # gives k sinh(h) for k h, so the root is high by the root of sinh(h) / h, 0.028 % at 40 points a decade
    k = 1e-10
    frequency = np.logspace(7, math.log10(3e10), 140)
    step = math.log(frequency[1] / frequency[0])
    exact = math.sqrt(k * math.log(3e10 / 1e7))
    noise = benches.integrated_noise(frequency, np.sqrt(k / frequency))
    assert noise == pytest.approx(exact * math.sqrt(math.sinh(step) / step), rel=1e-9)
    assert noise == pytest.approx(exact, rel=3e-4)


@pytest.mark.parametrize("frequency, density, message", [
    ([1e9, 2e9, 3e9], [1e-9, 1e-9], "two or more points"),
    ([1e9, 3e9, 2e9], [1e-9, 1e-9, 1e-9], "must rise"),
    ([1e9, 2e9, 3e9], [1e-9, float("nan"), 1e-9], "not a finite"),
    ([1e9, 2e9, 3e9], [1e-9, -1e-9, 1e-9], "not a finite"),
])
def test_noise_spectrum_refusals(frequency, density, message):
    with pytest.raises(AndrosError, match=message):
        benches.integrated_noise(frequency, density)


def test_jitter_of_a_sine():
    assert benches.jitter(100e-6, 6.5e-3, 1.9e9) == pytest.approx(100e-6 / (2 * math.pi * 1.9e9 * 6.5e-3), rel=1e-12)
    with pytest.raises(AndrosError, match="positive amplitude"):
        benches.jitter(100e-6, 0.0, 1.9e9)


def write_noise(folder, arms=("q", "i"), density=20e-9, corner=None):
    gains = {"qa": 0.08 + 0.06j, "ia": 0.06 - 0.08j, "cq": 3 + 4j, "ci": -4 + 3j}
    names = [f"{name}_{part}" for name in gains for part in ("re", "im")]
    values = [getattr(gains[name], "real" if part == "re" else "imag") for name in gains for part in ("re", "im")]
    write(folder / "gain.txt", ("frequency", *names), [np.array([F0])] + [np.array([value]) for value in values])
    frequency = np.logspace(7, math.log10(3e10), 140)
    for arm in arms:
        write(folder / f"noise_{arm}.txt", ("frequency", "onoise_spectrum"),
              [frequency, np.full(frequency.size, density)])
    fine = np.logspace(7, math.log10(3e10), 4000)
    chain = np.full(fine.size, 50.0) if corner is None else 50.0 / np.sqrt(1 + (fine / corner) ** 2)
    write(folder / "chain.txt", ("frequency", "hq", "hi"), [fine, chain, chain])


def test_noise_figures_of_a_flat_spectrum(tmp_path):
    # ngspice writes gain.txt with the one AC point as a single row
    write_noise(tmp_path)
    figures = benches.noise_figures(tmp_path, F0, 0.2, 27.0)
    output = 20e-9 * math.sqrt(3e10 - 1e7)
    # |qa| = 0.1 and |cq| = 5: 50 V/V from qa to the last stage, 20 mV peak at qa for 0.2 V at IN
    at_qa = output / 50
    assert figures["bandwidth_q_ghz"] == pytest.approx(29.99, rel=1e-9)
    assert figures["amplitude_qa_mv"] == pytest.approx(20.0, rel=1e-9)
    assert figures["noise_qa_uv"] == pytest.approx(at_qa * 1e6, rel=1e-9)
    assert figures["jitter_q_ps"] == pytest.approx(at_qa / (2 * math.pi * F0 * 0.02) * 1e12, rel=1e-9)


def test_noise_bandwidth_of_a_single_pole_chain(tmp_path):
    corner = 3e9
    write_noise(tmp_path, corner=corner)
    figures = benches.noise_figures(tmp_path, F0, 0.2, 27.0)
    # the integral of 1 / (1 + (f / fc)^2) from f1 to f2 is fc (atan(f2 / fc) - atan(f1 / fc)), over the gain at f0
    band = corner * (math.atan(3e10 / corner) - math.atan(1e7 / corner)) * (1 + (F0 / corner) ** 2)
    assert figures["bandwidth_q_ghz"] == pytest.approx(band / 1e9, rel=1e-3)
    resistor = math.sqrt(4 * benches.BOLTZMANN * 300.15 * 200.0 * band)
    assert figures["hand_jitter_q_ps"] == pytest.approx(resistor / (2 * math.pi * F0 * 0.02) * 1e12, rel=1e-3)


def test_missing_noise_file_fails(tmp_path):
    write_noise(tmp_path, arms=("q",))
    with pytest.raises(AndrosError, match="noise_i.txt does not exist"):
        benches.noise_figures(tmp_path, F0, 0.2, 27.0)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [lines[0].replace(" ci_im", ""), lines[1].rsplit(" ", 1)[0]], "must name frequency"),
    (lambda lines: lines[:1], "one row"),
    (lambda lines: [lines[0], lines[1].replace("e", "x", 1)], "not a number"),
])
def test_damaged_gain_fails(tmp_path, damage, message):
    write_noise(tmp_path)
    path = tmp_path / "gain.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(AndrosError, match=message):
        benches.noise_figures(tmp_path, F0, 0.2, 27.0)


@pytest.mark.parametrize("step_deg, fails", [(1e-10, False), (1e-3, True)])
def test_threshold_that_moves_fails(tmp_path, step_deg, fails):
    # the threshold source is a constant; a record in which it steps is not the deck's
    write_decision(tmp_path, 79.77)
    path = tmp_path / "decision.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(threshold)")
    rows = [line.split() for line in lines[1:]]
    rows[-1][column] = f"{float(rows[-1][column]) + math.radians(step_deg):.15e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    if fails:
        with pytest.raises(AndrosError, match="v\\(threshold\\) moves"):
            benches.detector_figures(tmp_path, F0, SWING)
    else:
        assert benches.detector_figures(tmp_path, F0, SWING)["threshold_deg"] == pytest.approx(79.77, abs=1e-6)


def test_admittance_of_a_known_load_in_either_sense():
    # a capacitor draws current ahead of its voltage and an inductor behind it, so their capacitances differ in sign
    t = np.linspace(0, 20 / F0, 20 * 128 + 1)
    v = 0.01 * np.sin(2 * math.pi * F0 * t)
    omega = 2 * math.pi * F0
    into_c = 0.01 * (20e-6 * np.sin(omega * t) + omega * 8e-15 * np.cos(omega * t))
    into_l = 0.01 * (20e-6 * np.sin(omega * t) - omega * 8e-15 * np.cos(omega * t))
    assert benches.input_admittance(t, v, into_c, F0, 16, "node") == pytest.approx((20e-6, 8e-15), rel=1e-6)
    assert benches.input_admittance(t, v, into_l, F0, 16, "node") == pytest.approx((20e-6, -8e-15), rel=1e-6)


def test_admittance_of_a_node_without_signal_fails():
    t = np.linspace(0, 20 / F0, 20 * 128 + 1)
    with pytest.raises(AndrosError, match="node: the fundamental of node voltage is zero"):
        benches.input_admittance(t, np.zeros(t.size), np.sin(2 * math.pi * F0 * t), F0, 16, "node")

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from andros import AndrosError, amplitudes, buffers, display_path, gyrator, passives, shifter, templates, waveform
from andros.design import CORNER_CONDITIONS

CORNERS = ("tt", "ss", "ff")
# the corner is told apart by its locked supply, as in the gyrator benches
SUPPLY_SPLIT = (1.71, 1.89)
SP_POINTS = 21
# two-arm transient: settle, then a whole number of periods
ARMS_SETTLE = 10e-9
ARMS_WINDOW = 20e-9
ARMS_STEP = 2e-12
# nodes of the arms bench that carry each load
BENCH_LOAD_NODES = {"buffer": ("qa", "ia"), "detector_input": ("q0",), "detector_inductor": ("l1",)}
# a squared output must swing at least this share of the corner's VDD before its edges are measured,
# so that a dead stage's coupled input is not read as a clock
SWING_FLOOR = 0.5
# a full edge of a squared output rises from below the first share of the corner's VDD to above the second
FULL_EDGE = (0.25, 0.75)
# the noise bench's integration band and points a decade
NOISE_BAND = (1e7, 3e10)
NOISE_POINTS = 40
BOLTZMANN = 1.380649e-23


class BenchError(AndrosError):
    pass


class Role:
    """Bias of one gyrator cell at each corner's calibrated code, as a parameter chosen by the supply."""

    def __init__(self, name, biases):
        self.name, self.biases = name, biases

    def select(self, key, form):
        values = {corner: form % getattr(self.biases[corner], key) for corner in CORNERS}
        return (f"{{vdd < {SUPPLY_SPLIT[0]} ? {values['ss']} : "
                f"(vdd > {SUPPLY_SPLIT[1]} ? {values['ff']} : {values['tt']})}}")


def context(design, sized, codes, tables):
    """What both block benches share: the design's conditions and each gyrator's bias at every corner."""
    for corner in CORNERS:
        if corner not in codes:
            raise BenchError(f"no calibrated code for {corner}")
    roles = []
    for name, entry in sized.items():
        biases = {corner: gyrator.bias_at(entry["result"]["devices"], tables, corner, codes[corner]["scale"],
                                          entry["result"]["nominal"], entry["design"]) for corner in CORNERS}
        roles.append(Role(name, biases))
    cells = {port: name for name, role in design["gyrator"]["roles"].items() for port in role["ports"]}
    gyrators = []
    for port, suffix in shifter.INSTANCES.items():
        devices = sized[cells[port]]["result"]["devices"]
        gyrators.append({"suffix": suffix.lower(), "role": cells[port], "tail": devices["MT"],
                         "load": devices["MPP"]})
    return {
        "design_path": display_path(design["path"]), "roles": roles, "gyrators": gyrators,
        "codes": ", ".join(f"{corner} {codes[corner]['code']}" for corner in CORNERS),
        "vddf_drop": design["vddf_drop"], "r0": design["r0"], "f0": design["f0"], "f_low": design["f_low"],
        "f_high": design["f_high"], "drive": design["shifter"]["drive"],
        "loads": amplitudes.load_elements(design["loads"], BENCH_LOAD_NODES),
    }


def feed(r0, drive):
    """res_high_po legs of one arm's divider (open-circuit ratio drive, Thevenin R0) and of its load R0."""
    if not 0 < drive < 1:
        raise BenchError(f"the arms' divider needs 0 < drive < 1, not {drive}")
    legs = {"series": r0 / drive, "shunt": r0 / (1 - drive), "load": r0}
    try:
        mapped = {name: passives.resistor(value) for name, value in legs.items()}
    except passives.PassivesError as problem:
        raise BenchError(f"the arms' divider or load: {problem}") from None
    return {name: dict(leg["geometry"], device=leg["device"]) for name, leg in mapped.items()}


def render(design, sized, codes, tables):
    """The sp, arms and noise decks, keyed by bench name."""
    shared = context(design, sized, codes, tables)
    periods = math.floor(ARMS_WINDOW * design["f0"])
    environment = templates()
    arms_feed = feed(design["r0"], design["shifter"]["drive"])
    return {
        "sp": environment.get_template("sp.sp.j2").render(shared, points=SP_POINTS),
        "arms": environment.get_template("arms_bench.sp.j2").render(
            shared, feed=arms_feed, start=ARMS_SETTLE, stop=ARMS_SETTLE + periods / design["f0"] + ARMS_STEP, step=ARMS_STEP),
        "noise": environment.get_template("noise.sp.j2").render(
            shared, feed=arms_feed, ib=buffers.IB, stages=design["buffers"]["stages"], f_start=NOISE_BAND[0],
            f_stop=NOISE_BAND[1], points=NOISE_POINTS),
    }


# figures of the arms bench, from what its deck wrote

def _at(frequencies, wanted, where):
    k = int(np.argmin(np.abs(frequencies - wanted)))
    if abs(frequencies[k] - wanted) > 1.0:
        raise BenchError(f"{where}: the AC run has no point at {wanted:g} Hz")
    return k


def arms_figures(folder, f0, f_low, f_high):
    """AC phase and ratio of qa over ia at f_low, f0 and f_high, and the transient's phase at f0 from the
    fundamentals and from the four edges at 50 % duty, with the harmonics at both buffer inputs."""
    folder = Path(folder)
    f, ac = waveform.read_wrdata(folder / "ac.txt", ["vr(qa)", "vi(qa)", "vr(ia)", "vi(ia)"])
    phases, ratios = [], []
    for frequency in (f_low, f0, f_high):
        k = _at(f, frequency, folder / "ac.txt")
        qa = complex(ac["vr(qa)"][k], ac["vi(qa)"][k])
        ia = complex(ac["vr(ia)"][k], ac["vi(ia)"][k])
        if qa == 0 or ia == 0:
            raise BenchError(f"{folder / 'ac.txt'}: an arm has no signal at {frequency:g} Hz")
        phases.append(math.degrees(np.angle(qa / ia)))
        ratios.append(20 * math.log10(abs(qa / ia)))

    t, values = waveform.read_wrdata(folder / "tran.txt", ["v(ia)", "v(qa)"])
    periods = math.floor((t[-1] - t[0]) * f0 + 1e-6)
    if periods < 2:
        raise BenchError(f"{folder / 'tran.txt'}: the transient holds {periods} whole periods, fewer than 2")
    spectra = {net: waveform.harmonics(t, values[f"v({net})"], f0, periods, 3) for net in ("ia", "qa")}
    tran = math.degrees(np.angle(spectra["qa"].phasors[1] / spectra["ia"].phasors[1]))
    edges = waveform.four_edge_phase(t, values["v(ia)"], values["v(qa)"], f0, periods)
    figures = {
        "ac_f0_deg": phases[1],
        "ac_min_deg": min(phases),
        "ac_max_deg": max(phases),
        "ratio_db": max(ratios, key=abs),
        "tran_deg": tran,
        "tran_ac_deg": (tran - phases[1] + 180) % 360 - 180,
        "edge_deg": edges.phase,
        "edge_tran_deg": (edges.phase - tran + 180) % 360 - 180,
        "edge_least_deg": edges.least,
        "edge_greatest_deg": edges.greatest,
        "tran_ratio_db": 20 * math.log10(abs(spectra["qa"].phasors[1]) / abs(spectra["ia"].phasors[1])),
    }
    for net, spectrum in spectra.items():
        figures[f"v1_{net}_mv"] = abs(spectrum.phasors[1]) * 1e3
        figures[f"h2_{net}_pct"] = spectrum.distortion(2) * 100
        figures[f"h3_{net}_pct"] = spectrum.distortion(3) * 100
    return figures


# figures of the buffer's and the detector's benches

def _segment(t, columns, start, end, what):
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"{what}: no samples from {start:.4g} to {end:.4g} s")
    return t[window], {name: values[window] for name, values in columns.items()}


def input_admittance(t, v, i, frequency, cycles, what):
    """Conductance in S and capacitance in F of a node at its fundamental: I1 / V1 over the last cycles
    periods, with i the current into the node."""
    try:
        voltage = waveform.harmonics(t, v, frequency, cycles, 1).fundamental(f"{what} voltage")
        current = waveform.harmonics(t, i, frequency, cycles, 1).fundamental(f"{what} current")
    except waveform.WaveformError as problem:
        raise BenchError(f"{what}: {problem}") from None
    admittance = current / voltage
    return admittance.real, admittance.imag / (2 * math.pi * frequency)


def _swinging(values, vdd, what):
    swing = float(np.ptp(values))
    if not swing >= SWING_FLOOR * vdd:
        raise BenchError(f"{what}: swings {swing:.4g} V, less than {SWING_FLOOR:g} of the corner's {vdd:g} V")


def squaring(t, x, frequency, end, vdd):
    """Whether x squares in the SQUARE_CYCLES periods up to end, with one full edge in every period, the full
    edges there, and the time in the record from which it squares up to end, or None."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    start = end - buffers.SQUARE_CYCLES / frequency
    if t.size == 0 or t[0] > start or t[-1] < end:
        raise BenchError(f"the record does not hold the {buffers.SQUARE_CYCLES} periods that end at {end:.4g} s")
    try:
        edges = waveform.full_edges(t, x, FULL_EDGE[0] * vdd, FULL_EDGE[1] * vdd)
        squared = waveform.squared_from(edges, start, end, frequency) == start
        since = waveform.squared_from(edges, t[0], end, frequency)
    except waveform.WaveformError as problem:
        raise BenchError(str(problem)) from None
    count = int(np.count_nonzero((edges >= start) & (edges <= end)))
    return squared, count, since


def start_figures(folder, f0, vdd):
    """Whether one buffer squares every period of the last SQUARE_CYCLES at f0, its full edges there, the time
    from which it squares to the end of the run, and, where it squares, its duty, delay and current."""
    path = Path(folder) / "start.txt"
    t, columns = waveform.read_wrdata(path, ["v(src)", "v(out)", "i(vdd)"])
    if t[-1] < buffers.START - 1e-12:
        raise BenchError(f"{path}: the run stops at {t[-1]:.4g} s, before {buffers.START:.4g} s")
    # the source crosses zero rising at the end of the run, so the window ends a quarter period early
    end = buffers.START - 0.25 / f0
    squared, count, since = squaring(t, columns["v(out)"], f0, end, vdd)
    figures = {"square": 1.0 if squared else 0.0, "edges": count, "periods": buffers.SQUARE_CYCLES}
    window_t, window = _segment(t, columns, end - buffers.SQUARE_CYCLES / f0, end, path)
    figures["idd_ma"] = (-float(np.mean(window["i(vdd)"])) - buffers.IB) * 1e3
    if since is not None:
        figures["square_from_ns"] = since * 1e9
    if squared:
        try:
            figures["duty_pct"] = 100 * waveform.duty_cycle(window_t, window["v(out)"], f0, buffers.WINDOW_CYCLES)
            figures["delay_deg"] = waveform.edge_delay(window_t, window["v(src)"], window["v(out)"], f0,
                                                       buffers.WINDOW_CYCLES)
        except waveform.WaveformError as problem:
            raise BenchError(f"{path}: {problem}") from None
    return figures


def sweep_figures(folder, frequencies, vdd):
    """Duty at the midpoint of the output's own swing, delay from the source's rising zero crossing to the
    output's rising midpoint crossing, and the buffer's current, at the end of each segment of the sweep;
    then the duty furthest from 50 %, the delay change from 1 dB less to 1 dB more at each frequency, the
    two buffers' current, and the input's admittance at f0 while the buffer runs."""
    path = Path(folder) / "sweep.txt"
    t, columns = waveform.read_wrdata(path, ["v(src)", "v(out)", "i(vdd)", "v(in)", "i(vac)"])
    rows = []
    for segment in buffers.schedule(frequencies):
        frequency = segment["frequency"]
        window = buffers.WINDOW_CYCLES / frequency
        where = f"{path} ({segment['name']} x{segment['scale']:.3f})"
        if t[-1] < segment["end"] - 1e-12:
            raise BenchError(f"{where}: the run stops at {t[-1]:.4g} s, before the segment's end at {segment['end']:.4g} s")
        # at 1.85, 1.9 and 1.95 GHz each segment ends on the source's rising zero crossing, which rounding then
        # counts at both ends of a window or at neither, so the windows end a quarter period early. The span
        # holds a period more than the two windows, so that the earlier one is whole between samples.
        stop = segment["end"] - 0.25 / frequency
        span_t, span = _segment(t, columns, stop - 2 * window - 1 / frequency, stop, where)
        _swinging(span["v(out)"], vdd, f"{where} v(out)")
        try:
            duty = waveform.duty_cycle(span_t, span["v(out)"], frequency, buffers.WINDOW_CYCLES)
            earlier = (span_t <= stop - window)
            before = waveform.duty_cycle(span_t[earlier], span["v(out)"][earlier], frequency, buffers.WINDOW_CYCLES)
            delay = waveform.edge_delay(span_t, span["v(src)"], span["v(out)"], frequency, buffers.WINDOW_CYCLES)
        except waveform.WaveformError as problem:
            raise BenchError(f"{where}: {problem}") from None
        late = span_t >= stop - window
        current = -float(np.mean(span["i(vdd)"][late])) - buffers.IB
        rows.append({"name": segment["name"], "scale": segment["scale"], "duty_pct": duty * 100,
                     "settle_pct": (duty - before) * 100, "delay_deg": delay, "idd_ma": current * 1e3})
        if segment["name"] == "f0" and segment["scale"] == 1.0:
            # the source's current flows from feed to src, so the current into the input is its negative
            admittance = input_admittance(span_t, span["v(in)"], -span["i(vac)"], frequency,
                                          buffers.WINDOW_CYCLES, f"{where} input")

    main = [row for row in rows if row["scale"] in (0.5, 1.0, 2.0)]
    changes = []
    for name in dict.fromkeys(row["name"] for row in rows):
        down = next(row for row in rows if row["name"] == name and row["scale"] == buffers.DB_DOWN)
        up = next(row for row in rows if row["name"] == name and row["scale"] == buffers.DB_UP)
        changes.append((up["delay_deg"] - down["delay_deg"] + 180) % 360 - 180)
    nominal = next(row for row in rows if row["name"] == "f0" and row["scale"] == 1.0)
    figures = {
        "duty_pct": max((row["duty_pct"] for row in main), key=lambda value: abs(value - 50)),
        "duty_min_pct": min(row["duty_pct"] for row in main),
        "duty_max_pct": max(row["duty_pct"] for row in main),
        "settle_pct": max((row["settle_pct"] for row in rows), key=abs),
        "delay_deg": nominal["delay_deg"],
        "delay_change_deg": max(changes, key=abs),
        "idd_ma": nominal["idd_ma"],
        "idd_two_ma": 2 * max(row["idd_ma"] for row in main),
        "g_in_us": admittance[0] * 1e6,
        "c_in_ff": admittance[1] * 1e15,
    }
    for row in rows:
        key = f"{row['name']}_x{row['scale']:.3f}".replace(".", "p")
        figures[f"duty_{key}_pct"] = row["duty_pct"]
        figures[f"delay_{key}_deg"] = row["delay_deg"]
    return figures


def _at_phase(time, phase, frequency):
    """The first time at or after time that lies at phase, a fraction of the period of frequency."""
    return time + np.mod(phase - time * frequency, 1.0) / frequency


def ripple_figures(folder, f0, ripple_f, vdd):
    """The largest change of each of the four edge spacings of I and Q, cycle by cycle over two ripple
    periods once the ripple has passed the filter for one, against the same run before the ripple starts;
    each output crosses at the midpoint of its own swing before the ripple."""
    path = Path(folder) / "ripple.txt"
    t, columns = waveform.read_wrdata(path, ["v(i)", "v(q)", "v(vddf)", "i(vdd)"])
    start = buffers.RIPPLE_SETTLE + buffers.RIPPLE_SPAN
    span = 2 / ripple_f
    cycles_before = math.floor(buffers.RIPPLE_SPAN * f0) - 1
    cycles_after = math.floor(span * f0) - 1
    if t[-1] < start + 1 / ripple_f + span - 1e-12:
        raise BenchError(f"{path}: the run stops at {t[-1]:.4g} s, before two ripple periods are measured")
    try:
        before_t, before = _segment(t, columns, buffers.RIPPLE_SETTLE, start, path)
        for net in ("v(i)", "v(q)"):
            _swinging(before[net], vdd, f"{path} {net}")
        levels = tuple(0.5 * (np.min(before[net]) + np.max(before[net])) for net in ("v(i)", "v(q)"))
        # both spans start where no edge of I or Q lies, because an edge at a span's end moves across it
        # with the ripple and leaves the span a crossing short
        quiet = waveform.quiet_phase(t, [(columns["v(i)"], levels[0]), (columns["v(q)"], levels[1])], f0,
                                     buffers.RIPPLE_SETTLE, start)
        reference = waveform.spacings_by_cycle(t, columns["v(i)"], columns["v(q)"], f0,
                                               _at_phase(buffers.RIPPLE_SETTLE, quiet, f0), cycles_before, levels)
        disturbed = waveform.spacings_by_cycle(t, columns["v(i)"], columns["v(q)"], f0,
                                               _at_phase(start + 1 / ripple_f, quiet, f0), cycles_after, levels)
        changes, greatest = waveform.spacing_change(reference, disturbed)
    except waveform.WaveformError as problem:
        raise BenchError(f"{path}: {problem}") from None
    _, after = _segment(t, columns, start + 1 / ripple_f, start + 1 / ripple_f + span, path)
    figures = {"spacing_change_deg": greatest}
    for index, change in enumerate(changes):
        figures[f"spacing{index + 1}_change_deg"] = change
    means = np.mean(reference, axis=0)
    for index, mean in enumerate(means):
        figures[f"spacing{index + 1}_deg"] = float(mean)
    figures["vddf_ripple_mv"] = float(np.ptp(after["v(vddf)"])) * 1e3
    figures["idd_two_ma"] = -float(np.mean(before["i(vdd)"])) * 1e3 - 2 * buffers.IB * 1e3
    return figures


def detector_figures(folder, f0, vdd):
    """Whether both squarers square every period before the step, and where they do, the skew of DL's squarer
    against DA's, the XOR's phase against the applied lead on either side of the threshold, whether each
    reading falls on the side of the threshold that the applied lead does, and each input's admittance at f0
    while the squarers run. The deck writes the detector's threshold as v(threshold) in radians and steps the
    lead an equal amount above and below it less the corner's skew."""
    path = Path(folder) / "decision.txt"
    t, columns = waveform.read_wrdata(path, ["v(src_a)", "v(src_l)", "v(da)", "v(dl)", "v(lead)", "i(vdd)",
                                             "v(threshold)", "v(a)", "v(l)", "i(vac_a)", "i(vac_l)"])
    window = buffers.WINDOW_CYCLES / f0
    ends = (buffers.DETECTOR_SETTLE, buffers.DETECTOR_SETTLE + buffers.DETECTOR_SEGMENT)
    if t[-1] < ends[-1] - 1e-12:
        raise BenchError(f"{path}: the run stops at {t[-1]:.4g} s, before the second decision at {ends[-1]:.4g} s")
    # both squarers must square every period before the step; where one does not, only that is measured
    figures = {"periods": buffers.SQUARE_CYCLES}
    squared = True
    for net in ("da", "dl"):
        net_squared, figures[f"edges_{net}"], _ = squaring(t, columns[f"v({net})"], f0, ends[0] - 0.25 / f0, vdd)
        squared = squared and net_squared
    figures["squares"] = 1.0 if squared else 0.0
    if not squared:
        return figures

    errors, skews = [], []
    for end, side in zip(ends, ("above", "below")):
        # at 1.9 GHz A crosses zero rising at each end, so the window ends a quarter period early
        stop = end - 0.25 / f0
        span_t, span = _segment(t, columns, stop - window - 0.2 / f0, stop, path)
        for net in ("v(da)", "v(dl)"):
            _swinging(span[net], vdd, f"{path} ({side}) {net}")
        applied = math.degrees(float(np.mean(span["v(lead)"])))
        try:
            source = waveform.edge_delay(span_t, span["v(src_a)"], span["v(src_l)"], f0, buffers.WINDOW_CYCLES)
            squared = waveform.edge_delay(span_t, span["v(da)"], span["v(dl)"], f0, buffers.WINDOW_CYCLES)
            phase, sign = waveform.xor_phase(span_t, span["v(da)"], span["v(dl)"], f0, buffers.WINDOW_CYCLES)
        except waveform.WaveformError as problem:
            raise BenchError(f"{path} ({side}): {problem}") from None
        # the sources' own edges give the applied lead; delays are lags, so a lead is minus the delay,
        # taken from -180 to 180 degrees as the XOR's signed reading is
        lead = (180 - source) % 360 - 180
        reading = sign * phase
        errors.append((reading - lead + 180) % 360 - 180)
        skews.append((180 - squared - lead) % 360 - 180)
        figures[f"lead_{side}_deg"] = lead
        figures[f"reading_{side}_deg"] = reading
        if abs(lead - applied) > 0.05:
            raise BenchError(f"{path} ({side}): the sources lead by {lead:.3f} degrees, not the {applied:.3f} applied")
        if side == "above":
            for node in ("a", "l"):
                conductance, capacitance = input_admittance(span_t, span[f"v({node})"], -span[f"i(vac_{node})"],
                                                            f0, buffers.WINDOW_CYCLES, f"{path} {node.upper()}")
                figures[f"g_{node}_high_us"] = conductance * 1e6
                figures[f"c_{node}_high_ff"] = capacitance * 1e15
    thresholds = np.degrees(columns["v(threshold)"])
    if np.ptp(thresholds) > 1e-9:
        raise BenchError(f"{path}: v(threshold) moves by {np.ptp(thresholds):.3g} degrees")
    threshold = float(thresholds[0])
    figures["centre_deg"] = 0.5 * (figures["lead_above_deg"] + figures["lead_below_deg"])
    for side in ("above", "below"):
        figures[f"decision_{side}"] = 1.0 if figures[f"reading_{side}_deg"] > threshold else 0.0
    figures["threshold_deg"] = threshold
    figures["error_deg"] = max(errors, key=abs)
    settled = (t >= ends[0] - window) & (t <= ends[0])
    figures["idd_ma"] = (-float(np.mean(columns["i(vdd)"][settled])) - 2 * buffers.IB) * 1e3
    figures["skew_deg"] = float(np.mean(skews))
    figures["decisions_right"] = 1.0 if figures["decision_above"] == 1.0 and figures["decision_below"] == 0.0 else 0.0
    return figures


def _phasor(columns, name):
    value = complex(columns[f"{name}_re"][0], columns[f"{name}_im"][0])
    if value == 0 or not np.isfinite(value):
        raise BenchError(f"the AC run gives {name} = {value}")
    return value


def integrated_noise(frequency, spectrum):
    """Root of the integral of a noise density in V per root Hz over its frequency points, by the trapezoid rule."""
    frequency, spectrum = np.asarray(frequency, dtype=float), np.asarray(spectrum, dtype=float)
    if frequency.size < 2 or frequency.shape != spectrum.shape:
        raise BenchError("a noise spectrum needs two or more points with one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum)) and np.all(spectrum >= 0)):
        raise BenchError("a noise spectrum holds a point that is not a finite, positive number")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("a noise spectrum's frequencies must rise")
    return float(math.sqrt(np.trapezoid(spectrum ** 2, frequency)))


def jitter(noise_v, amplitude_v, frequency):
    """Rms jitter in seconds of a sine of the given peak crossing zero with the given rms noise on it."""
    if not (noise_v >= 0 and amplitude_v > 0 and frequency > 0):
        raise BenchError(f"jitter needs a noise of 0 or more and a positive amplitude and frequency, not "
                         f"{noise_v}, {amplitude_v} and {frequency}")
    return noise_v / (2 * math.pi * frequency * amplitude_v)


def noise_figures(folder, f0, vin_pk, temperature):
    """Noise at each buffer's last differential stage over the band, referred to the arm's node through
    the gain at f0, and the jitter of each output in ps and degrees for the arm's amplitude at vin_pk;
    beside it the same from a 200 ohm resistor alone over the chain's own noise bandwidth."""
    folder = Path(folder)
    names = [f"{name}_{part}" for name in ("qa", "ia", "cq", "ci") for part in ("re", "im")]

    # the one AC point is a single row, fewer than read_wrdata takes, so gain.txt is read here
    path = folder / "gain.txt"
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    header = [name.lower() for name in lines[0]] if lines else []
    if header[:1] != ["frequency"] or any(name not in header for name in names):
        raise BenchError(f"{path}: the header must name frequency and {' '.join(names)}")
    if len(lines) != 2 or len(lines[1]) != len(header):
        raise BenchError(f"{path}: expected one row of {len(header)} values under the header")
    try:
        row = [float(word) for word in lines[1]]
    except ValueError:
        raise BenchError(f"{path}: not a number in {' '.join(lines[1])}") from None
    gains = {name: [row[header.index(name)]] for name in names}

    figures = {}
    for arm, node in (("q", "qa"), ("i", "ia")):
        arm_gain = abs(_phasor(gains, node))
        chain_gain = abs(_phasor(gains, f"c{arm}")) / arm_gain
        frequency, spectrum = waveform.read_wrdata(folder / f"noise_{arm}.txt", ["onoise_spectrum"])
        output = integrated_noise(frequency, spectrum["onoise_spectrum"])
        referred = output / chain_gain
        amplitude = vin_pk * arm_gain
        seconds = jitter(referred, amplitude, f0)
        # the chain's own noise bandwidth from its gain over the band, and a 200 ohm source alone over it
        sweep, chain = waveform.read_wrdata(folder / "chain.txt", [f"h{arm}"])
        gain = chain[f"h{arm}"]
        bandwidth = integrated_noise(sweep, gain) ** 2 / float(np.interp(f0, sweep, gain)) ** 2
        resistor = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * buffers.R_SOURCE * bandwidth)
        figures[f"bandwidth_{arm}_ghz"] = bandwidth / 1e9
        figures[f"hand_jitter_{arm}_ps"] = jitter(resistor, amplitude, f0) * 1e12
        figures[f"noise_{node}_uv"] = referred * 1e6
        figures[f"jitter_{arm}_ps"] = seconds * 1e12
        figures[f"jitter_{arm}_deg"] = seconds * f0 * 360
        figures[f"amplitude_{node}_mv"] = amplitude * 1e3
    return figures


def _environment(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set (this runs as the bench's post script under signoff)")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} = {value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m andros.benches",
                                     description="print the figures of a block bench from what its deck wrote")
    parser.add_argument("bench", choices=["arms", "sibuf", "sibuf_ripple", "sibuf_start", "detector", "noise"])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder: give --folder or set SIGNOFF_DIR")
        if args.bench == "arms":
            figures = arms_figures(folder, _environment("SIGNOFF_F0"), _environment("SIGNOFF_F_LOW"),
                                   _environment("SIGNOFF_F_HIGH"))
        elif args.bench == "sibuf":
            figures = sweep_figures(folder, {name: _environment(f"SIGNOFF_{name.upper()}")
                                             for name in ("f0", "f_low", "f_high")}, _environment("SIGNOFF_VDD"))
        elif args.bench == "sibuf_ripple":
            figures = ripple_figures(folder, _environment("SIGNOFF_F0"), _environment("SIGNOFF_RIPPLE_F"),
                                     _environment("SIGNOFF_VDD"))
        elif args.bench == "sibuf_start":
            figures = start_figures(folder, _environment("SIGNOFF_F0"), _environment("SIGNOFF_VDD"))
        elif args.bench == "detector":
            figures = detector_figures(folder, _environment("SIGNOFF_F0"), _environment("SIGNOFF_VDD"))
        else:
            figures = noise_figures(folder, _environment("SIGNOFF_F0"), _environment("SIGNOFF_VIN_PK"),
                                    _environment("SIGNOFF_TEMP"))
    except AndrosError as problem:
        print(f"andros.benches: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

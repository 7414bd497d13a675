import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from andros import AndrosError

SAMPLES_PER_PERIOD = 64
RESAMPLING = 4
LENGTH_TOLERANCE = 1e-9
THRESHOLD_TOLERANCE = 1e-9
ZERO_FUNDAMENTAL = 1e-9
SCALES = ("time", "frequency")


class WaveformError(AndrosError):
    """A waveform file or record that cannot be measured."""


@dataclass(frozen=True)
class Harmonics:
    """The DC term and the peak phasors of harmonics 1 to count, keyed by harmonic number."""

    dc: float
    phasors: dict

    def fundamental(self, what="x"):
        """The first-harmonic phasor, refused below 1e-9 of the summed magnitudes of all terms."""
        scale = abs(self.dc) + sum(abs(phasor) for phasor in self.phasors.values())
        fundamental = self.phasors[1]
        if abs(fundamental) <= ZERO_FUNDAMENTAL * scale:
            raise WaveformError(f"the fundamental of {what} is zero ({abs(fundamental):.3g} against {scale:.3g})")
        return fundamental

    def distortion(self, harmonic):
        """|Xk| / |X1| for harmonic k."""
        if harmonic not in self.phasors:
            raise WaveformError(f"harmonic {harmonic} was not measured (harmonics 1 to {max(self.phasors)} were)")
        return abs(self.phasors[harmonic]) / abs(self.fundamental())


@dataclass(frozen=True)
class EdgePhase:
    """Lead of b over a in degrees, with the four edge spacings, their least and their greatest."""

    phase: float
    spacings: tuple
    least: float
    greatest: float


# wrdata files

def read_wrdata(path, columns):
    """The scale and the named vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale is the first column, time for a transient or frequency for an AC sweep."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise WaveformError(f"waveform file {path} is not text") from None
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"waveform file {path} is empty")

    # header
    _, names = numbered[0]
    if all(_is_number(word) for word in names):
        raise WaveformError(f"{path} has no header line of vector names (set wr_vecnames before wrdata)")
    names = [name.lower() for name in names]
    if names[0] not in SCALES:
        raise WaveformError(f"{path}: the first column is {names[0]}, not {' or '.join(SCALES)}")

    # ngspice repeats the scale before each vector without wr_singlescale, and the name of a complex vector
    for name in names:
        if names.count(name) > 1:
            raise WaveformError(f"{path}: {name} appears more than once in the header "
                                "(set wr_singlescale, and write complex vectors as vr() and vi())")
    missing = [column for column in columns if column.lower() not in names]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (it holds {' '.join(names[1:])})")

    # rows
    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value not finite in {' '.join(words)}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} has {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    scale = data[:, 0]
    backwards = np.flatnonzero(np.diff(scale) <= 0)
    if backwards.size:
        number = numbered[backwards[0] + 2][0]
        raise WaveformError(f"{path}:{number}: {names[0]} does not increase")
    return scale, {column: data[:, names.index(column.lower())] for column in columns}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# records and windows

def _record(t, x, what="x"):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise WaveformError(f"time and {what} must be vectors of one length (shapes {t.shape} and {x.shape})")
    if t.size < 2:
        raise WaveformError(f"the record of {what} has {t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise WaveformError(f"the record of {what} holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WaveformError(f"time does not increase strictly in the record of {what}")
    return t, x


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise WaveformError(f"{what} must be a whole number of 1 or more, not {value!r}")
    return int(value)


def _window(t, x, frequency, cycles, harmonic=1, what="x"):
    """The last cycles periods of the record, starting on an interpolated sample.

    Fails when the record is shorter, or when any step in the window is longer than
    1/64 of the period of the given harmonic."""
    t, x = _record(t, x, what)
    cycles = _whole(cycles, "cycles")
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency {frequency!r} must be finite and positive")
    period = 1 / frequency
    start = t[-1] - cycles * period
    if start < t[0] - LENGTH_TOLERANCE * period:
        raise WaveformError(f"the record of {what} spans {(t[-1] - t[0]) / period:.6g} periods, "
                            f"{cycles} are needed")
    start = max(start, t[0])

    first = np.searchsorted(t, start, side="right")
    step = np.max(np.diff(t[max(first - 1, 0):]))
    limit = period / (harmonic * SAMPLES_PER_PERIOD)
    if step > limit * (1 + LENGTH_TOLERANCE):
        raise WaveformError(f"the record of {what} has a step of {step:.4g} s in the last {cycles} periods, "
                            f"longer than 1/{SAMPLES_PER_PERIOD} of the period of harmonic {harmonic} "
                            f"({limit:.4g} s)")
    window_t = np.concatenate(([start], t[first:]))
    window_x = np.concatenate(([np.interp(start, t, x)], x[first:]))
    return window_t, window_x


# harmonics

def harmonics(t, x, frequency, cycles, count=5):
    """DC term and peak phasors of harmonics 1 to count over the last cycles periods.

    x is the sum of dc and |Xk| cos(k w t + arg Xk) with t the record's own time. The record is
    interpolated linearly onto a uniform grid of four points for each sample in the window."""
    count = _whole(count, "count")
    window_t, window_x = _window(t, x, frequency, cycles, count)
    span = window_t[-1] - window_t[0]
    points = RESAMPLING * window_t.size
    grid = window_t[0] + span * np.arange(points) / points
    values = np.interp(grid, window_t, window_x)
    omega = 2 * math.pi * frequency
    phasors = {k: complex(2 * np.mean(values * np.exp(-1j * k * omega * grid))) for k in range(1, count + 1)}
    return Harmonics(float(np.mean(values)), phasors)


def describing_impedance(t, v, i, frequency, cycles):
    """Z1 = V1 / I1 from the port voltage and the current into the port.

    The result holds z (Z1 in ohm), inductance (Im(Z1) / (2 pi f) in henry), v1 (|V1| in volt,
    peak) and the voltage's distortion h2 = |V2| / |V1| and h3 = |V3| / |V1|."""
    voltage = harmonics(t, v, frequency, cycles, 3)
    current = harmonics(t, i, frequency, cycles, 1)
    fundamental = voltage.fundamental("the port voltage")
    impedance = fundamental / current.fundamental("the port current")
    return {"z": impedance, "inductance": impedance.imag / (2 * math.pi * frequency), "v1": abs(fundamental),
            "h2": voltage.distortion(2), "h3": voltage.distortion(3)}


# edges

def _crossings(t, x, level, rising):
    above = x >= level
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    share = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + share * (t[index + 1] - t[index])


def crossings(t, x, level, rising):
    """Times at which x crosses level upwards (rising) or downwards, interpolated linearly.

    A sample equal to level counts as above it."""
    t, x = _record(t, x)
    times = _crossings(t, x, level, rising)
    if times.size == 0:
        raise WaveformError(f"x never crosses {level:g} {'rising' if rising else 'falling'}")
    return times


def full_edges(t, x, low, high):
    """Times at which x rises through high after it was last below low, interpolated linearly.

    A rise that turns back before it passes high, or a fall that stops above low, is no edge."""
    t, x = _record(t, x)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise WaveformError(f"the levels of a full edge must be finite with low below high, not {low!r} and {high!r}")
    state = np.where(x > high, 1, np.where(x < low, -1, 0))
    marked = np.flatnonzero(state)
    rises = marked[1:][(state[marked[:-1]] == -1) & (state[marked[1:]] == 1)]
    share = (high - x[rises - 1]) / (x[rises] - x[rises - 1])
    return t[rises - 1] + share * (t[rises] - t[rises - 1])


def squared_from(edges, start, end, frequency):
    """The earliest time from which every period up to end holds exactly one of the rising edges given, or
    None when even the last period has none.

    Each edge must follow the one before it, and end the last, by half to one and a half periods; edges
    before start are not looked at, so start is returned when the whole span is squared."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency {frequency!r} must be finite and positive")
    if not (math.isfinite(start) and math.isfinite(end) and start < end):
        raise WaveformError(f"the span from {start!r} to {end!r} s is empty or not finite")
    period = 1 / frequency
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise WaveformError("the edge times must be a vector of finite times")
    edges = np.sort(edges[(edges >= start) & (edges <= end)])
    if edges.size == 0 or end - edges[-1] > 1.5 * period:
        return None
    gaps = np.diff(edges)
    wrong = np.flatnonzero((gaps < 0.5 * period) | (gaps > 1.5 * period))
    if wrong.size:
        return float(edges[wrong[-1] + 1])
    return float(start) if edges[0] - start <= 1.5 * period else float(edges[0])


def _time_above(t, x, level):
    first, second = x[:-1] - level, x[1:] - level
    high, low = np.maximum(first, second), np.minimum(first, second)
    share = np.where(low >= 0, 1.0, np.where(high <= 0, 0.0, high / np.where(high > low, high - low, 1.0)))
    return np.sum(share * np.diff(t))


def _threshold(window_t, window_x, cycles, what):
    low, high = np.min(window_x), np.max(window_x)
    swing = high - low
    if swing == 0:
        raise WaveformError(f"{what} is constant at {low:g} in the last {cycles} periods and never crosses a level")
    half = (window_t[-1] - window_t[0]) / 2
    while high - low > THRESHOLD_TOLERANCE * swing:
        level = (low + high) / 2
        if _time_above(window_t, window_x, level) > half:
            low = level
        else:
            high = level
    level = (low + high) / 2

    # a record that has not settled can also fail here when an edge sits on the start of the window
    return _edges(window_t, window_x, cycles, f"{what} at its 50 % duty level", level=level)


def duty_threshold(t, x, frequency, cycles):
    """The level above which x spends exactly half of the last cycles periods, to 1e-9 of its swing.

    Fails unless x crosses that level exactly once rising and once falling a period."""
    window_t, window_x = _window(t, x, frequency, cycles)
    return _threshold(window_t, window_x, cycles, "x")[0]


def _mean_position(times, frequency):
    degrees = 360 * frequency * times
    degrees = degrees[0] + (degrees - degrees[0] + 180) % 360 - 180
    return np.mean(degrees) % 360


def four_edge_phase(t, a, b, frequency, cycles):
    """Lead of b over a from all four edges, each waveform at its own 50 % duty threshold.

    Each edge's position in the period is averaged over the last cycles periods. The spacings are
    the intervals in degrees, taken forward modulo 360, in the order the edges follow when b leads:

    ===  ==========================  ===========================
    k    spacing                     lead of b over a
    ===  ==========================  ===========================
    1    b rising to a rising        spacing 1
    2    a rising to b falling       180 minus spacing 2
    3    b falling to a falling      spacing 3
    4    a falling to next b rising  180 minus spacing 4
    ===  ==========================  ===========================

    phase is the mean of the four leads, positive when b leads a, so that b leading by 90 degrees
    gives 90 for the phase and for every spacing. least and greatest are taken over the spacings.
    Note that at a 50 % duty threshold the rising and falling edges of a periodic waveform lie half
    a period apart, so spacing 3 equals spacing 1 and spacing 4 equals spacing 2."""
    window_t, window_a = _window(t, a, frequency, cycles, what="a")
    _, window_b = _window(t, b, frequency, cycles, what="b")
    _, a_rising, a_falling = _threshold(window_t, window_a, cycles, "a")
    _, b_rising, b_falling = _threshold(window_t, window_b, cycles, "b")

    positions = [_mean_position(times, frequency) for times in (b_rising, a_rising, b_falling, a_falling)]
    spacings = tuple(float((positions[(k + 1) % 4] - positions[k]) % 360) for k in range(4))
    leads = np.array([spacings[0], 180 - spacings[1], spacings[2], 180 - spacings[3]])
    leads = leads[0] + (leads - leads[0] + 180) % 360 - 180
    phase = float(np.mean(leads) + 180) % 360 - 180
    return EdgePhase(phase, spacings, min(spacings), max(spacings))


# duty, delay and spacings

def _forward(degrees):
    """Degrees taken modulo 360 into [0, 360).

    An edge that coincides with another to rounding can fall just before it, so values within
    1e-9 of a period below 360 are read as 0."""
    degrees = np.mod(degrees, 360)
    return np.where(degrees >= 360 * (1 - LENGTH_TOLERANCE), 0.0, degrees)


def _edges(window_t, window_x, cycles, what, level=None, where=None):
    if where is None:
        where = f"the last {cycles} periods"
    if level is None:
        low, high = np.min(window_x), np.max(window_x)
        if low == high:
            raise WaveformError(f"{what} is constant at {low:g} in {where} and never crosses a level")
        level = (low + high) / 2
    rising = _crossings(window_t, window_x, level, True)
    falling = _crossings(window_t, window_x, level, False)
    if rising.size != cycles or falling.size != cycles:
        raise WaveformError(f"{what} crosses {level:.6g} {rising.size} times rising and {falling.size} times "
                            f"falling in {where}, expected {cycles} of each")
    return level, rising, falling


def _time_high(window_t, high, events):
    """Time for which a state that starts high or low and toggles at each event is high."""
    bounds = np.concatenate(([window_t[0]], np.sort(events), [window_t[-1]]))
    durations = np.diff(bounds)
    states = (np.arange(durations.size) % 2 == 1) != bool(high)
    return float(np.sum(durations[states]))


def _levels(levels):
    if levels is None:
        return None, None
    try:
        level_a, level_b = (float(level) for level in levels)
    except (TypeError, ValueError):
        raise WaveformError(f"levels must be a pair of numbers (level_a, level_b), not {levels!r}") from None
    if not (math.isfinite(level_a) and math.isfinite(level_b)):
        raise WaveformError(f"levels {levels!r} must be finite")
    return level_a, level_b


def _span(t, x, frequency, start, cycles, what):
    """cycles periods of the record from start, with both ends on interpolated samples."""
    t, x = _record(t, x, what)
    cycles = _whole(cycles, "cycles")
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency {frequency!r} must be finite and positive")
    if isinstance(start, bool) or not isinstance(start, numbers.Real) or not math.isfinite(start):
        raise WaveformError(f"start {start!r} must be a finite time")
    period = 1 / frequency
    end = start + cycles * period
    if start < t[0] - LENGTH_TOLERANCE * period or end > t[-1] + LENGTH_TOLERANCE * period:
        raise WaveformError(f"the record of {what} runs from {t[0]:.6g} s to {t[-1]:.6g} s and does not hold "
                            f"the {cycles} periods from {start:.6g} s to {end:.6g} s")
    end = min(end, t[-1])
    inside = t < end
    return _window(np.append(t[inside], end), np.append(x[inside], np.interp(end, t, x)), frequency, cycles,
                   what=what)


def duty_cycle(t, x, frequency, cycles):
    """Fraction of the last cycles periods for which x lies at or above the midpoint of its own swing.

    The midpoint is the mean of the least and the greatest value in the window, and the time above it
    is taken between interpolated crossings. Fails unless x crosses the midpoint exactly once rising
    and once falling a period."""
    window_t, window_x = _window(t, x, frequency, cycles)
    level, rising, falling = _edges(window_t, window_x, cycles, "x")
    high = _time_high(window_t, window_x[0] >= level, np.concatenate((rising, falling)))
    return high / (window_t[-1] - window_t[0])


def edge_delay(t, x, y, frequency, cycles):
    """Mean delay in degrees, from 0 to under 360, from each rising edge of x to the next rising edge of y.

    Each waveform crosses the midpoint of its own swing in the last cycles periods, exactly once
    rising and once falling a period. The next edge of y after the last edge of x lies beyond the
    record, so that delay is taken from the last edge of y, modulo the period."""
    window_t, window_x = _window(t, x, frequency, cycles, what="x")
    _, window_y = _window(t, y, frequency, cycles, what="y")
    _, x_rising, _ = _edges(window_t, window_x, cycles, "x")
    _, y_rising, _ = _edges(window_t, window_y, cycles, "y")
    delays = _forward(360 * frequency * (_next_edges(y_rising, x_rising, 1 / frequency) - x_rising))
    delays = delays[0] + (delays - delays[0] + 180) % 360 - 180
    return float(_forward(np.mean(delays)))


def _next_edges(candidates, times, period):
    """The first candidate at or after each time, or the last candidate moved on by whole periods."""
    index = np.searchsorted(candidates, times, side="left")
    found = index < candidates.size
    beyond = times + (candidates[-1] - times) % period
    return np.where(found, candidates[np.minimum(index, candidates.size - 1)], beyond)


def spacings_by_cycle(t, a, b, frequency, start, cycles, levels=None):
    """The four edge spacings of b against a in degrees, one row for each of cycles periods from start.

    The spacings are those of four_edge_phase, in its order, each from an edge to the next edge of
    the other kind and taken forward modulo 360. Row k starts each spacing at the kth edge of its kind
    in the span, and an edge that ends a spacing may lie after the span. Each waveform crosses the
    midpoint of its own swing in the span, or level_a and level_b from levels=(level_a, level_b),
    exactly once rising and once falling a period. Returns an array of shape (cycles, 4)."""
    level_a, level_b = _levels(levels)
    window_t, window_a = _span(t, a, frequency, start, cycles, "a")
    _, window_b = _span(t, b, frequency, start, cycles, "b")
    where = f"the {cycles} periods from {start:.6g} s"
    level_a, a_rising, a_falling = _edges(window_t, window_a, cycles, "a", level_a, where)
    level_b, b_rising, b_falling = _edges(window_t, window_b, cycles, "b", level_b, where)

    # edges after the span end the last row's spacings
    t, a = _record(t, a, "a")
    _, b = _record(t, b, "b")
    end = window_t[-1]
    following = []
    for x, level, rising, inside in ((a, level_a, True, a_rising), (b, level_b, False, b_falling),
                                     (a, level_a, False, a_falling), (b, level_b, True, b_rising)):
        later = _crossings(t, x, level, rising)
        following.append(np.concatenate((inside, later[later > end])))

    period = 1 / frequency
    starts = (b_rising, a_rising, b_falling, a_falling)
    columns = [_forward(360 * frequency * (_next_edges(following[k], starts[k], period) - starts[k]))
               for k in range(4)]
    return np.column_stack(columns)


def quiet_phase(t, records, frequency, start, end):
    """The point in the period, as a fraction from 0 to under 1 of time times frequency, furthest from every
    crossing of each record between start and end; records are (x, level) pairs.

    A span of whole periods that starts there has no edge near either end, so that jitter cannot move an
    edge from one end of it to the other."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"frequency {frequency!r} must be finite and positive")
    phases = []
    for x, level in records:
        t_x, x = _record(t, x)
        inside = (t_x >= start) & (t_x <= end)
        for rising in (True, False):
            times = _crossings(t_x[inside], x[inside], level, rising)
            if times.size == 0:
                raise WaveformError(f"a record never crosses {level:g} {'rising' if rising else 'falling'} "
                                    f"from {start:.6g} to {end:.6g} s")
            phases.append(float(_mean_position(times, frequency)) / 360)
    phases = np.sort(phases)
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    widest = int(np.argmax(gaps))
    return float(np.mod(phases[widest] + gaps[widest] / 2, 1.0))


def spacing_change(reference, disturbed):
    """Largest change in degrees of each spacing of disturbed against the mean of that spacing in reference.

    Both are arrays of shape (cycles, 4) from spacings_by_cycle. Every change is taken in the range
    -180 to 180 degrees, so that a spacing near 0 compares with one near 360. Returns the four
    largest absolute changes as a tuple and their greatest."""
    reference = _spacing_rows(reference, "reference")
    disturbed = _spacing_rows(disturbed, "disturbed")
    unwrapped = reference[0] + (reference - reference[0] + 180) % 360 - 180
    changes = np.abs((disturbed - np.mean(unwrapped, axis=0) + 180) % 360 - 180)
    largest = tuple(float(change) for change in np.max(changes, axis=0))
    return largest, max(largest)


def _spacing_rows(spacings, what):
    try:
        spacings = np.asarray(spacings, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"the {what} spacings are not numbers") from None
    if spacings.ndim != 2 or spacings.shape[1] != 4 or spacings.shape[0] < 1:
        raise WaveformError(f"the {what} spacings must have shape (cycles, 4) with cycles 1 or more, "
                            f"not {spacings.shape}")
    if not np.all(np.isfinite(spacings)):
        raise WaveformError(f"the {what} spacings hold a value that is not finite")
    return spacings


def xor_phase(t, a, b, frequency, cycles, levels=None):
    """Phase of b against a in degrees, from 0 to 180, from the duty of the XOR of the two squared waveforms.

    Each waveform is high at or above the midpoint of its own swing in the last cycles periods, or
    above level_a and level_b from levels=(level_a, level_b), and must cross it exactly once rising
    and once falling a period. The phase is 180 times the fraction of the window for which exactly
    one of them is high. Returns (phase, sign), with sign +1 when the mean rising edge of b leads
    that of a by 0 to under 180 degrees and -1 otherwise."""
    level_a, level_b = _levels(levels)
    window_t, window_a = _window(t, a, frequency, cycles, what="a")
    _, window_b = _window(t, b, frequency, cycles, what="b")
    level_a, a_rising, a_falling = _edges(window_t, window_a, cycles, "a", level_a)
    level_b, b_rising, b_falling = _edges(window_t, window_b, cycles, "b", level_b)

    high = (window_a[0] >= level_a) != (window_b[0] >= level_b)
    events = np.concatenate((a_rising, a_falling, b_rising, b_falling))
    phase = 180 * _time_high(window_t, high, events) / (window_t[-1] - window_t[0])
    lead = (_mean_position(a_rising, frequency) - _mean_position(b_rising, frequency) + 180) % 360 - 180
    return float(phase), 1 if lead >= 0 else -1

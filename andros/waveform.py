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
    rising = _crossings(window_t, window_x, level, True)
    falling = _crossings(window_t, window_x, level, False)
    if rising.size != cycles or falling.size != cycles:
        raise WaveformError(f"{what} crosses its 50 % duty level {level:.6g} {rising.size} times rising and "
                            f"{falling.size} times falling in the last {cycles} periods, expected {cycles} of each")
    return level, rising, falling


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

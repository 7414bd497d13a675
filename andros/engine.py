import functools
import math
from dataclasses import dataclass

import mpmath
import numpy as np
import sympy as sp
from scipy.optimize import brentq

from andros import AndrosError

# reflection parameter A searched from -40 to -0.5 dB, PGD inductor scale from 0.1 to 10
A_DB_GRID = np.arange(-40.0, -0.5 + 1e-9, 0.25)
SCALE_GRID = np.geomspace(0.1, 10.0, 401)
BAND_POINTS = 201
PHASE_TOLERANCE_DEG = 1e-6
# group delay at f0 times omega0
GD_TOLERANCE = 1e-9


class EngineError(AndrosError):
    """A shifter target that the network cannot reach, with the condition that failed."""


omega = sp.Symbol("omega", positive=True)
omega0 = sp.Symbol("omega0", positive=True)
r0 = sp.Symbol("R0", positive=True)
reflection = sp.Symbol("A", positive=True)
scale = sp.Symbol("x", positive=True)

# gyrator model: series and parallel loss as 1/Q at f0, port capacitance, loop delay
g_series, g_parallel, c_port, tau = sp.symbols("g_s g_p C_port tau", nonnegative=True)
MODEL_SYMBOLS = (g_series, g_parallel, c_port, tau)

# element symbols by role
ROLE_SYMBOLS = {role: sp.Symbol(role, positive=True) for role in ("ngd_r", "ngd_l", "ngd_c", "pgd_l", "pgd_c")}


@dataclass(frozen=True)
class InductorModel:
    q_series: float = math.inf
    q_parallel: float = math.inf
    c_port: float = 0.0
    tau: float = 0.0

    @property
    def ideal(self):
        return math.isinf(self.q_series) and math.isinf(self.q_parallel) and self.c_port == 0 and self.tau == 0

    def numbers(self):
        return (1 / self.q_series, 1 / self.q_parallel, self.c_port, self.tau)


@dataclass(frozen=True)
class Target:
    phi0_deg: float
    f0: float
    f_low: float
    f_high: float
    r0: float
    offset_deg: float = 0.0
    flatness_max_deg: float = math.inf
    s21_min_db: float = -math.inf
    rl_min_db: float = -math.inf
    inductor: InductorModel = InductorModel()

    @property
    def form(self):
        if not -180 < self.phi0_deg < 180:
            raise EngineError(f"phi0 = {self.phi0_deg:+g} degrees is outside -180 to +180 degrees")
        if self.phi0_deg < 0:
            return "pi"
        if self.phi0_deg > 0:
            return "tee"
        raise EngineError("phi0 = 0 selects no form (negative gives the pi form, positive the tee form)")

    def check(self):
        """Refuse a target whose phase leaves its form's half-plane, or a band without f0."""
        form = self.form
        if not self.f_low < self.f0 < self.f_high:
            raise EngineError(f"band {self.f_low:g} to {self.f_high:g} Hz does not hold f0 = {self.f0:g} Hz")
        inside = -180 < self.phase_deg < 0 if form == "pi" else 0 < self.phase_deg < 180
        if not inside:
            raise EngineError(f"phase target {self.phase_deg:+g} degrees (phi0 {self.phi0_deg:+g}, offset "
                              f"{self.offset_deg:+g}) leaves the {form} form's range of "
                              f"{'-180 to 0' if form == 'pi' else '0 to +180'} degrees")

    @property
    def elements_words(self):
        return "ideal elements" if self.inductor.ideal else "this gyrator model"

    @property
    def phase_deg(self):
        return self.phi0_deg + self.offset_deg

    @property
    def omega0(self):
        return 2 * math.pi * self.f0


# ladder

def inductor(value):
    s = sp.I * omega
    core = (s * value + g_series * omega0 * value) * sp.exp(s * tau)
    return 1 / (1 / core + g_parallel / (omega0 * value) + s * c_port)


def capacitor(value):
    return 1 / (sp.I * omega * value)


def ngd_cell(v):
    return [("shunt", v["ngd_r"] + inductor(v["ngd_l"]) + capacitor(v["ngd_c"]))]


def pgd_pi_cell(v):
    return [("shunt", capacitor(v["pgd_c"])), ("series", inductor(v["pgd_l"])), ("shunt", capacitor(v["pgd_c"]))]


def pgd_tee_cell(v):
    return [("series", capacitor(v["pgd_c"])), ("shunt", inductor(v["pgd_l"])), ("series", capacitor(v["pgd_c"]))]


CELLS = {"ngd": ngd_cell, "pgd_pi": pgd_pi_cell, "pgd_tee": pgd_tee_cell}
FORMS = {"pi": ("ngd", "pgd_pi", "ngd"), "tee": ("ngd", "pgd_tee", "ngd")}

# element names of the topology description, andros/templates/shifter_ideal.spice.j2, for each role
ELEMENTS = {
    "pi": {"RN": "ngd_r", "CN": "ngd_c", "LN": "ngd_l", "CP": "pgd_c", "LP": "pgd_l"},
    "tee": {"RN": "ngd_r", "CN": "ngd_c", "LN": "ngd_l", "CS": "pgd_c", "LT": "pgd_l"},
}


def abcd(ladder):
    matrix = sp.eye(2)
    for kind, impedance in ladder:
        if kind == "series":
            section = sp.Matrix([[1, impedance], [0, 1]])
        elif kind == "shunt":
            section = sp.Matrix([[1, 0], [1 / impedance, 1]])
        else:
            raise EngineError(f"ladder section {kind!r} is neither series nor shunt")
        matrix = matrix * section
    return matrix


def s_parameters(matrix):
    a, b, c, d = matrix
    denominator = a + b / r0 + c * r0 + d
    return {
        "s11": (a + b / r0 - c * r0 - d) / denominator,
        "s21": 2 / denominator,
        "s22": (-a + b / r0 - c * r0 + d) / denominator,
    }


def group_delay(s21, ds21):
    """-dphi/domega of S21, from S21 and its derivative in omega."""
    return -(ds21 / s21).imag


def closed_form(form):
    """The paper's element values (section V, equations 56, 57 and 66 to 68) as functions of A and x."""
    k = sp.sqrt((1 + reflection) / (1 - reflection))
    values = {
        "ngd_r": r0 * (1 - reflection) / (2 * reflection),
        "ngd_l": r0 * k / (8 * reflection**2 * omega0),
        "ngd_c": 8 * reflection**2 / (r0 * omega0 * k),
    }
    lp = r0 * k / omega0
    cp = 1 / (k * r0 * omega0)
    if form == "pi":
        values["pgd_l"] = scale * lp
        values["pgd_c"] = cp
    else:
        # low-pass to high-pass transform of the dual tee
        values["pgd_l"] = scale * r0**2 / (omega0**2 * lp)
        values["pgd_c"] = 1 / (omega0**2 * r0**2 * cp)
    return values


class Model:
    """Lambdified S-parameters of one form, of its whole ladder and of each cell alone."""

    def __init__(self, form):
        if form not in FORMS:
            raise EngineError(f"unknown form {form!r} (known: {', '.join(FORMS)})")
        self.form = form
        roles = dict(ROLE_SYMBOLS)
        arguments = (omega, *ROLE_SYMBOLS.values(), r0, omega0, *MODEL_SYMBOLS)
        self.networks = {"shifter": [section for cell in FORMS[form] for section in CELLS[cell](roles)]}
        for cell in dict.fromkeys(FORMS[form]):
            self.networks[cell] = CELLS[cell](roles)
        self.numeric = {}
        self.precise = {}
        for name, ladder in self.networks.items():
            parameters = s_parameters(abcd(ladder))
            parameters["ds21"] = sp.diff(parameters["s21"], omega)
            expressions = [parameters[key] for key in ("s11", "s21", "s22", "ds21")]
            self.numeric[name] = sp.lambdify(arguments, expressions, modules="numpy", cse=True)
            self.precise[name] = sp.lambdify(arguments, expressions, modules="mpmath", cse=True)
        values = closed_form(form)
        self.values_numeric = sp.lambdify((reflection, scale, r0, omega0), [values[r] for r in ROLE_SYMBOLS])
        self.values_precise = sp.lambdify((reflection, scale, r0, omega0), [values[r] for r in ROLE_SYMBOLS],
                                          modules="mpmath")

    def values(self, a, x, target):
        return dict(zip(ROLE_SYMBOLS, self.values_numeric(a, x, target.r0, target.omega0)))

    def evaluate(self, network, frequencies, values, target):
        """S11, S21, S22 and the group delay of one network at the given frequencies."""
        w = 2 * np.pi * np.asarray(frequencies, dtype=float)
        s11, s21, s22, ds21 = self.numeric[network](
            w, *[values[r] for r in ROLE_SYMBOLS], target.r0, target.omega0, *target.inductor.numbers())
        shape = np.shape(w)
        s11, s21, s22, ds21 = (np.broadcast_to(np.asarray(v, dtype=complex), shape) for v in (s11, s21, s22, ds21))
        return {"s11": s11, "s21": s21, "s22": s22, "gd": group_delay(s21, ds21)}

    def at_f0(self, a, x, target):
        """S21 and group delay of the whole shifter at f0, for arrays of A and x."""
        values = self.values_numeric(a, x, target.r0, target.omega0)
        _, s21, _, ds21 = self.numeric["shifter"](target.omega0, *values, target.r0, target.omega0,
                                                 *target.inductor.numbers())
        return np.asarray(s21, dtype=complex), np.asarray(group_delay(s21, ds21), dtype=float)

    def residuals_precise(self, a, x, target):
        """Phase error (rad) and group delay times omega0 at f0, in mpmath precision."""
        w0 = mpmath.mpf(target.omega0)
        values = self.values_precise(a, x, mpmath.mpf(target.r0), w0)
        numbers = [mpmath.mpf(v) for v in target.inductor.numbers()]
        _, s21, _, ds21 = self.precise["shifter"](w0, *values, mpmath.mpf(target.r0), w0, *numbers)
        phase_error = mpmath.arg(s21 / mpmath.expjpi(mpmath.mpf(target.phase_deg) / 180))
        return phase_error, group_delay(s21, ds21) * w0


@functools.lru_cache(maxsize=None)
def model(form):
    return Model(form)


# synthesis

def _wrapped(radians):
    return (radians + np.pi) % (2 * np.pi) - np.pi


def _crossings(values):
    """Indices i where values[i] and values[i + 1] have opposite signs, NaN gaps skipped."""
    finite = np.isfinite(values[:-1]) & np.isfinite(values[1:])
    return np.nonzero(finite & (np.sign(values[:-1]) != np.sign(values[1:])))[0]


def gd_roots(target, x=1.0):
    """Every A at which the shifter's group delay at f0 is zero, with the PGD scale held at x."""
    net = model(target.form)
    grid = 10 ** (A_DB_GRID / 20)
    _, delays = net.at_f0(grid, np.full_like(grid, x), target)
    roots = []
    for index in _crossings(delays):
        try:
            roots.append(brentq(lambda value: float(net.at_f0(value, x, target)[1]), grid[index], grid[index + 1],
                                xtol=1e-15, rtol=1e-15))
        except ValueError:
            continue
    return roots


def _scale_for_phase(net, a, target):
    """The PGD scale nearest 1 that gives the target phase at f0 for this A, or None."""
    scales = SCALE_GRID
    s21, _ = net.at_f0(np.full_like(scales, a), scales, target)
    error = _wrapped(np.angle(s21) - math.radians(target.phase_deg))

    # a wrap of the phase error by 2 pi is no root
    candidates = [i for i in _crossings(error) if abs(error[i] - error[i + 1]) < np.pi]
    if not candidates:
        return None
    def error_at(value):
        return float(_wrapped(np.angle(net.at_f0(a, value, target)[0]) - math.radians(target.phase_deg)))

    # a bracket that holds a pole of the PGD cell gives no root
    roots = []
    for index in candidates:
        try:
            roots.append(brentq(error_at, scales[index], scales[index + 1], xtol=1e-14, rtol=1e-14))
        except ValueError:
            continue
    if not roots:
        return None
    return min(roots, key=lambda root: abs(math.log(root)))


def _joint_roots(target):
    net = model(target.form)
    grid = 10 ** (A_DB_GRID / 20)
    scales = [_scale_for_phase(net, a, target) for a in grid]
    if all(x is None for x in scales):
        raise EngineError(
            f"phase target {target.phase_deg:+.3f} degrees has no root with {target.elements_words}: no PGD inductor between "
            f"{SCALE_GRID[0]:g} and {SCALE_GRID[-1]:g} times its closed-form value reaches it at f0 "
            f"for any A from {A_DB_GRID[0]:g} to {A_DB_GRID[-1]:g} dB")
    delays = np.array([np.nan if x is None else float(net.at_f0(a, x, target)[1]) for a, x in zip(grid, scales)])

    def delay(a):
        x = _scale_for_phase(net, a, target)
        if x is None:
            raise ValueError("the phase has no root inside the bracket")
        return float(net.at_f0(a, x, target)[1])

    # a bracket across a jump of the phase root gives no start
    starts = []
    for index in _crossings(delays):
        try:
            a = brentq(delay, grid[index], grid[index + 1], xtol=1e-14, rtol=1e-14)
        except ValueError:
            continue
        starts.append((a, _scale_for_phase(net, a, target)))
    return starts


def _polish(target, a, x):
    """Newton in mpmath from a bracketed root, to the tolerance of the engine."""
    net = model(target.form)
    with mpmath.workdps(30):
        if x is None:
            root = mpmath.findroot(lambda value: net.residuals_precise(value, 1, target)[1], mpmath.mpf(a))
            return float(root), 1.0
        root = mpmath.findroot(lambda va, vx: net.residuals_precise(va, vx, target),
                               (mpmath.mpf(a), mpmath.mpf(x)))
        return float(root[0]), float(root[1])


@dataclass
class Synthesis:
    target: Target
    reflection: float
    scale: float
    values: dict
    figures: dict

    @property
    def form(self):
        return self.target.form

    @property
    def elements(self):
        return {name: float(self.values[role]) for name, role in ELEMENTS[self.form].items()}

    def evaluate(self, network, frequencies):
        return model(self.form).evaluate(network, frequencies, self.values, self.target)


def synthesize(target):
    """Element values that give the target phase with zero group delay at f0."""
    target.check()
    try:
        with np.errstate(over="raise", invalid="ignore", divide="ignore"):
            return _synthesize(target)
    except (OverflowError, FloatingPointError) as problem:
        raise EngineError(f"the targets overflow the engine's arithmetic (f0 = {target.f0:g} Hz, "
                          f"R0 = {target.r0:g} ohm): {problem}") from None


def _synthesize(target):
    net = model(target.form)
    band = np.linspace(target.f_low, target.f_high, BAND_POINTS)
    negative = band[inductor_resistance(target, band) < 0]
    if negative.size:
        where = negative
        raise EngineError(
            f"no solution with this gyrator model: its Re Z is negative from {where.min() / 1e9:.4g} to "
            f"{where.max() / 1e9:.4g} GHz (loop delay {target.inductor.tau:g} s against series Q "
            f"{target.inductor.q_series:g} and parallel Q {target.inductor.q_parallel:g})")
    joint = not (target.inductor.ideal and target.offset_deg == 0 and abs(target.phi0_deg) == 90)

    if joint:
        starts = _joint_roots(target)
        if not starts:
            raise EngineError(
                f"no solution with {target.elements_words}: the group delay at f0 has no zero for any A from "
                f"{A_DB_GRID[0]:g} to {A_DB_GRID[-1]:g} dB with the PGD inductor set for "
                f"{target.phase_deg:+.3f} degrees")
    else:
        starts = [(a, None) for a in gd_roots(target)]
        if not starts:
            raise EngineError(f"no solution with ideal elements: the group delay at f0 has no zero for any A "
                              f"from {A_DB_GRID[0]:g} to {A_DB_GRID[-1]:g} dB")

    solutions = []
    for start, x in starts:
        try:
            a, x = _polish(target, start, x)
        except (ArithmeticError, ValueError, TypeError) as problem:
            solutions.append((-math.inf, start, x, None, None,
                              f"the root near A = {20 * math.log10(start):.2f} dB did not converge: {problem}"))
            continue
        if not 0 < a < 1 or x <= 0:
            solutions.append((-math.inf, a, x, None, None,
                              f"the root near A = {20 * math.log10(start):.2f} dB left 0 < A < 1 or x > 0"))
            continue
        values = net.values(a, x, target)
        figures = _figures(target, values)
        solutions.append((figures["s21_f0_db"], a, x, values, figures, _problem(target, figures)))
    _, a, x, values, figures, _ = choose(solutions)
    return Synthesis(target, a, x, values, figures)


def choose(solutions):
    """The sound root with the least loss, else the reason that the least lossy root fails.

    Each solution is (|S21| at f0 in dB, ..., problem or None)."""
    if not solutions:
        raise EngineError("no root of the group delay at f0 to choose from")
    sound = [solution for solution in solutions if solution[-1] is None]
    if not sound:
        raise EngineError(max(solutions, key=lambda solution: solution[0])[-1])
    return max(sound, key=lambda solution: solution[0])


def _figures(target, values):
    net = model(target.form)
    band = np.linspace(target.f_low, target.f_high, BAND_POINTS)
    edges = np.array([target.f_low, target.f0, target.f_high])
    shifter = net.evaluate("shifter", band, values, target)
    at = net.evaluate("shifter", edges, values, target)
    phase = np.degrees(np.unwrap(np.angle(shifter["s21"])))
    magnitude = 20 * np.log10(np.abs(shifter["s21"]))
    return_loss = -20 * np.log10(np.maximum(np.abs(shifter["s11"]), np.abs(shifter["s22"])))
    cells = {}
    for cell in dict.fromkeys(FORMS[target.form]):
        delays = net.evaluate(cell, band, values, target)["gd"]
        cells[cell] = {
            "gd_edges_s": net.evaluate(cell, edges, values, target)["gd"].tolist(),
            "gd_band_max_s": float(delays.max()),
            "gd_band_min_s": float(delays.min()),
            "gd_band_positive_hz": band[delays >= 0].tolist(),
        }
    return {
        "phase_f0_deg": float(np.degrees(np.angle(at["s21"][1]))),
        "gd_f0_s": float(at["gd"][1]),
        "gd_edges_s": at["gd"].tolist(),
        "s21_f0_db": float(20 * np.log10(abs(at["s21"][1]))),
        "rl_f0_db": float(-20 * np.log10(max(abs(at["s11"][1]), abs(at["s22"][1])))),
        "rl_band_db": float(return_loss.min()),
        "phase_flatness_deg": float(phase.max() - phase.min()),
        "s21_flatness_db": float(magnitude.max() - magnitude.min()),
        "cells": cells,
    }


def _problem(target, figures):
    """Why a solved network fails its target, or None."""
    error = (figures["phase_f0_deg"] - target.phase_deg + 180) % 360 - 180
    if not abs(error) <= PHASE_TOLERANCE_DEG:
        return (f"the solved network gives {figures['phase_f0_deg']:+.6f} degrees at f0 "
                f"against the target {target.phase_deg:+.6f}")
    if not abs(figures["gd_f0_s"]) * target.omega0 <= GD_TOLERANCE:
        return f"the solved network keeps {figures['gd_f0_s']:.3e} s of group delay at f0"
    if not figures["s21_f0_db"] < 0:
        return f"the solved network has gain ({figures['s21_f0_db']:+.2f} dB at f0)"
    if not figures["s21_f0_db"] >= target.s21_min_db:
        return f"|S21| at f0 is {figures['s21_f0_db']:.3f} dB, below the least {target.s21_min_db:g} dB"
    if not figures["rl_band_db"] >= target.rl_min_db:
        return (f"the return loss falls to {figures['rl_band_db']:.3f} dB in the band, below the least "
                f"{target.rl_min_db:g} dB")
    positive = figures["cells"]["ngd"]["gd_band_positive_hz"]
    if positive:
        return (f"band {target.f_low / 1e9:.4g} to {target.f_high / 1e9:.4g} GHz is wider than the network can "
                f"hold: the NGD cell's group delay is zero or positive from {min(positive) / 1e9:.4g} to "
                f"{max(positive) / 1e9:.4g} GHz")
    if not figures["phase_flatness_deg"] <= target.flatness_max_deg:
        return (f"band {target.f_low / 1e9:.4g} to {target.f_high / 1e9:.4g} GHz is wider than the network can "
                f"hold: the phase moves by {figures['phase_flatness_deg']:.3f} degrees over it, against "
                f"{target.flatness_max_deg:g}")
    return None


@functools.lru_cache(maxsize=None)
def _inductor_function():
    return sp.lambdify((omega, omega0, *MODEL_SYMBOLS), inductor(sp.Float(1e-9)), modules="numpy")


def inductor_resistance(target, frequencies):
    """Re Z of the gyrator model over frequency; its sign does not depend on the inductance."""
    w = 2 * np.pi * np.asarray(frequencies, dtype=float)
    impedance = np.broadcast_to(_inductor_function()(w, target.omega0, *target.inductor.numbers()), w.shape)

    # a lossless model gives rounding noise about zero
    resistance = np.real(impedance)
    return np.where(np.abs(resistance) <= 1e-12 * np.abs(impedance), 0.0, resistance)

import math
from pathlib import Path

import numpy as np

from andros import AndrosError
from andros import design as design_file
from andros import engine, sources, synth

PHASE_AGREEMENT_DEG = 0.1
MAGNITUDE_AGREEMENT_DB = 0.01
S11_AGREEMENT = 1e-4
CLOSED_FORM_AGREEMENT = 1e-6

# group-delay limits as fractions of the period at f0 (0.01 ps and 0.05 ps at 1.9 GHz)
GD_ZERO_PERIODS = 1.9e-5
GD_AGREEMENT_PERIODS = 9.5e-5

# sweep step of about f0 / 1900 (1 MHz at 1.9 GHz), with 10 steps beyond each band edge
STEP_FRACTION = 1 / 1900
MARGIN_STEPS = 10

SOURCES = ("sympy", "scikit-rf", "ngspice")
PAPER = {"pi": (-90.0, 0.4, -6.0, 1.0), "tee": (90.0, 0.4, -6.0, 1.0)}


class CheckError(AndrosError):
    pass


def add_arguments(parser):
    parser.add_argument("designs", nargs="+", help="design files with ideal elements, e.g. tests/cases/paper_pi.toml")
    parser.add_argument("--build", default="build/threesource", help="folder for the ngspice runs")


def grid(target):
    """A uniform sweep with f_low, f0 and f_high on its points and a margin beyond the band."""
    shorter = min(target.f0 - target.f_low, target.f_high - target.f0)
    step = shorter / math.ceil(shorter / (target.f0 * STEP_FRACTION))
    below = (target.f0 - target.f_low) / step
    above = (target.f_high - target.f0) / step
    if abs(below - round(below)) > 1e-6 or abs(above - round(above)) > 1e-6:
        raise CheckError(f"f0 - f_low and f_high - f0 are not whole multiples of one step of about f0/1900 "
                         f"({step:g} Hz); the check needs f_low, f0 and f_high on one uniform sweep")
    below, above = round(below), round(above)
    start = target.f_low - MARGIN_STEPS * step
    if start <= 0:
        raise CheckError(f"the sweep would start at {start:g} Hz; f_low must lie {MARGIN_STEPS} steps above zero")
    points = below + above + 2 * MARGIN_STEPS + 1
    frequencies = start + step * np.arange(points)
    marks = {"f_low": MARGIN_STEPS, "f0": MARGIN_STEPS + below, "f_high": MARGIN_STEPS + below + above}
    return frequencies, marks


def networks(form):
    """Engine network and topology subcircuit of the whole shifter and of each cell."""
    return {"shifter": ("shifter", f"shifter_{form}"), "ngd": ("ngd", "ngd_branch"),
            "pgd": (f"pgd_{form}", f"pgd_{form}")}


def responses(synthesis, text, frequencies, folder):
    """S21, S11 and signed group delay of every network from each of the three sources."""
    found = {}
    target = synthesis.target
    for name, (engine_name, subckt) in networks(synthesis.form).items():
        engine_side = synthesis.evaluate(engine_name, frequencies)
        network = sources.skrf_network(text, subckt, frequencies, target.r0)
        spice = sources.ngspice_sweep(text, subckt, frequencies[0], frequencies[-1], frequencies.size, target.r0,
                                      Path(folder) / name)
        if spice["frequency"].size != frequencies.size or not np.allclose(spice["frequency"], frequencies,
                                                                          rtol=1e-9, atol=0):
            raise CheckError(f"ngspice swept other frequencies than asked for the {name} network")
        found[name] = {
            "sympy": {"s21": engine_side["s21"], "s11": engine_side["s11"], "gd": engine_side["gd"]},
            "scikit-rf": {"s21": network.s[:, 1, 0], "s11": network.s[:, 0, 0],
                          "gd": sources.skrf_group_delay(network)},
            "ngspice": {"s21": spice["s21"], "s11": spice["s11"], "gd": spice["gd"]},
        }
    return found


def worst(differences, frequencies):
    """The greatest absolute difference and the frequency where it is."""
    differences = np.abs(np.asarray(differences))
    if differences.size == 0 or not np.all(np.isfinite(differences)):
        raise CheckError("a compared quantity is empty or not finite")
    index = int(np.argmax(differences))
    return float(differences[index]), float(frequencies[index])


def closed_form(reflection, omega0, pgd):
    """|S11|, |S21| and group delay at f0 of each cell alone from A, by the paper's section V.

    The NGD branch follows from equations 60, 63, 66, 67 and 69, the PGD cell from 52, 53 and 55;
    the tee's cell is the dual of the pi's and has the same magnitudes and delay at f0."""
    a = reflection
    figures = {"ngd": (a, 1 - a, -math.sqrt(1 + a) / (1 - a) ** 1.5 / (2 * omega0))}
    if pgd:
        figures["pgd"] = (a, math.sqrt(1 - a * a), 2 * math.sqrt(1 - a * a) / omega0)
    return figures


def compare(found, frequencies, marks, target, reference=None):
    """Every failed condition, as a line each; an empty list is a pass."""
    failures = []
    band = slice(marks["f_low"], marks["f_high"] + 1)
    in_band = frequencies[band]
    indices = list(marks.values())
    gd_zero = GD_ZERO_PERIODS / target.f0
    gd_agreement = GD_AGREEMENT_PERIODS / target.f0
    for name, by_source in found.items():
        for first, second in ((0, 1), (0, 2), (1, 2)):
            a, b = SOURCES[first], SOURCES[second]
            one, two = by_source[a], by_source[b]
            phase, where = worst(np.degrees(np.angle(one["s21"][band] / two["s21"][band])), in_band)
            if phase > PHASE_AGREEMENT_DEG:
                failures.append(f"{name}: {a} and {b} differ by {phase:.4f} degrees in phase at "
                                f"{where / 1e9:.4f} GHz (limit {PHASE_AGREEMENT_DEG})")
            magnitude, where = worst(20 * np.log10(np.abs(one["s21"][band]) / np.abs(two["s21"][band])), in_band)
            if magnitude > MAGNITUDE_AGREEMENT_DB:
                failures.append(f"{name}: {a} and {b} differ by {magnitude:.4f} dB in |S21| at "
                                f"{where / 1e9:.4f} GHz (limit {MAGNITUDE_AGREEMENT_DB})")
            reflection, where = worst(one["s11"][band] - two["s11"][band], in_band)
            if reflection > S11_AGREEMENT:
                failures.append(f"{name}: {a} and {b} differ by {reflection:.2e} in S11 at "
                                f"{where / 1e9:.4f} GHz (limit {S11_AGREEMENT:g})")
            delay, where = worst(one["gd"][indices] - two["gd"][indices], frequencies[indices])
            if delay > gd_agreement:
                failures.append(f"{name}: {a} and {b} differ by {delay * 1e12:.4f} ps in signed group delay at "
                                f"{where / 1e9:.4f} GHz (limit {gd_agreement * 1e12:.4g} ps)")

        for source in SOURCES:
            s21, s11, gd = (by_source[source][key] for key in ("s21", "s11", "gd"))
            centre = marks["f0"]
            if name == "shifter":
                if not abs(gd[centre]) <= gd_zero:
                    failures.append(f"shifter: {source} gives {gd[centre] * 1e12:+.4f} ps of group delay at f0 "
                                    f"(limit {gd_zero * 1e12:.4g} ps)")
                error = (math.degrees(np.angle(s21[centre])) - target.phase_deg + 180) % 360 - 180
                if not abs(error) <= PHASE_AGREEMENT_DEG:
                    failures.append(f"shifter: {source} misses the phase target by {error:+.4f} degrees at f0")
            if name == "ngd" and not gd[centre] < 0:
                failures.append(f"ngd: {source} gives the NGD cell alone {gd[centre] * 1e12:+.3f} ps at f0, "
                                f"not negative")
            if name == "pgd" and not gd[centre] > 0:
                failures.append(f"pgd: {source} gives the PGD cell alone {gd[centre] * 1e12:+.3f} ps at f0, "
                                f"not positive")
            if reference and name in reference:
                s11_hand, s21_hand, gd_hand = reference[name]
                for what, value, hand in (("|S11|", abs(s11[centre]), s11_hand), ("|S21|", abs(s21[centre]), s21_hand)):
                    if not abs(value - hand) <= CLOSED_FORM_AGREEMENT:
                        failures.append(f"{name}: {source} gives {what} = {value:.7f} at f0 against "
                                        f"{hand:.7f} from the paper's closed form")
                if not abs(gd[centre] - gd_hand) <= gd_agreement:
                    failures.append(f"{name}: {source} gives {gd[centre] * 1e12:+.4f} ps at f0 against "
                                    f"{gd_hand * 1e12:+.4f} ps from the paper's closed form")
    return failures


def largest(found, frequencies, marks):
    """The largest difference between any two sources over every network, for the record."""
    band = slice(marks["f_low"], marks["f_high"] + 1)
    indices = list(marks.values())
    phase = magnitude = delay = 0.0
    for by_source in found.values():
        for first, second in ((0, 1), (0, 2), (1, 2)):
            one, two = by_source[SOURCES[first]], by_source[SOURCES[second]]
            phase = max(phase, worst(np.degrees(np.angle(one["s21"][band] / two["s21"][band])),
                                     frequencies[band])[0])
            magnitude = max(magnitude, worst(20 * np.log10(np.abs(one["s21"][band]) / np.abs(two["s21"][band])),
                                             frequencies[band])[0])
            delay = max(delay, worst(one["gd"][indices] - two["gd"][indices], frequencies[indices])[0])
    return (f"largest difference between two sources: {phase:.2e} degrees and {magnitude:.2e} dB over the band, "
            f"{delay * 1e12:.2e} ps of signed group delay at f_low, f0 and f_high")


def table(found, marks):
    lines = [f"{'network':<8} {'source':<10} {'phase f0':>10} {'|S21| f0':>9} "
             f"{'GD f_low':>10} {'GD f0':>10} {'GD f_high':>10}"]
    for name, by_source in found.items():
        for source in SOURCES:
            centre = by_source[source]["s21"][marks["f0"]]
            gd = by_source[source]["gd"]
            lines.append(f"{name:<8} {source:<10} {math.degrees(np.angle(centre)):>+10.4f} "
                         f"{20 * math.log10(abs(centre)):>+9.4f} "
                         + " ".join(f"{gd[marks[key]] * 1e12:>+10.4f}" for key in ("f_low", "f0", "f_high")))
    lines.append("(phase in degrees, |S21| in dB, group delay in ps)")
    return lines


def check(design_path, folder):
    """Run the check on one design file; returns (report lines, failures)."""
    design = design_file.load(design_path, needs=("shifter",))
    target = synth.target(design)
    if not target.inductor.ideal:
        raise CheckError(f"{design_path}: the three-source check takes ideal elements, and this design gives a "
                         f"{synth.model_words(target.inductor)}")
    synthesis = engine.synthesize(target)
    text = synth.netlist(synthesis, design_path)
    frequencies, marks = grid(target)
    found = responses(synthesis, text, frequencies, folder)

    # the PGD cell keeps the paper's closed form only at x = 1
    reference = closed_form(synthesis.reflection, target.omega0, pgd=synthesis.scale == 1.0)
    failures = compare(found, frequencies, marks, target, reference)
    phase, phase_tolerance, s21, s21_tolerance = PAPER[synthesis.form]
    lines = synth.summary(synthesis) + table(found, marks) + [largest(found, frequencies, marks)] + [
        f"the paper's figures, printed beside the result and not a pass condition: {phase:+g} +/- "
        f"{phase_tolerance:g} degrees and {s21:+g} +/- {s21_tolerance:g} dB (its pi form; the tee form "
        f"mirrors the phase); here {synthesis.figures['phase_f0_deg']:+.3f} degrees and "
        f"{synthesis.figures['s21_f0_db']:+.3f} dB",
    ]
    return lines, failures


def run(args):
    """Exit 1 when a comparison fails, 2 when a design could not be checked at all."""
    status = 0
    for design_path in args.designs:
        print(f"== {design_path}")
        try:
            lines, failures = check(design_path, Path(args.build) / Path(design_path).stem)
        except (AndrosError, OSError) as error:
            print(f"three-source check FAILED: {error}")
            status = 2
            continue
        for line in lines:
            print(line)
        for failure in failures:
            print(f"three-source check FAILED: {failure}")
        if failures:
            status = max(status, 1)
    if status == 0:
        print("three-source check passed")
    return status

import math
import sys
from pathlib import Path

import numpy as np

from andros import AndrosError
from andros import design as design_file
from andros import engine, sources, synth

PHASE_AGREEMENT_DEG = 0.1
MAGNITUDE_AGREEMENT_DB = 0.01
GD_ZERO_S = 0.01e-12
GD_AGREEMENT_S = 0.05e-12
STEPS_TO_F0 = 50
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
    step = min(target.f0 - target.f_low, target.f_high - target.f0) / STEPS_TO_F0
    below = (target.f0 - target.f_low) / step
    above = (target.f_high - target.f0) / step
    if abs(below - round(below)) > 1e-6 or abs(above - round(above)) > 1e-6:
        raise CheckError(f"f0 - f_low and f_high - f0 have no common step of at least 1/{STEPS_TO_F0} of the "
                         f"shorter; the check needs f_low, f0 and f_high on one uniform sweep")
    below, above = round(below), round(above)
    start = target.f_low - MARGIN_STEPS * step
    points = below + above + 2 * MARGIN_STEPS + 1
    frequencies = start + step * np.arange(points)
    marks = {"f_low": MARGIN_STEPS, "f0": MARGIN_STEPS + below, "f_high": MARGIN_STEPS + below + above}
    return frequencies, marks


def networks(form):
    """Engine network and topology subcircuit of the whole shifter and of each cell."""
    return {"shifter": ("shifter", f"shifter_{form}"), "ngd": ("ngd", "ngd_branch"),
            "pgd": (f"pgd_{form}", f"pgd_{form}")}


def responses(synthesis, text, frequencies, folder):
    """S21 and signed group delay of every network from each of the three sources."""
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
            "sympy": (engine_side["s21"], engine_side["gd"]),
            "scikit-rf": (network.s[:, 1, 0], sources.skrf_group_delay(network)),
            "ngspice": (spice["s21"], spice["gd"]),
        }
    return found


def worst(differences, frequencies):
    """The greatest absolute difference and the frequency where it is."""
    differences = np.abs(np.asarray(differences, dtype=float))
    if differences.size == 0 or not np.all(np.isfinite(differences)):
        raise CheckError("a compared quantity is empty or not finite")
    index = int(np.argmax(differences))
    return float(differences[index]), float(frequencies[index])


def compare(found, frequencies, marks, target):
    """Every failed condition, as a line each; an empty list is a pass."""
    failures = []
    band = slice(marks["f_low"], marks["f_high"] + 1)
    in_band = frequencies[band]
    for name, by_source in found.items():
        for first, second in ((0, 1), (0, 2), (1, 2)):
            a, b = SOURCES[first], SOURCES[second]
            s21_a, gd_a = by_source[a]
            s21_b, gd_b = by_source[b]
            phase, where = worst(np.degrees(np.angle(s21_a[band] / s21_b[band])), in_band)
            if phase > PHASE_AGREEMENT_DEG:
                failures.append(f"{name}: {a} and {b} differ by {phase:.4f} degrees in phase at "
                                f"{where / 1e9:.4f} GHz (limit {PHASE_AGREEMENT_DEG})")
            magnitude, where = worst(20 * np.log10(np.abs(s21_a[band]) / np.abs(s21_b[band])), in_band)
            if magnitude > MAGNITUDE_AGREEMENT_DB:
                failures.append(f"{name}: {a} and {b} differ by {magnitude:.4f} dB in |S21| at "
                                f"{where / 1e9:.4f} GHz (limit {MAGNITUDE_AGREEMENT_DB})")
            indices = list(marks.values())
            delay, where = worst(gd_a[indices] - gd_b[indices], frequencies[indices])
            if delay > GD_AGREEMENT_S:
                failures.append(f"{name}: {a} and {b} differ by {delay * 1e12:.3f} ps in signed group delay at "
                                f"{where / 1e9:.4f} GHz (limit {GD_AGREEMENT_S * 1e12:g} ps)")

        for source in SOURCES:
            s21, gd = by_source[source]
            at_f0 = gd[marks["f0"]]
            if name == "shifter":
                if not abs(at_f0) <= GD_ZERO_S:
                    failures.append(f"shifter: {source} gives {at_f0 * 1e12:+.4f} ps of group delay at f0 "
                                    f"(limit {GD_ZERO_S * 1e12:g} ps)")
                error = (math.degrees(np.angle(s21[marks["f0"]])) - target.phase_deg + 180) % 360 - 180
                if not abs(error) <= PHASE_AGREEMENT_DEG:
                    failures.append(f"shifter: {source} misses the phase target by {error:+.4f} degrees at f0")
            if name == "ngd" and not at_f0 < 0:
                failures.append(f"ngd: {source} gives the NGD cell alone {at_f0 * 1e12:+.3f} ps at f0, not negative")
            if name == "pgd" and not at_f0 > 0:
                failures.append(f"pgd: {source} gives the PGD cell alone {at_f0 * 1e12:+.3f} ps at f0, not positive")
    return failures


def largest(found, frequencies, marks):
    """The largest difference between any two sources over every network, for the record."""
    band = slice(marks["f_low"], marks["f_high"] + 1)
    indices = list(marks.values())
    phase = magnitude = delay = 0.0
    for by_source in found.values():
        for first, second in ((0, 1), (0, 2), (1, 2)):
            s21_a, gd_a = by_source[SOURCES[first]]
            s21_b, gd_b = by_source[SOURCES[second]]
            phase = max(phase, worst(np.degrees(np.angle(s21_a[band] / s21_b[band])), frequencies[band])[0])
            magnitude = max(magnitude, worst(20 * np.log10(np.abs(s21_a[band]) / np.abs(s21_b[band])),
                                             frequencies[band])[0])
            delay = max(delay, worst(gd_a[indices] - gd_b[indices], frequencies[indices])[0])
    return (f"largest difference between two sources: {phase:.2e} degrees and {magnitude:.2e} dB over the band, "
            f"{delay * 1e12:.2e} ps of signed group delay at f_low, f0 and f_high")


def table(found, marks):
    lines = [f"{'network':<8} {'source':<10} {'phase f0':>10} {'|S21| f0':>9} "
             f"{'GD f_low':>10} {'GD f0':>10} {'GD f_high':>10}"]
    for name, by_source in found.items():
        for source in SOURCES:
            s21, gd = by_source[source]
            centre = s21[marks["f0"]]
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
    failures = compare(found, frequencies, marks, target)
    phase, phase_tolerance, s21, s21_tolerance = PAPER[synthesis.form]
    lines = synth.summary(synthesis)[:2] + table(found, marks) + [largest(found, frequencies, marks)] + [
        f"the paper's figures, printed beside the result and not a pass condition: {phase:+g} +/- "
        f"{phase_tolerance:g} degrees and {s21:+g} +/- {s21_tolerance:g} dB (its pi form; the tee form "
        f"mirrors the phase); here {synthesis.figures['phase_f0_deg']:+.3f} degrees and "
        f"{synthesis.figures['s21_f0_db']:+.3f} dB",
    ]
    return lines, failures


def run(args):
    failed = False
    for design_path in args.designs:
        print(f"== {design_path}")
        try:
            lines, failures = check(design_path, Path(args.build) / Path(design_path).stem)
        except AndrosError as error:
            lines, failures = [], [str(error)]
        for line in lines:
            print(line)
        for failure in failures:
            print(f"three-source check FAILED: {failure}")
        failed = failed or bool(failures)
    if failed:
        return 1
    print("three-source check passed")
    return 0

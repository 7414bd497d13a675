import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from andros import AndrosError, display_path, gyrator, passives, shifter, templates, waveform
from andros.design import CORNER_CONDITIONS

CORNERS = ("tt", "ss", "ff")
# the corner is told apart by its locked supply, as in the gyrator benches
SUPPLY_SPLIT = (1.71, 1.89)
SP_POINTS = 21
# two-arm transient: settle, then a whole number of periods
ARMS_SETTLE = 10e-9
ARMS_WINDOW = 20e-9
ARMS_STEP = 2e-12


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
        "f_high": design["f_high"], "drive": design["shifter"]["drive"], "c_load": design["c_load"],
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
    """The sp and arms decks, keyed by bench name."""
    shared = context(design, sized, codes, tables)
    periods = math.floor(ARMS_WINDOW * design["f0"])
    environment = templates()
    return {
        "sp": environment.get_template("sp.sp.j2").render(shared, points=SP_POINTS),
        "arms": environment.get_template("arms_bench.sp.j2").render(
            shared, feed=feed(design["r0"], design["shifter"]["drive"]), start=ARMS_SETTLE, stop=ARMS_SETTLE + periods / design["f0"] + ARMS_STEP, step=ARMS_STEP),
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
    parser.add_argument("bench", choices=["arms"])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no run folder: give --folder or set SIGNOFF_DIR")
        figures = arms_figures(folder, _environment("SIGNOFF_F0"), _environment("SIGNOFF_F_LOW"),
                               _environment("SIGNOFF_F_HIGH"))
    except AndrosError as problem:
        print(f"andros.benches: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

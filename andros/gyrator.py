import math
from dataclasses import dataclass

import numpy as np

from andros import AndrosError, gmid
from andros.design import CORNERS, CORNER_CONDITIONS

BOLTZMANN_OVER_Q = 8.617333e-5
NODES = ("P", "X", "S")
LENGTH_GRID = 0.01


class SizingError(AndrosError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    role: str
    w: float
    l: float
    m: int
    d: str
    g: str
    s: str
    b: str

    @property
    def width(self):
        return self.w * self.m


@dataclass(frozen=True)
class Bias:
    scale: float
    i_tail: float
    i_out: float
    vr: float
    vddf: float


# device names, roles and terminals (d g s b)
TOPOLOGY = (
    ("MT", "nfet_01v8", "tail", ("S", "NB", "VSS", "VSS")),
    ("MA", "nfet_01v8", "pair", ("VDD", "P", "S", "VSS")),
    ("MB", "nfet_01v8", "pair", ("X", "VR", "S", "VSS")),
    ("MC", "nfet_01v8", "out", ("P", "X", "VSS", "VSS")),
    ("MPX", "pfet_01v8", "load", ("X", "PB", "VDD", "VDD")),
    ("MPP", "pfet_01v8", "load", ("P", "PB", "VDD", "VDD")),
)


def vdsat(gm_id, temp):
    """Saturation voltage from gm/ID, 2/(gm/ID) and never below four thermal voltages."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    return max(2.0 / gm_id, 4.0 * thermal)


def load_tables(corners=CORNERS):
    return {corner: {model: gmid.load(model, corner) for model in ("nfet_01v8", "pfet_01v8")}
            for corner in corners}


def _fingers(width, finger_max):
    m = max(1, math.ceil(width / finger_max - 1e-9))
    w = round(width / m / LENGTH_GRID) * LENGTH_GRID
    return max(w, 0.42), m


def make_devices(widths, lengths, finger_max):
    devices = {}
    for name, model, role, (d, g, s, b) in TOPOLOGY:
        w, m = _fingers(widths[name], finger_max)
        devices[name] = Device(name, model, role, round(w, 3), lengths[role], m, d, g, s, b)
    return devices


def operating_point(devices, tables, corner, bias):
    """Node voltages and each device's small-signal values at a bias, from the tables."""
    nfet = tables[corner]["nfet_01v8"]
    pfet = tables[corner]["pfet_01v8"]
    mt, ma, mb, mc, mpx, mpp = (devices[n] for n in ("MT", "MA", "MB", "MC", "MPX", "MPP"))
    i_half = bias.i_tail / 2
    v_p = bias.vr

    v_x = nfet.vgs_at("id_w", bias.i_out / mc.width, mc.l, v_p, 0.0)

    # source of the pair, which sets its own body bias
    v_s = 0.2
    for _ in range(50):
        vgs_a = nfet.vgs_at("id_w", i_half / ma.width, ma.l, bias.vddf - v_s, v_s)
        v_next = bias.vr - vgs_a
        if abs(v_next - v_s) < 1e-6:
            break
        v_s = 0.5 * (v_s + v_next)
    if v_s <= 0:
        raise SizingError(f"{corner}: the pair's source falls to {v_s:.3f} V, so the tail cannot conduct")

    # source of the pair with the whole tail current in MB, as when the port is pulled low
    v_latch = v_s
    for _ in range(50):
        vgs_b = nfet.vgs_at("id_w", bias.i_tail / mb.width, mb.l, v_x - v_latch, max(v_latch, 0.0))
        v_next = bias.vr - vgs_b
        if abs(v_next - v_latch) < 1e-6 or v_next <= 0:
            v_latch = v_next
            break
        v_latch = 0.5 * (v_latch + v_next)

    points = {
        "MT": (nfet, mt, bias.i_tail, v_s, 0.0),
        "MA": (nfet, ma, i_half, bias.vddf - v_s, v_s),
        "MB": (nfet, mb, i_half, v_x - v_s, v_s),
        "MC": (nfet, mc, bias.i_out, v_p, 0.0),
        "MPX": (pfet, mpx, i_half, bias.vddf - v_x, 0.0),
        "MPP": (pfet, mpp, bias.i_out, bias.vddf - v_p, 0.0),
    }
    small = {}
    for name, (table, device, current, vds, vsb) in points.items():
        vgs = table.vgs_at("id_w", current / device.width, device.l, vds, vsb)
        values = {column: table.lookup(column, device.l, vds, vsb, vgs)
                  for column in ("gm_id", "gm_gds", "gmb_gm", "cgs_w", "cgd_w", "cgb_w", "cdb_w", "csb_w")}
        gm = values["gm_id"] * current
        small[name] = {
            "id": current, "vgs": vgs, "vds": vds, "vsb": vsb, "gm_id": values["gm_id"],
            "gm": gm, "gds": gm / values["gm_gds"], "gmb": gm * values["gmb_gm"],
            "cgs": values["cgs_w"] * device.width, "cgd": values["cgd_w"] * device.width,
            "cgb": values["cgb_w"] * device.width, "cdb": values["cdb_w"] * device.width,
            "csb": values["csb_w"] * device.width,
        }
    return {"corner": corner, "bias": bias, "v_p": v_p, "v_x": v_x, "v_s": v_s, "v_s_latch": v_latch,
            "devices": small}


def port_impedance(devices, op, frequencies):
    """Port impedance of the gyrator from a nodal model of its small-signal devices."""
    index = {node: k for k, node in enumerate(NODES)}
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    impedance = np.empty(frequencies.shape, dtype=complex)
    for k, frequency in enumerate(frequencies):
        omega = 2 * math.pi * frequency
        y = np.zeros((len(NODES), len(NODES)), dtype=complex)

        def stamp(a, b, admittance):
            ia, ib = index.get(a), index.get(b)
            if ia is not None:
                y[ia, ia] += admittance
            if ib is not None:
                y[ib, ib] += admittance
            if ia is not None and ib is not None:
                y[ia, ib] -= admittance
                y[ib, ia] -= admittance

        def transconductance(out_plus, out_minus, in_plus, in_minus, g):
            # current g*(v(in_plus) - v(in_minus)) flows from out_plus to out_minus through the device
            for node, sign_out in ((out_plus, 1), (out_minus, -1)):
                row = index.get(node)
                if row is None:
                    continue
                for control, sign_in in ((in_plus, 1), (in_minus, -1)):
                    column = index.get(control)
                    if column is not None:
                        y[row, column] += sign_out * sign_in * g

        for name, device in devices.items():
            values = op["devices"][name]
            d, g, s, b = device.d, device.g, device.s, device.b
            transconductance(d, s, g, s, values["gm"])
            transconductance(d, s, b, s, values["gmb"])
            stamp(d, s, values["gds"])
            stamp(g, s, 1j * omega * values["cgs"])
            stamp(g, d, 1j * omega * values["cgd"])
            stamp(g, b, 1j * omega * values["cgb"])
            stamp(d, b, 1j * omega * values["cdb"])
            stamp(s, b, 1j * omega * values["csb"])

        current = np.zeros(len(NODES), dtype=complex)
        current[index["P"]] = 1.0
        impedance[k] = np.linalg.solve(y, current)[index["P"]]
    return impedance


def inductance(impedance, frequency):
    return impedance.imag / (2 * math.pi * frequency)


def predict(devices, tables, corner, bias, design):
    op = operating_point(devices, tables, corner, bias)
    band = np.linspace(design["f_low"], design["f_high"], 21)
    z_band = port_impedance(devices, op, band)
    z0 = port_impedance(devices, op, [design["f0"]])[0]
    return {
        "op": op,
        "l": float(inductance(z0, design["f0"])),
        "q": float(z0.imag / z0.real) if z0.real != 0 else math.inf,
        "rez_f0": float(z0.real),
        "rez_min": float(z_band.real.min()),
        "band": band,
        "z_band": z_band,
    }


def check_rez(prediction, corner):
    if not prediction["rez_min"] > 0:
        raise SizingError(
            f"{corner}: Re Z of the gyrator falls to {prediction['rez_min']:.3g} ohm in the band, "
            "so the port would be a negative resistance")


def check_output_current(i_out, i_peak, ratio, corner):
    if i_out < ratio * i_peak:
        raise SizingError(
            f"{corner}: the output device carries {i_out * 1e3:.4g} mA, below {ratio} times the "
            f"peak inductor current of {i_peak * 1e3:.4g} mA")


def headroom(op, design_gyrator, design):
    """Margins of every stack at a corner, in volts; a negative one fails."""
    corner = op["corner"]
    temp = CORNER_CONDITIONS[corner]["temp"]
    small = op["devices"]
    bias = op["bias"]
    margin = design_gyrator["vdsat_margin"]
    swing = design_gyrator["i_peak"] * design_gyrator["l_target"] * 2 * math.pi * design["f0"]
    sat = {name: vdsat(values["gm_id"], temp) for name, values in small.items()}
    checks = [
        ("tail saturated", op["v_s"] - sat["MT"] - margin),
        # a tail in triode here lets the loop latch with the port low and X high
        ("tail saturated with the whole tail current in MB", op["v_s_latch"] - sat["MT"]),
        ("output device saturated at the port's low peak", op["v_p"] - swing - sat["MC"] - margin),
        ("port load saturated at the port's high peak",
         bias.vddf - op["v_p"] - swing - sat["MPP"] - margin),
        ("pair output device saturated", op["v_x"] - op["v_s"] - sat["MB"] - margin),
        ("pair load saturated", bias.vddf - op["v_x"] - sat["MPX"] - margin),
    ]
    return [(name, value) for name, value in checks]


def check_headroom(op, design_gyrator, design):
    failed = [(name, value) for name, value in headroom(op, design_gyrator, design) if value < 0]
    if failed:
        text = ", ".join(f"{name} short by {-value * 1e3:.0f} mV" for name, value in failed)
        raise SizingError(f"{op['corner']} at vddf = {op['bias'].vddf:.3f} V: {text}")


def _vr_for(devices, tables, corner, i_tail, design_gyrator, vddf):
    """Reference gate voltage that puts the pair's source at the tail's saturation voltage plus margin."""
    nfet = tables[corner]["nfet_01v8"]
    mt, ma = devices["MT"], devices["MA"]
    temp = CORNER_CONDITIONS[corner]["temp"]
    v_s = 0.2
    for _ in range(50):
        vgs_t = nfet.vgs_at("id_w", i_tail / mt.width, mt.l, v_s, 0.0)
        gm_id_t = nfet.lookup("gm_id", mt.l, v_s, 0.0, vgs_t)
        target = vdsat(gm_id_t, temp) + 2 * design_gyrator["vdsat_margin"]
        if abs(target - v_s) < 1e-6:
            break
        v_s = 0.5 * (v_s + target)
    vgs_a = nfet.vgs_at("id_w", i_tail / 2 / ma.width, ma.l, vddf - v_s, v_s)
    return v_s + vgs_a


def vddf_at(corner, design):
    return CORNER_CONDITIONS[corner]["vdd"] - design["vddf_drop"]


def bias_at(devices, tables, corner, scale, nominal, design):
    vddf = vddf_at(corner, design)
    i_tail = nominal["i_tail"] * scale
    i_out = nominal["i_out"] * scale
    vr = _vr_for(devices, tables, corner, i_tail, design["gyrator"], vddf)
    return Bias(scale, i_tail, i_out, vr, vddf)


def _solve_scale(devices, tables, corner, nominal, design, low=0.3, high=3.0):
    """Bias scale at which the predicted inductance at f0 equals the target."""
    target = design["gyrator"]["l_target"]

    def error(scale):
        bias = bias_at(devices, tables, corner, scale, nominal, design)
        return predict(devices, tables, corner, bias, design)["l"] - target

    e_low, e_high = error(low), error(high)
    if e_low * e_high > 0:
        raise SizingError(
            f"{corner}: no bias between {low} and {high} times nominal gives {target * 1e9:.3g} nH")
    for _ in range(40):
        middle = 0.5 * (low + high)
        e_middle = error(middle)
        if e_low * e_middle <= 0:
            high = middle
        else:
            low, e_low = middle, e_middle
        if high - low < 1e-4:
            break
    return 0.5 * (low + high)


def _widths_for(tables, design, i_out, i_tail):
    """Device widths at their chosen gm/ID, from the typical tables."""
    gyrator = design["gyrator"]
    roles = gyrator["devices"]
    nfet = tables["tt"]["nfet_01v8"]
    pfet = tables["tt"]["pfet_01v8"]
    vddf = vddf_at("tt", design)
    vds_n, vsb_pair = 0.9, 0.2

    def density(table, role, vds, vsb):
        return table.at_gm_id("id_w", roles[role]["gm_id"], roles[role]["l"], vds, vsb)

    return {
        "MC": i_out / density(nfet, "out", vds_n, 0.0),
        "MA": i_tail / 2 / density(nfet, "pair", vds_n, vsb_pair),
        "MB": i_tail / 2 / density(nfet, "pair", vds_n, vsb_pair),
        "MT": i_tail / density(nfet, "tail", vsb_pair, 0.0),
        "MPP": i_out / density(pfet, "load", vddf - vds_n, 0.0),
        "MPX": i_tail / 2 / density(pfet, "load", vddf - vds_n, 0.0),
    }


def size(design, tables):
    """Devices and per-corner bias of the gyrator that meet the design file's targets."""
    gyrator = design["gyrator"]
    lengths = {role: values["l"] for role, values in gyrator["devices"].items()}
    i_out = gyrator["out_ratio_aim"] * gyrator["i_peak"]

    for _ in range(6):
        # tail current that gives the target inductance at typical
        def l_error(i_tail):
            widths = _widths_for(tables, design, i_out, i_tail)
            devices = make_devices(widths, lengths, 1e9)
            nominal = {"i_tail": i_tail, "i_out": i_out}
            bias = bias_at(devices, tables, "tt", 1.0, nominal, design)
            return predict(devices, tables, "tt", bias, design)["l"] - gyrator["l_target"]

        low, high = 0.02 * i_out, 2.0 * i_out
        e_low, e_high = l_error(low), l_error(high)
        if e_low * e_high > 0:
            raise SizingError(
                f"tt: no tail current from {low * 1e3:.3g} to {high * 1e3:.3g} mA gives "
                f"{gyrator['l_target'] * 1e9:.3g} nH with {i_out * 1e3:.3g} mA in the output device")
        for _ in range(40):
            middle = 0.5 * (low + high)
            e_middle = l_error(middle)
            if e_low * e_middle <= 0:
                high = middle
            else:
                low, e_low = middle, e_middle
            if high - low < 1e-3 * middle:
                break
        i_tail = 0.5 * (low + high)

        widths = _widths_for(tables, design, i_out, i_tail)
        devices = make_devices(widths, lengths, gyrator["finger_max"])
        nominal = {"i_tail": i_tail, "i_out": i_out}
        scales = {corner: (1.0 if corner == "tt" else None) for corner in CORNERS}
        scales["tt"] = _solve_scale(devices, tables, "tt", nominal, design)
        for corner in CORNERS:
            if corner != "tt":
                scales[corner] = _solve_scale(devices, tables, corner, nominal, design)
        least = scales[least_bias_corner(scales)]
        needed = gyrator["out_ratio_aim"] * gyrator["i_peak"] / least
        if i_out >= needed * 0.999:
            break
        i_out = needed
    else:
        raise SizingError("the output current did not settle in six passes")

    return finish(devices, nominal, scales, tables, design)


def finish(devices, nominal, scales, tables, design):
    """Predictions and checks at each corner's bias."""
    gyrator = design["gyrator"]
    corners = {}
    for corner, scale in scales.items():
        bias = bias_at(devices, tables, corner, scale, nominal, design)
        prediction = predict(devices, tables, corner, bias, design)
        check_output_current(bias.i_out, gyrator["i_peak"], gyrator["out_ratio"], corner)
        check_rez(prediction, corner)
        check_headroom(prediction["op"], gyrator, design)
        corners[corner] = {"bias": bias, "prediction": prediction,
                           "headroom": headroom(prediction["op"], gyrator, design)}
    return {"devices": devices, "nominal": nominal, "corners": corners}


def least_bias_corner(scales):
    """Corner whose bias scale is the least, where the output device has the least current."""
    if not scales:
        raise SizingError("no corner to pick from")
    for corner, scale in scales.items():
        if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
            raise SizingError(f"{corner}: bias scale {scale!r} is not a positive number")
    return min(scales, key=lambda corner: scales[corner])


def worst_rez_corner(corners):
    """Corner with the smallest Re Z in the band."""
    if not corners:
        raise SizingError("no corner to pick from")
    return min(corners, key=lambda corner: corners[corner]["prediction"]["rez_min"])


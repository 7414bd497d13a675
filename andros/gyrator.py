import math
from dataclasses import dataclass

import numpy as np

from andros import AndrosError, gmid
from andros.design import CORNERS, CORNER_CONDITIONS

BOLTZMANN_OVER_Q = 8.617333e-5
NODES = ("P", "X", "S")
# bias nodes that become nodes of the model when their diode master is among the devices
BIAS_NODES = (("NB", "MBN"), ("PB", "MBP"))
# finger widths on a coarse grid, so that the wiring read back from the layout settles in one or two passes
LENGTH_GRID = 0.05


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
    """A corner's bias: the aimed currents, the gate voltages that give them and the masters' currents."""
    scale: float
    i_tail: float
    i_out: float
    vr: float
    vddf: float
    v_nb: float = 0.0
    v_sg_pb: float = 0.0
    ib_n: float = 0.0
    ib_p: float = 0.0


# device names, roles and terminals (d g s b)
TOPOLOGY = (
    ("MT", "tail", ("S", "NB", "VSS", "VSS")),
    ("MA", "pair", ("VDD", "P", "S", "VSS")),
    ("MB", "pair", ("X", "VR", "S", "VSS")),
    ("MC", "out", ("P", "X", "VSS", "VSS")),
    ("MPX", "load", ("X", "PB", "VDD", "VDD")),
    ("MPP", "load", ("P", "PB", "VDD", "VDD")),
)


def vdsat(gm_id, temp):
    """Saturation voltage from gm/ID, 2/(gm/ID) and never below four thermal voltages."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    return max(2.0 / gm_id, 4.0 * thermal)


def load_tables(models=("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"), corners=CORNERS):
    return {corner: {model: gmid.load(model, corner) for model in models} for corner in corners}


def _fingers(width, finger_max):
    m = max(1, math.ceil(width / finger_max - 1e-9))
    w = round(width / m / LENGTH_GRID) * LENGTH_GRID
    return max(w, 0.42), m


def make_devices(widths, roles, finger_max):
    devices = {}
    for name, role, (d, g, s, b) in TOPOLOGY:
        w, m = _fingers(widths[name], finger_max)
        devices[name] = Device(name, roles[role]["model"], role, round(w, 3), roles[role]["l"], m, d, g, s, b)
    return devices


def masters(devices):
    """One-finger diode masters that set NB and PB, as the bench drives them."""
    mt, mpp = devices["MT"], devices["MPP"]
    return {
        "MBN": Device("MBN", mt.model, mt.role, mt.w, mt.l, 1, "NB", "NB", "VSS", "VSS"),
        "MBP": Device("MBP", mpp.model, mpp.role, mpp.w, mpp.l, 1, "PB", "PB", "VDD", "VDD"),
    }


def _current(table, device, vgs, vds, vsb):
    return table.lookup("id_w", device.l, vds, vsb, vgs) * device.width


def operating_point(devices, tables, corner, bias, iterations=200):
    """DC state of the gyrator with its gates at the bias voltages, and each device's small-signal values.

    The tail and both loads are current sources set by their gate voltages, so their currents follow
    their own drain voltages. The loop settles P where the pair passes exactly the current of MPX.
    """
    every = dict(devices, **masters(devices))
    table = {name: tables[corner][device.model] for name, device in every.items()}
    mt, ma, mb, mc, mpx, mpp = (devices[n] for n in ("MT", "MA", "MB", "MC", "MPX", "MPP"))
    vddf = bias.vddf

    v_p, v_s, v_x = bias.vr, 0.25, 0.8
    for _ in range(iterations):
        i_tail = _current(table["MT"], mt, bias.v_nb, v_s, 0.0)
        i_px = _current(table["MPX"], mpx, bias.v_sg_pb, vddf - v_x, 0.0)
        i_pp = _current(table["MPP"], mpp, bias.v_sg_pb, vddf - v_p, 0.0)
        if i_tail <= i_px:
            raise SizingError(
                f"{corner}: the tail passes {i_tail * 1e3:.4g} mA, no more than the {i_px * 1e3:.4g} mA of "
                "MPX, so the pair cannot balance and the loop latches")
        x_next = table["MC"].vgs_at("id_w", i_pp / mc.width, mc.l, v_p, 0.0)
        s_next = bias.vr - table["MB"].vgs_at("id_w", i_px / mb.width, mb.l, v_x - v_s, v_s)
        p_next = s_next + table["MA"].vgs_at("id_w", (i_tail - i_px) / ma.width, ma.l, vddf - s_next, s_next)
        step = max(abs(x_next - v_x), abs(s_next - v_s), abs(p_next - v_p))
        v_x += 0.5 * (x_next - v_x)
        v_s += 0.5 * (s_next - v_s)
        v_p += 0.5 * (p_next - v_p)
        if step < 1e-7:
            break
    else:
        raise SizingError(f"{corner}: the DC state of the gyrator did not settle in {iterations} steps")

    points = {
        "MBN": (bias.ib_n, bias.v_nb, 0.0),
        "MBP": (bias.ib_p, bias.v_sg_pb, 0.0),
        "MT": (i_tail, v_s, 0.0),
        "MA": (i_tail - i_px, vddf - v_s, v_s),
        "MB": (i_px, v_x - v_s, v_s),
        "MC": (i_pp, v_p, 0.0),
        "MPX": (i_px, vddf - v_x, 0.0),
        "MPP": (i_pp, vddf - v_p, 0.0),
    }
    small = {}
    for name, (current, vds, vsb) in points.items():
        device = every[name]
        vgs = table[name].vgs_at("id_w", current / device.width, device.l, vds, vsb)
        values = {column: table[name].lookup(column, device.l, vds, vsb, vgs)
                  for column in ("gm_id", "gm_gds", "gmb_gm", "cgs_w", "cgd_w", "cgb_w", "cdb_w", "csb_w",
                                 "qdg_w", "qdd_w", "qds_w", "qsg_w", "qsd_w", "qss_w")}
        gm = values["gm_id"] * current
        small[name] = {
            "id": current, "vgs": vgs, "vds": vds, "vsb": vsb, "gm_id": values["gm_id"],
            "gm": gm, "gds": gm / values["gm_gds"], "gmb": gm * values["gmb_gm"],
            "cgs": values["cgs_w"] * device.width, "cgd": values["cgd_w"] * device.width,
            "cgb": values["cgb_w"] * device.width, "cdb": values["cdb_w"] * device.width,
            "csb": values["csb_w"] * device.width,
            **{key: values[f"{key}_w"] * device.width for key in ("qdg", "qdd", "qds", "qsg", "qsd", "qss")},
        }
    return {"corner": corner, "bias": bias, "v_p": v_p, "v_x": v_x, "v_s": v_s,
            "latch_ratio": latch_ratio(devices, table, bias, i_px),
            "devices": small}


def latch_ratio(devices, table, bias, i_px):
    """Tail current with MA cut off, over the current of MPX.

    With the port pulled low, MB takes the whole tail and its source falls until the tail, now near
    triode, passes what MB does. X is pulled back down only while that current exceeds MPX's.
    """
    mt, mb = devices["MT"], devices["MB"]
    v_x = bias.vddf - 0.1
    vds_low = min(table["MT"].vds)

    def excess(v_s):
        sink = table["MB"].lookup("id_w", mb.l, v_x - v_s, v_s, bias.vr - v_s) * mb.width
        return sink - _current(table["MT"], mt, bias.v_nb, v_s, 0.0)

    # the bracket stays inside the tables' source-bulk range, which holds the working root
    low, high = vds_low, min(bias.vr - min(table["MB"].vgs), max(table["MB"].vsb), max(table["MT"].vds))
    if excess(low) < 0:
        raise SizingError(f"the tail needs its drain below {vds_low} V with MA off, outside the tables")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return _current(table["MT"], mt, bias.v_nb, 0.5 * (low + high), 0.0) / i_px


def port_impedance(devices, op, frequencies, wiring=None):
    """Port impedance of the gyrator from a nodal model of its small-signal devices and its wiring."""
    nodes = NODES + tuple(node for node, master in BIAS_NODES if master in devices)
    index = {node: k for k, node in enumerate(nodes)}
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    impedance = np.empty(frequencies.shape, dtype=complex)
    for k, frequency in enumerate(frequencies):
        omega = 2 * math.pi * frequency
        y = np.zeros((len(nodes), len(nodes)), dtype=complex)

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

            # whole capacitance matrix, dQ/dV; the drain and source rows are not the gate column
            rows = {
                g: {g: values["cgs"] + values["cgd"] + values["cgb"], d: -values["cgd"],
                    s: -values["cgs"], b: -values["cgb"]},
                d: {g: values["qdg"], d: values["qdd"], s: values["qds"]},
                s: {g: values["qsg"], d: values["qsd"], s: values["qss"]},
            }
            for terminal in (d, s):
                rows[terminal][b] = -sum(rows[terminal][other] for other in (g, d, s))
            for row, entries in rows.items():
                for column, capacitance in entries.items():
                    i_row, i_column = index.get(row), index.get(column)
                    if i_row is not None and i_column is not None:
                        y[i_row, i_column] += 1j * omega * capacitance

        for (net_a, net_b), capacitance in (wiring or {}).items():
            stamp(net_a, net_b, 1j * omega * capacitance)

        current = np.zeros(len(nodes), dtype=complex)
        current[index["P"]] = 1.0
        impedance[k] = np.linalg.solve(y, current)[index["P"]]
    return impedance


def inductance(impedance, frequency):
    return impedance.imag / (2 * math.pi * frequency)


def predict(devices, tables, corner, bias, design):
    op = operating_point(devices, tables, corner, bias)
    every = dict(devices, **masters(devices))
    wiring = design["gyrator"].get("wiring")
    band = np.linspace(design["f_low"], design["f_high"], 21)
    z_band = port_impedance(every, op, band, wiring)
    z0 = port_impedance(every, op, [design["f0"]], wiring)[0]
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
    if not i_out >= ratio * i_peak:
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
    swing = design_gyrator.get("v_peak") or design_gyrator["i_peak"] * design_gyrator["l_target"] * 2 * math.pi * design["f0"]
    sat = {name: vdsat(values["gm_id"], temp) for name, values in small.items()}
    checks = [
        ("tail saturated", op["v_s"] - sat["MT"] - margin),
        ("output device saturated at the port's low peak", op["v_p"] - swing - sat["MC"] - margin),
        ("port load saturated at the port's high peak",
         bias.vddf - op["v_p"] - swing - sat["MPP"] - margin),
        ("pair output device saturated", op["v_x"] - op["v_s"] - sat["MB"] - margin),
        ("pair load saturated", bias.vddf - op["v_x"] - sat["MPX"] - margin),
    ]
    return [(name, value) for name, value in checks]


def check_latch(op, least=1.2):
    if not op["latch_ratio"] >= least:
        raise SizingError(
            f"{op['corner']}: with the port pulled low the tail passes {op['latch_ratio']:.3g} times the "
            f"current of MPX, below {least}, so the gyrator can latch with P low and X high")


def check_headroom(op, design_gyrator, design):
    failed = [(name, value) for name, value in headroom(op, design_gyrator, design) if not value >= 0]
    if failed:
        text = ", ".join(f"{name} short by {-value * 1e3:.0f} mV" for name, value in failed)
        raise SizingError(f"{op['corner']} at vddf = {op['bias'].vddf:.3f} V: {text}")


def _vr_for(devices, tables, corner, i_tail, design_gyrator, vddf):
    """Reference gate voltage that puts the pair's source at the tail's saturation voltage plus margin."""
    mt, ma = devices["MT"], devices["MA"]
    tail, pair = tables[corner][mt.model], tables[corner][ma.model]
    temp = CORNER_CONDITIONS[corner]["temp"]
    v_s = 0.2
    for _ in range(50):
        vgs_t = tail.vgs_at("id_w", i_tail / mt.width, mt.l, v_s, 0.0)
        gm_id_t = tail.lookup("gm_id", mt.l, v_s, 0.0, vgs_t)
        target = vdsat(gm_id_t, temp) + 2 * design_gyrator["vdsat_margin"]
        if abs(target - v_s) < 1e-6:
            break
        v_s = 0.5 * (v_s + target)
    vgs_a = pair.vgs_at("id_w", i_tail / 2 / ma.width, ma.l, vddf - v_s, v_s)
    return v_s + vgs_a, v_s


def vddf_at(corner, design):
    return CORNER_CONDITIONS[corner]["vdd"] - design["vddf_drop"]


def bias_at(devices, tables, corner, scale, nominal, design):
    """Gate voltages that give the aimed currents, and the currents of one-finger diode masters."""
    vddf = vddf_at(corner, design)
    i_tail = nominal["i_tail"] * scale
    i_out = nominal["i_out"] * scale
    vr, v_s = _vr_for(devices, tables, corner, i_tail, design["gyrator"], vddf)
    mt, mpp = devices["MT"], devices["MPP"]
    tail, load = tables[corner][mt.model], tables[corner][mpp.model]
    v_nb = tail.vgs_at("id_w", i_tail / mt.width, mt.l, v_s, 0.0)
    v_sg_pb = load.vgs_at("id_w", i_out / mpp.width, mpp.l, vddf - vr, 0.0)
    ib_n = tail.lookup("id_w", mt.l, v_nb, 0.0, v_nb) * mt.w
    ib_p = load.lookup("id_w", mpp.l, v_sg_pb, 0.0, v_sg_pb) * mpp.w
    return Bias(scale, i_tail, i_out, vr, vddf, v_nb, v_sg_pb, ib_n, ib_p)


def _root_from_above(error, high, low, what):
    """Root of error(x) reached by stepping down from high, where the error rises as x falls.

    Below the port's self-resonance the inductance turns negative, so a bracket over the whole range
    can hold two sign changes; the one nearest high is the working point.
    """
    # a start outside the tables (a device pushed out of saturation) steps down too
    while True:
        try:
            e_high = error(high)
            break
        except gmid.TableRangeError as outside:
            if high * 0.8 < low:
                raise SizingError(f"{what}: every value from {low:.3g} to {high:.3g} leaves the tables "
                                  f"({outside})") from None
            high *= 0.8
    start = high
    x, e_x = high, e_high
    while e_x < 0:
        if x * 0.8 < low:
            raise SizingError(f"{what}: no value from {low:.3g} to {start:.3g} reaches the target")
        high, e_high = x, e_x
        x *= 0.8
        e_x = error(x)
    if x == high:
        raise SizingError(f"{what}: already above the target at {high:.3g}")
    low_x, high_x = x, high
    for _ in range(60):
        middle = 0.5 * (low_x + high_x)
        if error(middle) >= 0:
            low_x = middle
        else:
            high_x = middle
        if high_x - low_x < 1e-5 * middle:
            break
    return 0.5 * (low_x + high_x)


def _above(inductance, target):
    """Inductance over the target; a port past its self-resonance counts as too large."""
    return inductance - target if inductance > 0 else math.inf


def _solve_scale(devices, tables, corner, nominal, design, low=0.3, high=3.0):
    """Bias scale at which the predicted inductance at f0 equals the target."""
    target = design["gyrator"]["l_target"]

    def error(scale):
        bias = bias_at(devices, tables, corner, scale, nominal, design)
        return _above(predict(devices, tables, corner, bias, design)["l"], target)

    return _root_from_above(error, high, low, f"{corner} bias scale for {target * 1e9:.3g} nH")


def _widths_for(tables, design, i_out, i_tail):
    """Device widths at their chosen gm/ID, from the typical tables."""
    roles = design["gyrator"]["devices"]
    vddf = vddf_at("tt", design)
    vds_n, vsb_pair = 0.9, 0.2

    def density(role, vds, vsb):
        table = tables["tt"][roles[role]["model"]]
        return table.at_gm_id("id_w", roles[role]["gm_id"], roles[role]["l"], vds, vsb)

    return {
        "MC": i_out / density("out", vds_n, 0.0),
        "MA": i_tail / 2 / density("pair", vds_n, vsb_pair),
        "MB": i_tail / 2 / density("pair", vds_n, vsb_pair),
        "MT": i_tail / density("tail", vsb_pair, 0.0),
        "MPP": i_out / density("load", vddf - vds_n, 0.0),
        "MPX": i_tail / 2 / density("load", vddf - vds_n, 0.0),
    }


def size(design, tables):
    """Devices and per-corner bias of the gyrator that meet the design file's targets."""
    gyrator = design["gyrator"]
    roles = gyrator["devices"]
    i_out = gyrator["out_ratio_aim"] * gyrator["i_peak"]

    for _ in range(6):
        # tail current that gives the target inductance at typical
        def l_error(i_tail):
            widths = _widths_for(tables, design, i_out, i_tail)
            devices = make_devices(widths, roles, 1e9)
            nominal = {"i_tail": i_tail, "i_out": i_out}
            bias = bias_at(devices, tables, "tt", 1.0, nominal, design)
            return _above(predict(devices, tables, "tt", bias, design)["l"], gyrator["l_target"])

        i_tail = _root_from_above(l_error, 8.0 * i_out, 0.02 * i_out,
                                  f"tt tail current for {gyrator['l_target'] * 1e9:.3g} nH")

        widths = _widths_for(tables, design, i_out, i_tail)
        devices = make_devices(widths, roles, gyrator["finger_max"])
        nominal = {"i_tail": i_tail, "i_out": i_out}
        scales = {corner: _solve_scale(devices, tables, corner, nominal, design) for corner in CORNERS}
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
        check_output_current(prediction["op"]["devices"]["MC"]["id"], gyrator["i_peak"], gyrator["out_ratio"],
                             corner)
        check_rez(prediction, corner)
        check_headroom(prediction["op"], gyrator, design)
        check_latch(prediction["op"])
        # without the layout's wiring too, so that the margin does not rest on one layout's couplings
        bare = predict(devices, tables, corner, bias, dict(design, gyrator=dict(gyrator, wiring=None)))
        check_rez(bare, f"{corner} without the layout's wiring")
        corners[corner] = {"bias": bias, "prediction": prediction, "bare": bare,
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


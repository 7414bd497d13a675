import json
import math
from pathlib import Path

from andros import amplitudes, buffers, engine, gmid, gyrator, shifter, synth, templates, write_all
from andros import design as design_file
from andros import display_path

# the bench's describing-function runs: a small drive for the small-signal value, 19 periods after 20 ns
SMALL_DRIVE = 0.1
TRAN = {"step": "1p", "start": "20n", "stop": "30n"}
STARTUP = {"ramp": "20n", "startup_step": "20p", "startup_stop": "300n", "startup_window": "280n"}


class RoleError(engine.EngineError):
    pass


def add_arguments(parser):
    parser.add_argument("design", help="design file, e.g. design/quadgen.toml")
    parser.add_argument("--cells", default="cells", help="folder for the cell netlists")
    parser.add_argument("--benches", default="benches", help="folder for the ngspice decks")
    parser.add_argument("--build", default="build/sizing", help="folder for the sizing reports")


def shifter_state(design):
    """The synthesised tee and the amplitudes at its gyrator ports at vin_pk."""
    synthesis = engine.synthesize(synth.target(design))
    levels = amplitudes.port_amplitudes(synthesis, design["vin_pk"], design["loads"], design["shifter"]["drive"])
    return synthesis, levels


def role_targets(design, synthesis, levels):
    """Inductance, peak current and peak voltage that each gyrator cell is sized for.

    A cell that serves two ports is sized for the larger amplitude, and its bench drives it at that port."""
    targets = {}
    for name, role in design["gyrator"]["roles"].items():
        ports = [levels.ports[port] for port in role["ports"]]
        if len({round(port.inductance, 15) for port in ports}) != 1:
            raise RoleError(f"role {name}: its ports {', '.join(role['ports'])} need different inductances")
        loudest = max(ports, key=lambda port: port.v_pk)
        targets[name] = {"cell": role["cell"], "port": loudest.name, "l_target": loudest.inductance,
                         "i_peak": max(port.i_pk for port in ports), "v_peak": loudest.v_pk}
    return targets


def role_design(design, name, target):
    shared = {key: value for key, value in design["gyrator"].items() if key not in ("roles", "wiring")}
    role = design["gyrator"]["roles"][name]
    gyrator_design = dict(shared, l_target=target["l_target"], i_peak=target["i_peak"], v_peak=target["v_peak"],
                          out_ratio_aim=role["out_ratio_aim"], devices=role["devices"])
    if "wiring" in role:
        gyrator_design["wiring"] = role["wiring"]
    return dict(design, gyrator=gyrator_design)


def _inductor_lines(name, node, inductance, model, f0):
    """An ideal inductor with the losses of the synthesis's gyrator model."""
    if model.tau:
        raise RoleError("the bench's ideal inductors cannot carry the model's loop delay")
    omega0 = 2 * math.pi * f0
    lines = []
    tail = node
    if not math.isinf(model.q_series):
        lines.append(f"R{name}s {node} {node}_{name} {omega0 * inductance / model.q_series:.6e}")
        tail = f"{node}_{name}"
    lines.append(f"L{name} {tail} 0 {inductance:.6e}")
    if not math.isinf(model.q_parallel):
        lines.append(f"R{name}p {node} 0 {omega0 * inductance * model.q_parallel:.6e}")
    if model.c_port:
        lines.append(f"C{name}p {node} 0 {model.c_port:.6e}")
    return lines


def network(synthesis, port):
    """Elements of the ideal tee between n1 and n3, with the cell's port at node ps."""
    values = synthesis.values
    model = synthesis.target.inductor
    f0 = synthesis.target.f0
    nodes = {"ngd_in": "b1", "tee": "m", "ngd_out": "b3"}
    nodes[port] = "ps"
    lines = []
    for side, key in (("1", "ngd_in"), ("3", "ngd_out")):
        lines.append(f"RN{side} n{side} a{side} {float(values['ngd_r']):.6e}")
        lines.append(f"CN{side} a{side} {nodes[key]} {float(values['ngd_c']):.6e}")
    lines.append(f"CS1 n1 {nodes['tee']} {float(values['pgd_c']):.6e}")
    lines.append(f"CS2 {nodes['tee']} n3 {float(values['pgd_c']):.6e}")
    for key, role, name in (("ngd_in", "ngd_l", "N1"), ("tee", "pgd_l", "T"), ("ngd_out", "ngd_l", "N3")):
        if key != port:
            lines += _inductor_lines(name, nodes[key], float(values[role]), model, f0)
    return lines


def render(design, result, cell="gyrator", bench=None):
    environment = templates()
    devices = result["devices"]
    corners = {}
    for corner, values in result["corners"].items():
        bias = values["bias"]
        corners[corner] = {
            "ib_n": bias.ib_n,
            "ib_p": bias.ib_p,
            "v_ref": bias.vr,
            "l_pred": values["prediction"]["l"],
            "l_bare": values["bare"]["l"],
        }
    context = {
        "cell": cell,
        "design_path": display_path(design["path"]),
        "devices": list(devices.values()),
        "l_target": design["gyrator"]["l_target"],
        "f0": design["f0"],
        "vddf_drop": design["vddf_drop"],
        "corners": corners,
        "diffusion": gmid.DIFFUSION_UM,
        "tail": devices["MT"],
        "load": devices["MPP"],
    }
    texts = {"netlist": environment.get_template("gyrator.spice.j2").render(context)}
    if bench is not None:
        context.update(bench, small=SMALL_DRIVE, **TRAN, **STARTUP)
        texts["bench"] = environment.get_template("gyrator.sp.j2").render(context)
    return texts


def report(result, target=None):
    devices = result["devices"]
    rows = {
        "devices": {name: {"model": d.model, "w": d.w, "l": d.l, "m": d.m, "width": round(d.width, 3)}
                    for name, d in devices.items()},
        "corners": {},
        "worst_rez_corner": gyrator.worst_rez_corner(result["corners"]),
    }
    if target is not None:
        rows["target"] = {"port": target["port"], "l_nh": round(target["l_target"] * 1e9, 4),
                          "i_peak_ua": round(target["i_peak"] * 1e6, 3), "v_peak_mv": round(target["v_peak"] * 1e3, 3)}
    for corner, values in result["corners"].items():
        bias = values["bias"]
        prediction = values["prediction"]
        op = prediction["op"]
        rows["corners"][corner] = {
            "scale": round(bias.scale, 5),
            "i_tail_ma": round(bias.i_tail * 1e3, 5),
            "i_out_ma": round(bias.i_out * 1e3, 5),
            "vr": round(bias.vr, 5),
            "ib_n_ua": round(bias.ib_n * 1e6, 4),
            "ib_p_ua": round(bias.ib_p * 1e6, 4),
            "latch_ratio": round(op["latch_ratio"], 3),
            "i_tail_dc_ma": round(op["devices"]["MT"]["id"] * 1e3, 5),
            "i_out_dc_ma": round(op["devices"]["MC"]["id"] * 1e3, 5),
            "vddf": round(bias.vddf, 5),
            "v_p": round(op["v_p"], 5),
            "v_x": round(op["v_x"], 5),
            "v_s": round(op["v_s"], 5),
            "l_nh": round(prediction["l"] * 1e9, 4),
            "l_bare_nh": round(values["bare"]["l"] * 1e9, 4),
            "q_bare": round(values["bare"]["q"], 3),
            "rez_min_bare_ohm": round(values["bare"]["rez_min"], 3),
            "q_f0": round(prediction["q"], 3),
            "rez_min_ohm": round(prediction["rez_min"], 3),
            "headroom_mv": {name: round(value * 1e3, 1) for name, value in values["headroom"]},
        }
    return rows


def size_roles(design, tables):
    """Each role's cell sized for its port's inductance and amplitude, with the shifter it sits in."""
    synthesis, levels = shifter_state(design)
    targets = role_targets(design, synthesis, levels)
    sized = {}
    for name, target in targets.items():
        role_file = role_design(design, name, target)
        try:
            result = gyrator.size(role_file, tables)
        except gyrator.SizingError as problem:
            raise gyrator.SizingError(f"{target['cell']}: {problem}") from None
        sized[name] = {"design": role_file, "target": target, "result": result}
    return synthesis, levels, sized


def run(args):
    design = design_file.load(args.design, needs=("gyrator", "shifter", "refarm", "buffers"))
    if "roles" not in design["gyrator"]:
        raise RoleError(f"{args.design}: [gyrator] has no [gyrator.roles] to size")
    tables = gyrator.load_tables()
    synthesis, levels, sized = size_roles(design, tables)
    outputs = {Path(args.build) / "amplitudes.json": json.dumps(amplitudes.table(levels), indent=2) + "\n"}
    for name, entry in sized.items():
        target, result, role_file = entry["target"], entry["result"], entry["design"]
        cell = target["cell"]
        bench = {"port": target["port"], "network": network(synthesis, target["port"]), "r0": design["r0"],
                 "drive": design["shifter"]["drive"]}
        texts = render(role_file, result, cell, bench)
        outputs[Path(args.cells) / f"{cell}.spice"] = texts["netlist"]
        outputs[Path(args.benches) / f"{cell}.sp"] = texts["bench"]
        outputs[Path(args.build) / f"{cell}.json"] = json.dumps(report(result, target), indent=2) + "\n"
    for cell, text in shifter.render(design, synthesis).items():
        outputs[Path(args.cells) / f"{cell}.spice"] = text
    for cell, text in buffers.render(design).items():
        outputs[Path(args.cells) / f"{cell}.spice"] = text
    for name, text in buffers.render_benches(design, levels).items():
        outputs[Path(args.benches) / f"{name}.sp"] = text
    write_all(outputs)
    for port in levels.ports.values():
        print(f"{port.name}: {port.inductance * 1e9:.4g} nH, {port.v_pk * 1e3:.4g} mV and "
              f"{port.i_pk * 1e6:.4g} uA peak at vin_pk times the drive")
    for name, entry in sized.items():
        summary = report(entry["result"])
        for corner, values in summary["corners"].items():
            print(f"{entry['target']['cell']} {corner}: L {values['l_nh']} nH, Q {values['q_f0']}, "
                  f"min Re Z {values['rez_min_ohm']} ohm, tail {values['i_tail_ma']} mA, "
                  f"output {values['i_out_ma']} mA, VR {values['vr']} V")
    return 0

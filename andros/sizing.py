import json
from pathlib import Path

from andros import design as design_file
from andros import display_path, gmid, gyrator, templates, write_all


def add_arguments(parser):
    parser.add_argument("design", help="design file, e.g. design/quadgen.toml")
    parser.add_argument("--cells", default="cells", help="folder for the cell netlists")
    parser.add_argument("--benches", default="benches", help="folder for the ngspice decks")
    parser.add_argument("--build", default="build/sizing", help="folder for the sizing report")


def render(design, result):
    environment = templates()
    devices = result["devices"]
    corners = {}
    for corner, values in result["corners"].items():
        bias = values["bias"]
        corners[corner] = {
            "ib_n": bias.ib_n,
            "ib_p": bias.ib_p,
            "vr": bias.vr,
            "l_pred": values["prediction"]["l"],
            "l_bare": values["bare"]["l"],
        }
    context = {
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
    return {
        "netlist": environment.get_template("gyrator.spice.j2").render(context),
        "bench": environment.get_template("gyrator.sp.j2").render(context),
    }


def report(result):
    devices = result["devices"]
    rows = {
        "devices": {name: {"model": d.model, "w": d.w, "l": d.l, "m": d.m, "width": round(d.width, 3)}
                    for name, d in devices.items()},
        "corners": {},
        "worst_rez_corner": gyrator.worst_rez_corner(result["corners"]),
    }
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


def run(args):
    design = design_file.load(args.design, needs=("gyrator",))
    tables = gyrator.load_tables()
    result = gyrator.size(design, tables)
    texts = render(design, result)
    summary = report(result)
    write_all({
        Path(args.cells) / "gyrator.spice": texts["netlist"],
        Path(args.benches) / "gyrator.sp": texts["bench"],
        Path(args.build) / "gyrator.json": json.dumps(summary, indent=2) + "\n",
    })
    for corner, values in summary["corners"].items():
        print(f"{corner}: L {values['l_nh']} nH, Q {values['q_f0']}, min Re Z {values['rez_min_ohm']} ohm, "
              f"tail {values['i_tail_ma']} mA, output {values['i_out_ma']} mA, VR {values['vr']} V")
    print(f"least Re Z at {summary['worst_rez_corner']}")
    return 0

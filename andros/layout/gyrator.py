from pathlib import Path

from andros import AndrosError
from andros.layout import library

MODELS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p"}
TERMINALS = ("d", "g", "s", "b")
DEVICES = {"MT": "n", "MA": "n", "MB": "n", "MC": "n", "MPX": "p", "MPP": "p"}
# port, piece it is labelled on, class and use
PINS = (
    ("P", "pair tg", "inout", "signal"),
    ("NB", "tail bg", "input", "signal"),
    ("PB", "load tg", "input", "signal"),
    ("VR", "pair bg", "input", "signal"),
    ("VDD", "load ring", "inout", "power"),
    ("VSS", "tail ring", "inout", "ground"),
)

# two metal2 tracks must fit over the fingers, hence the narrowest width
MIN_WIDTH = 1.0
MIN_LENGTH = 0.15


def check_devices(devices):
    """Check the device table and return the nets of the gyrator by role."""
    if not isinstance(devices, dict):
        raise AndrosError("the device table must be a dict keyed by device name")
    for name in devices:
        if name not in DEVICES:
            raise AndrosError(f"device {name} is not part of the gyrator cell")
    for name, kind in DEVICES.items():
        if name not in devices:
            raise AndrosError(f"device {name} is missing from the device table")
        device = devices[name]
        model = device.get("type")
        if model not in MODELS:
            raise AndrosError(f"device {name}: unknown type {model!r}")
        if MODELS[model] != kind:
            raise AndrosError(f"device {name}: type {model} does not fit its row, which needs a {kind}fet")
        for terminal in TERMINALS:
            net = device.get(terminal)
            if not net:
                raise AndrosError(f"device {name}: terminal {terminal} is missing")
            if not library.NET_NAME.match(str(net)):
                raise AndrosError(f"device {name}: net name {net!r} cannot be used as a label")
        width = library.number(device.get("w"), name, "w")
        length = library.number(device.get("l"), name, "l")
        fingers = device.get("m")
        if not isinstance(fingers, int) or isinstance(fingers, bool):
            raise AndrosError(f"device {name}: m = {fingers!r} is not a whole number")
        if width < MIN_WIDTH:
            raise AndrosError(f"device {name}: w = {width} um is below the {MIN_WIDTH} um that the layout needs")
        if length < MIN_LENGTH:
            raise AndrosError(f"device {name}: l = {length} um is below the kit's {MIN_LENGTH} um")
        if fingers < 1:
            raise AndrosError(f"device {name}: m = {fingers}, but it needs at least one finger")
        if not (library.on_grid(width) and library.on_grid(length)):
            raise AndrosError(f"device {name}: w and l must be multiples of {library.GRID} um")

    nets = {
        "P": devices["MA"]["g"],
        "X": devices["MB"]["d"],
        "S": devices["MA"]["s"],
        "NB": devices["MT"]["g"],
        "PB": devices["MPX"]["g"],
        "VR": devices["MB"]["g"],
        "VDD": devices["MA"]["d"],
        "VSS": devices["MT"]["s"],
    }
    expected = {
        "MT": {"d": "S", "g": "NB", "s": "VSS", "b": "VSS"},
        "MA": {"d": "VDD", "g": "P", "s": "S", "b": "VSS"},
        "MB": {"d": "X", "g": "VR", "s": "S", "b": "VSS"},
        "MC": {"d": "P", "g": "X", "s": "VSS", "b": "VSS"},
        "MPX": {"d": "X", "g": "PB", "s": "VDD", "b": "VDD"},
        "MPP": {"d": "P", "g": "PB", "s": "VDD", "b": "VDD"},
    }
    for name, roles in expected.items():
        for terminal, role in roles.items():
            if devices[name][terminal] != nets[role]:
                raise AndrosError(
                    f"device {name}: terminal {terminal} is on {devices[name][terminal]}, "
                    f"but the gyrator needs it on {nets[role]} ({role})"
                )
    if len(set(nets.values())) != len(nets):
        raise AndrosError("the gyrator nets P X S NB PB VR VDD VSS must all be different")
    return nets


def centroid_order(outer, outer_count, inner, inner_count):
    """Segments (device, fingers) of a one-row common-centroid pair.

    The outer device takes both ends and the inner one the middle. When both
    counts are odd no row is exactly common-centroid, and the inner device
    then has one finger more to the right of the outer device's centre finger.
    """
    if outer_count % 2 == 0:
        order = [(outer, outer_count // 2), (inner, inner_count), (outer, outer_count // 2)]
    elif inner_count % 2 == 0:
        side = outer_count // 2
        order = [(outer, side), (inner, inner_count // 2), (outer, 1),
                 (inner, inner_count // 2), (outer, side)]
    else:
        side = outer_count // 2
        middle = inner_count // 2
        order = [(outer, side), (inner, middle), (outer, 1), (inner, middle + 1), (outer, side)]
    merged = []
    for name, fingers in order:
        if fingers == 0:
            continue
        if merged and merged[-1][0] == name:
            merged[-1] = (name, merged[-1][1] + fingers)
        else:
            merged.append((name, fingers))
    return merged


def _cell_name(top, device, fingers):
    kind = device["type"].split("_")[0]
    width = f"{device['w']:.3f}".replace(".", "p")
    length = f"{device['l']:.3f}".replace(".", "p")
    return f"{top}_{kind}_w{width}_l{length}_nf{fingers}"


def gyrator_tcl(devices, gds_path, top="gyrator"):
    """Return a Magic Tcl script that draws a gyrator cell named top and writes its GDS."""
    if not library.NET_NAME.match(top):
        raise AndrosError(f"{top!r} cannot name a cell")
    nets = check_devices(devices)
    cells = {}

    def cell(name, fingers):
        device = devices[name]
        key = _cell_name(top, device, fingers)
        cells[key] = (device["type"], MODELS[device["type"]], device["w"], device["l"], fingers)
        return key

    def segment(name, fingers):
        device = devices[name]
        return (f"{{cell {cell(name, fingers)} device {name} "
                f"d {device['d']} g {device['g']} s {device['s']}}}")

    def dummy(name):
        return f"{{cell {cell(name, 1)} dummy 1}}"

    def items(order):
        entries = [dummy(order[0][0])]
        entries += [segment(name, fingers) for name, fingers in order]
        entries.append(dummy(order[-1][0]))
        return " ".join(entries)

    tail = [("MT", devices["MT"]["m"]), ("MC", devices["MC"]["m"])]
    pair = centroid_order("MA", devices["MA"]["m"], "MB", devices["MB"]["m"])
    load = centroid_order("MPP", devices["MPP"]["m"], "MPX", devices["MPX"]["m"])
    rows = [
        f"layout::row tail n {nets['VSS']} {{{items(tail)}}} {nets['X']} {nets['NB']}",
        f"layout::row pair n {nets['VSS']} {{{items(pair)}}} {nets['P']} {nets['VR']}",
        f"layout::row load p {nets['VDD']} {{{items(load)}}} {nets['PB']} {nets['PB']}",
    ]

    lines = [library.LIBRARY.strip("\n"), "", f"set layout::top {top}", "", "if {[catch {", "layout::setup"]
    for key, (model, kind, width, length, fingers) in cells.items():
        lines.append(f"layout::device {key} sky130_fd_pr__{model} {kind} {width:.3f} {length:.3f} {fingers}")
    lines += rows
    # a pair with an odd outer count has an outer piece at the centre of its
    # row, right in the path of the other row's centre risers, so its net
    # turns through a line of the upper channel
    upper = [nets["X"]]
    links = [
        f"layout::link {nets['X']} {{pair ut}} {{upper hub}}",
        f"layout::link {nets['X']} {{load ut}} {{upper hub}}",
    ]
    turns = []
    if devices["MPP"]["m"] % 2:
        upper.append(nets["P"])
        links.append(f"layout::link {nets['P']} {{load ut}} {{upper hub}}")
        turns.append(f"layout::link {nets['P']} {{pair tg}} {{upper hub}} merge")
    else:
        links.append(f"layout::link {nets['P']} {{load ut}} {{pair tg}}")
    if devices["MA"]["m"] % 2:
        upper.insert(0, nets["VDD"])
        links.append(f"layout::link {nets['VDD']} {{pair ut}} {{upper hub}}")
        turns.append(f"layout::link {nets['VDD']} {{load lt}} {{upper hub}} merge")
    else:
        links.append(f"layout::link {nets['VDD']} {{pair ut}} {{load lt}}")
    links += turns
    links += [
        f"layout::link {nets['X']} {{tail tg}} {{upper hub}} merge",
        f"layout::link {nets['S']} {{tail ut}} {{pair lt}}",
        f"layout::link {nets['P']} {{tail ut}} {{pair tg}}",
    ]
    lines += [
        f"layout::stack {{tail pair load}} {{{{lower {{}}}} {{upper {{{' '.join(upper)}}}}}}}",
        "",
        "# narrow pieces first, so that their risers keep the middle of their own devices",
    ]
    lines += links
    lines += ["layout::finish", ""]
    lines += [f"layout::pin {nets[port]} {{{where}}} {kind} {use}" for port, where, kind, use in PINS]
    lines += [
        "",
        "select top cell",
        f"gds write {library.tcl_path(gds_path)}",
        "} message]} {",
        '    puts stderr "gyrator layout failed: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def build(spice_path, gds_path, script_path, cell="gyrator"):
    devices = library.read_devices(spice_path, cell)
    script = gyrator_tcl(devices, Path(gds_path).resolve(), cell)
    return library.run_magic(script, gds_path, script_path, "gyrator")

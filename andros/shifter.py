import math

from andros import AndrosError, display_path, passives, templates

# gyrator instances of the shifter, by the port of the tee that each one is, and the node each one sits on
INSTANCES = {"ngd_in": "1", "tee": "T", "ngd_out": "3"}
NODES = {"ngd_in": "L1", "tee": "T", "ngd_out": "L3"}
SHIFTER_PORTS = ("IN", "OUT", "L1", *(f"{name}{suffix}" for suffix in INSTANCES.values() for name in ("NB", "PB", "VR")),
                 "VDD", "VSS")
REFARM_PORTS = ("IN", "OUT", "VSS")


class CellError(AndrosError):
    pass


def bias_pins(port):
    """Bias pins of the gyrator at one port of the tee, in the gyrator's own order."""
    suffix = INSTANCES[port]
    return tuple(f"{name}{suffix}" for name in ("NB", "PB", "VR"))


def attenuator(r0, s21_db):
    """Shunt and series resistors of a matched pi attenuator with the given |S21| between r0 ports."""
    if not (isinstance(r0, (int, float)) and math.isfinite(r0) and r0 > 0):
        raise CellError(f"the reference arm needs a positive R0, not {r0!r}")
    if not (isinstance(s21_db, (int, float)) and math.isfinite(s21_db) and s21_db < 0):
        raise CellError(f"the reference arm's |S21| must be below 0 dB, not {s21_db!r}")
    loss = 10 ** (s21_db / 20)
    return r0 * (1 + loss) / (1 - loss), r0 * (1 - loss ** 2) / (2 * loss)


def _resistor(name, value, ends, width=None):
    mapped = passives.resistor(value, width)
    geometry = mapped["geometry"]
    return {"name": name, "ends": ends, "device": mapped["device"], "l": geometry["l"], "w": geometry["w"],
            "value": mapped["value"], "target": value}


def _capacitor(name, value, top, bottom):
    mapped = passives.capacitor(value)
    geometry = mapped["geometry"]
    return {"name": name, "top": top, "bottom": bottom, "device": mapped["device"], "w": geometry["w"],
            "l": geometry["l"], "value": mapped["value"], "target": value}


def shifter_elements(synthesis):
    """Passives of the tee and its two NGD branches, each mapped to one kit device.

    The MIM's bottom plate (metal3) carries the larger parasitic, so it faces the resistor or the arm's
    own node, and every top plate faces a gyrator port."""
    if synthesis.form != "tee":
        raise CellError(f"the shifter cell is drawn for the tee form, not the {synthesis.form} form")
    values = {role: float(value) for role, value in synthesis.values.items()}
    try:
        return {
            "resistors": [_resistor("RN1", values["ngd_r"], ("IN", "A1")),
                          _resistor("RN3", values["ngd_r"], ("OUT", "A3"))],
            "capacitors": [_capacitor("CN1", values["ngd_c"], "L1", "A1"),
                           _capacitor("CS1", values["pgd_c"], "T", "IN"),
                           _capacitor("CS2", values["pgd_c"], "T", "OUT"),
                           _capacitor("CN3", values["ngd_c"], "L3", "A3")],
        }
    except passives.PassivesError as problem:
        raise CellError(f"shifter: {problem}") from None


def refarm_elements(r0, s21_db, width=None, series_width=None):
    """The attenuator's res_high_po legs, the shunt legs of one width and the series leg of series_width (both
    the kit's widest by default; the series leg takes the shunt legs' width when only that is given)."""
    shunt, series = attenuator(r0, s21_db)
    series_width = width if series_width is None else series_width
    try:
        legs = [_resistor("RP1", shunt, ("IN", "VSS"), width), _resistor("RS", series, ("IN", "OUT"), series_width),
                _resistor("RP2", shunt, ("OUT", "VSS"), width)]
    except passives.PassivesError as problem:
        raise CellError(f"refarm: {problem}") from None
    return {"resistors": legs, "shunt": shunt, "series": series}


def gyrators(design):
    """The gyrator instance at each port of the tee, with its cell and its own bias pins."""
    found = []
    cells = {port: role["cell"] for role in design["gyrator"]["roles"].values() for port in role["ports"]}
    for port, suffix in INSTANCES.items():
        if port not in cells:
            raise CellError(f"no gyrator role holds the tee's port {port}")
        found.append({"name": f"XG{suffix}", "port": port, "node": NODES[port], "bias": bias_pins(port),
                      "cell": cells[port]})
    return found


def render(design, synthesis):
    """Netlists of the shifter and of the reference arm."""
    environment = templates()
    reference = design.get("refarm", {"s21_db": synthesis.figures["s21_f0_db"]})
    context = {"design_path": display_path(design["path"]), "r0": design["r0"], "f0": design["f0"],
               "s21_db": reference["s21_db"]}
    refarm = refarm_elements(design["r0"], reference["s21_db"], reference.get("width"), reference.get("series_width"))
    return {
        "shifter": environment.get_template("shifter.spice.j2").render(
            context, ports=SHIFTER_PORTS, gyrators=gyrators(design), **shifter_elements(synthesis)),
        "refarm": environment.get_template("refarm.spice.j2").render(context, ports=REFARM_PORTS, **refarm),
    }

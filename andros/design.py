import math
from pathlib import Path

from andros import AndrosError, read_toml, wiring

KITS = ("sky130",)
CORNERS = ("tt", "ss", "ff")

# corner conditions of the locked limits, used where the tool simulates or looks up tables
CORNER_CONDITIONS = {
    "tt": {"vdd": 1.8, "temp": 27.0},
    "ss": {"vdd": 1.62, "temp": 100.0},
    "ff": {"vdd": 1.98, "temp": -40.0},
}

ROLES = ("out", "pair", "tail", "load")
NFETS = ("nfet_01v8", "nfet_01v8_lvt")
MODELS = {"out": NFETS, "pair": NFETS, "tail": NFETS, "load": ("pfet_01v8",)}


SECTIONS = ("gyrator", "shifter", "refarm", "buffers")
# the design file's table behind each section that is not named after one
RAW_SECTIONS = {"buffers": "squarer"}

# gyrator cells by their place in the tee, each named gyrator_<role>
GYRATOR_ROLES = ("ngd", "tee")
GYRATOR_PORTS = ("ngd_in", "tee", "ngd_out")

# what the Q arm drives at f0, each a conductance and a capacitance to ground at its node of the tee
LOADS = ("buffer", "detector_input", "detector_inductor")

# fields of the shifter's gyrator model, and whether zero is allowed
INDUCTOR_FIELDS = {"q_series": False, "q_parallel": False, "c_port": True, "tau": True}


class DesignError(AndrosError):
    pass


def _number(table, key, where, low=None, high=None):
    if key not in table:
        raise DesignError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: field '{key}' must be a number, not {value!r}")
    try:
        value = float(value)
    except OverflowError:
        raise DesignError(f"{where}: field '{key}' is too large for a number ({len(str(value))} digits)") from None
    if not math.isfinite(value):
        raise DesignError(f"{where}: field '{key}' must be a finite number, not {value!r}")
    if low is not None and value <= low:
        raise DesignError(f"{where}: field '{key}' = {value} must be above {low}")
    if high is not None and value >= high:
        raise DesignError(f"{where}: field '{key}' = {value} must be below {high}")
    return value


def _section(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing section [{key}]")
    if not isinstance(table[key], dict):
        raise DesignError(f"{where}: [{key}] must be a table")
    return table[key]


def _conditions(raw, where):
    conditions = _section(raw, "conditions", where)
    cwhere = f"{where} [conditions]"
    design = {name: _number(conditions, name, cwhere, low=0) for name in ("f0", "f_low", "f_high", "r0")}
    if not design["f_low"] < design["f0"] < design["f_high"]:
        raise DesignError(f"{cwhere}: f_low < f0 < f_high does not hold")
    if "vin_pk" in conditions:
        design["vin_pk"] = _number(conditions, "vin_pk", cwhere, low=0)
    if "vddf_drop" in conditions:
        design["vddf_drop"] = _number(conditions, "vddf_drop", cwhere, low=-1e-12, high=0.5)
    if "c_load" in conditions:
        raise DesignError(f"{cwhere}: 'c_load' is no longer read; give the buffer's input as buffer = {{g = ..., c = ...}} "
                          "in [loads]")
    return design


def _loads(raw, where):
    """Conductance in S and capacitance in F of each load; a load not given is none."""
    loads = {name: (0.0, 0.0) for name in LOADS}
    if "loads" not in raw:
        return loads
    table = _section(raw, "loads", where)
    lwhere = f"{where} [loads]"
    unknown = sorted(set(table) - set(LOADS))
    if unknown:
        raise DesignError(f"{lwhere}: unknown load '{unknown[0]}' (known: {', '.join(LOADS)})")
    for name, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"g", "c"}:
            raise DesignError(f"{lwhere}: '{name}' must be a table of exactly g (S) and c (F), not {entry!r}")
        loads[name] = (_number(entry, "g", f"{lwhere} {name}", low=-1e-30),
                       _number(entry, "c", f"{lwhere} {name}", low=-1e-30))
    return loads


def _devices(devices, where, partial=False):
    parsed = {}
    for role in ROLES:
        if partial and role not in devices:
            continue
        dwhere = f"{where} [devices.{role}]"
        entry = _section(devices, role, f"{where} [devices]")
        model = entry.get("model")
        if model not in MODELS[role]:
            raise DesignError(f"{dwhere}: model {model!r} is not one of {', '.join(MODELS[role])}")
        parsed[role] = {
            "model": model,
            "l": _number(entry, "l", dwhere, low=0),
            "gm_id": _number(entry, "gm_id", dwhere, low=0),
        }
    unknown = sorted(set(devices) - set(ROLES))
    if unknown:
        raise DesignError(f"{where} [devices]: unknown device role '{unknown[0]}' (known: {', '.join(ROLES)})")
    return parsed


def _wiring(table, path, where):
    if not isinstance(table["wiring"], str):
        raise DesignError(f"{where}: 'wiring' must be a path")
    return wiring.load(path.parent / table["wiring"])


def _roles(gyrator, path, gwhere, shared):
    roles = _section(gyrator, "roles", gwhere)
    if not roles:
        raise DesignError(f"{gwhere} [roles]: no gyrator role")
    parsed, taken = {}, {}
    for name, entry in roles.items():
        rwhere = f"{gwhere} [roles.{name}]"
        if name not in GYRATOR_ROLES:
            raise DesignError(f"{rwhere}: unknown role (known: {', '.join(GYRATOR_ROLES)})")
        if not isinstance(entry, dict):
            raise DesignError(f"{rwhere}: must be a table")
        ports = entry.get("ports")
        if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
            raise DesignError(f"{rwhere}: 'ports' must be a list of port names ({', '.join(GYRATOR_PORTS)})")
        for port in ports:
            if port not in GYRATOR_PORTS:
                raise DesignError(f"{rwhere}: unknown port '{port}' (known: {', '.join(GYRATOR_PORTS)})")
            if port in taken:
                raise DesignError(f"{rwhere}: port '{port}' is already the role {taken[port]}'s")
            taken[port] = name
        role = {"cell": f"gyrator_{name}", "ports": tuple(ports),
                "out_ratio_aim": _number(entry, "out_ratio_aim", rwhere, low=0) if "out_ratio_aim" in entry
                else shared["out_ratio_aim"],
                "devices": dict(shared["devices"])}
        if role["out_ratio_aim"] < shared["out_ratio"]:
            raise DesignError(f"{rwhere}: out_ratio_aim must not be below out_ratio")
        if "devices" in entry:
            role["devices"].update(_devices(_section(entry, "devices", rwhere), rwhere, partial=True))
        if "wiring" in entry:
            role["wiring"] = _wiring(entry, path, rwhere)
        parsed[name] = role
    return parsed


def _gyrator(raw, path, design):
    where = str(path)
    for name in ("vin_pk", "vddf_drop"):
        if name not in design:
            raise DesignError(f"{where} [conditions]: missing field '{name}'")
    gyrator = _section(raw, "gyrator", where)
    gwhere = f"{where} [gyrator]"
    parsed = {
        "out_ratio": _number(gyrator, "out_ratio", gwhere, low=0),
        "out_ratio_aim": _number(gyrator, "out_ratio_aim", gwhere, low=0),
        "finger_max": _number(gyrator, "finger_max", gwhere, low=0.42),
    }
    if parsed["out_ratio_aim"] < parsed["out_ratio"]:
        raise DesignError(f"{gwhere}: out_ratio_aim must not be below out_ratio")

    parsed["devices"] = _devices(_section(gyrator, "devices", gwhere), gwhere)

    # one cell sized from the file's own targets, or one cell a role with targets from the shifter
    if "roles" in gyrator:
        parsed["roles"] = _roles(gyrator, path, gwhere, parsed)
    else:
        parsed["l_target"] = _number(gyrator, "l_target", gwhere, low=0)
        parsed["i_peak"] = _number(gyrator, "i_peak", gwhere, low=0)
    if "wiring" in gyrator:
        parsed["wiring"] = _wiring(gyrator, path, gwhere)

    margins = _section(gyrator, "margins", gwhere)
    parsed["vdsat_margin"] = _number(margins, "vdsat", f"{gwhere} [margins]", low=-1e-12)
    return parsed


def _shifter(raw, where):
    shifter = _section(raw, "shifter", where)
    swhere = f"{where} [shifter]"
    parsed = {"phi0_deg": _number(shifter, "phi0_deg", swhere)}
    if parsed["phi0_deg"] == 0:
        raise DesignError(f"{swhere}: phi0_deg = 0 selects no form (negative gives the pi form, positive the tee)")
    parsed["offset_deg"] = _number(shifter, "offset_deg", swhere) if "offset_deg" in shifter else 0.0
    # input divider common to both arms
    parsed["drive"] = _number(shifter, "drive", swhere, low=0, high=1 + 1e-12) if "drive" in shifter else 1.0
    for name in ("flatness_max_deg", "s21_min_db", "rl_min_db"):
        if name in shifter:
            parsed[name] = _number(shifter, name, swhere, low=0 if name == "flatness_max_deg" else None)

    # gyrator model of the synthesis; an absent field is lossless
    model = shifter.get("inductor", {})
    if not isinstance(model, dict):
        raise DesignError(f"{swhere}: 'inductor' must be a table")
    mwhere = f"{swhere} [inductor]"
    unknown = sorted(set(model) - set(INDUCTOR_FIELDS))
    if unknown:
        raise DesignError(f"{mwhere}: unknown field '{unknown[0]}' (known: {', '.join(INDUCTOR_FIELDS)})")
    parsed["inductor"] = {}
    for name, zero in INDUCTOR_FIELDS.items():
        if name not in model:
            continue
        value = _number(model, name, mwhere)
        if value < 0 or (value == 0 and not zero):
            raise DesignError(f"{mwhere}: field '{name}' = {value:g} must be {'0 or more' if zero else 'above 0'}")
        parsed["inductor"][name] = value
    return parsed


def _refarm(raw, where):
    refarm = _section(raw, "refarm", where)
    rwhere = f"{where} [refarm]"
    unknown = sorted(set(refarm) - {"s21_db", "width", "series_width"})
    if unknown:
        raise DesignError(f"{rwhere}: unknown field '{unknown[0]}' (known: s21_db, width, series_width)")
    # a matched attenuator has loss, and none past 40 dB is a reference for the shifter
    parsed = {"s21_db": _number(refarm, "s21_db", rwhere, low=-40, high=0)}
    for name in ("width", "series_width"):
        if name in refarm:
            parsed[name] = _number(refarm, name, rwhere, low=0)
    return parsed


def load(path, needs=None):
    """The design file as a dict; with needs, only those sections are read and each must be there."""
    path = Path(path)
    raw = read_toml(path, "design file", DesignError)
    where = str(path)

    kit = raw.get("kit")
    if kit is None:
        raise DesignError(f"{where}: missing field 'kit'")
    if kit not in KITS:
        raise DesignError(f"{where}: kit '{kit}' is not one this tool sizes for (known: {', '.join(KITS)})")

    design = {"path": path, "kit": kit, "block": raw.get("block", "quadgen")}
    design.update(_conditions(raw, where))
    design["loads"] = _loads(raw, where)
    for name in needs or ():
        if name not in SECTIONS:
            raise DesignError(f"unknown design section '{name}'")
        if RAW_SECTIONS.get(name, name) not in raw:
            raise DesignError(f"{where}: missing section [{RAW_SECTIONS.get(name, name)}]")
    wanted = [name for name in SECTIONS if RAW_SECTIONS.get(name, name) in raw] if needs is None else needs
    if "gyrator" in wanted:
        design["gyrator"] = _gyrator(raw, path, design)
    if "shifter" in wanted:
        design["shifter"] = _shifter(raw, where)
    if "refarm" in wanted:
        design["refarm"] = _refarm(raw, where)
    if "buffers" in wanted:
        from andros import buffers

        try:
            design["buffers"] = buffers.parse(raw, where)
        except buffers.BufferError as problem:
            raise DesignError(str(problem)) from None
    return design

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


SECTIONS = ("gyrator", "shifter")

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
    return design


def _gyrator(raw, path, design):
    where = str(path)
    for name in ("vin_pk", "vddf_drop"):
        if name not in design:
            raise DesignError(f"{where} [conditions]: missing field '{name}'")
    gyrator = _section(raw, "gyrator", where)
    gwhere = f"{where} [gyrator]"
    parsed = {
        "l_target": _number(gyrator, "l_target", gwhere, low=0),
        "i_peak": _number(gyrator, "i_peak", gwhere, low=0),
        "out_ratio": _number(gyrator, "out_ratio", gwhere, low=0),
        "out_ratio_aim": _number(gyrator, "out_ratio_aim", gwhere, low=0),
        "finger_max": _number(gyrator, "finger_max", gwhere, low=0.42),
    }
    if parsed["out_ratio_aim"] < parsed["out_ratio"]:
        raise DesignError(f"{gwhere}: out_ratio_aim must not be below out_ratio")

    devices = _section(gyrator, "devices", gwhere)
    parsed["devices"] = {}
    for role in ROLES:
        dwhere = f"{gwhere} [devices.{role}]"
        entry = _section(devices, role, f"{gwhere} [devices]")
        model = entry.get("model")
        if model not in MODELS[role]:
            raise DesignError(f"{dwhere}: model {model!r} is not one of {', '.join(MODELS[role])}")
        parsed["devices"][role] = {
            "model": model,
            "l": _number(entry, "l", dwhere, low=0),
            "gm_id": _number(entry, "gm_id", dwhere, low=0),
        }

    # wiring capacitance of the laid-out cell, when there is one
    if "wiring" in gyrator:
        if not isinstance(gyrator["wiring"], str):
            raise DesignError(f"{gwhere}: 'wiring' must be a path")
        parsed["wiring"] = wiring.load(path.parent / gyrator["wiring"])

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
    for name in needs or ():
        if name not in SECTIONS:
            raise DesignError(f"unknown design section '{name}'")
        if name not in raw:
            raise DesignError(f"{where}: missing section [{name}]")
    wanted = [name for name in SECTIONS if name in raw] if needs is None else needs
    if "gyrator" in wanted:
        design["gyrator"] = _gyrator(raw, path, design)
    if "shifter" in wanted:
        design["shifter"] = _shifter(raw, where)
    return design

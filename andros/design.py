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


class DesignError(AndrosError):
    pass


def _number(table, key, where, low=None, high=None):
    if key not in table:
        raise DesignError(f"{where}: missing field '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: field '{key}' must be a number, not {value!r}")
    if low is not None and value <= low:
        raise DesignError(f"{where}: field '{key}' = {value} must be above {low}")
    if high is not None and value >= high:
        raise DesignError(f"{where}: field '{key}' = {value} must be below {high}")
    return float(value)


def _section(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: missing section [{key}]")
    if not isinstance(table[key], dict):
        raise DesignError(f"{where}: [{key}] must be a table")
    return table[key]


def load(path):
    path = Path(path)
    raw = read_toml(path, "design file", DesignError)
    where = str(path)

    kit = raw.get("kit")
    if kit is None:
        raise DesignError(f"{where}: missing field 'kit'")
    if kit not in KITS:
        raise DesignError(f"{where}: kit '{kit}' is not one this tool sizes for (known: {', '.join(KITS)})")

    conditions = _section(raw, "conditions", where)
    design = {
        "path": path,
        "kit": kit,
        "block": raw.get("block", "quadgen"),
        "f0": _number(conditions, "f0", f"{where} [conditions]", low=0),
        "f_low": _number(conditions, "f_low", f"{where} [conditions]", low=0),
        "f_high": _number(conditions, "f_high", f"{where} [conditions]", low=0),
        "vin_pk": _number(conditions, "vin_pk", f"{where} [conditions]", low=0),
        "r0": _number(conditions, "r0", f"{where} [conditions]", low=0),
        "vddf_drop": _number(conditions, "vddf_drop", f"{where} [conditions]", low=-1e-12, high=0.5),
    }
    if not design["f_low"] < design["f0"] < design["f_high"]:
        raise DesignError(f"{where} [conditions]: f_low < f0 < f_high does not hold")

    gyrator = _section(raw, "gyrator", where)
    gwhere = f"{where} [gyrator]"
    design["gyrator"] = {
        "l_target": _number(gyrator, "l_target", gwhere, low=0),
        "i_peak": _number(gyrator, "i_peak", gwhere, low=0),
        "out_ratio": _number(gyrator, "out_ratio", gwhere, low=0),
        "out_ratio_aim": _number(gyrator, "out_ratio_aim", gwhere, low=0),
        "finger_max": _number(gyrator, "finger_max", gwhere, low=0.42),
    }
    if design["gyrator"]["out_ratio_aim"] < design["gyrator"]["out_ratio"]:
        raise DesignError(f"{gwhere}: out_ratio_aim must not be below out_ratio")

    devices = _section(gyrator, "devices", gwhere)
    design["gyrator"]["devices"] = {}
    for role in ROLES:
        dwhere = f"{gwhere} [devices.{role}]"
        entry = _section(devices, role, f"{gwhere} [devices]")
        model = entry.get("model")
        if model not in MODELS[role]:
            raise DesignError(f"{dwhere}: model {model!r} is not one of {', '.join(MODELS[role])}")
        design["gyrator"]["devices"][role] = {
            "model": model,
            "l": _number(entry, "l", dwhere, low=0),
            "gm_id": _number(entry, "gm_id", dwhere, low=0),
        }

    # wiring capacitance of the laid-out cell, when there is one
    if "wiring" in gyrator:
        if not isinstance(gyrator["wiring"], str):
            raise DesignError(f"{gwhere}: 'wiring' must be a path")
        design["gyrator"]["wiring"] = wiring.load(path.parent / gyrator["wiring"])

    margins = _section(gyrator, "margins", gwhere)
    design["gyrator"]["vdsat_margin"] = _number(margins, "vdsat", f"{gwhere} [margins]", low=-1e-12)
    return design

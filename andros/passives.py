import math
import numbers

from andros import AndrosError
from andros.design import CORNER_CONDITIONS

# layout grid, um; the kit's generators centre a device on its origin, so each side must halve onto 5 nm
GRID = 0.01
# largest distance of a mapped value from its target
TOLERANCE = 0.005

# least resistance of one res_high_po leg, ohm
MINIMUM_LEG = 200.0

# The numbers below are read from the combined library, $PDK_ROOT/sky130A/libs.tech/combined, which the
# tool simulates with (gmid.MODEL_LIBRARY), and are named as in its files.

# continuous/models_resistors.spice, subckt sky130_fd_pr__res_high_po
RES_HIGH_PO = {
    "head_sheet": 345.8312,
    "head_widening": 0.1558,
    "body_widening": -0.001,
    "body_lengthening": 0.247,
    "narrow_width": 0.69,
    "narrow_slope": 0.0672,
    "tc1": 0.514e-3,
    "tc2": 0.122e-5,
    "tnom": 30.0,
}

# rescap/sky130_fd_pr__model__res.model.spice, the fixed-width subckts, which Magic extracts by width
RESISTOR_WIDTHS = {
    0.35: "sky130_fd_pr__res_high_po_0p35",
    0.69: "sky130_fd_pr__res_high_po_0p69",
    1.41: "sky130_fd_pr__res_high_po_1p41",
    2.85: "sky130_fd_pr__res_high_po_2p85",
    5.73: "sky130_fd_pr__res_high_po_5p73",
}
DEFAULT_WIDTH = 5.73

# libs.tech/magic/sky130A.tcl, lmin of sky130_fd_pr__res_high_po_*_defaults, um
LENGTH_MIN = 0.50

# body sheet resistance (ohm per square) and head scale, sw_sky130_fd_pr__res_high_po_rs and
# sw_poly_head_res of continuous/parameters_res_nom.spice, parameters_res_high.spice and parameters_res_low.spice
RESISTOR_CORNERS = {"nominal": (325.0, 1.0), "high": (370.0, 1.125), "low": (277.0, 0.875)}

# poly CD shift sw_polycd in m, continuous/parameters_fet_*.spice
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}

# area capacitance in F/um^2 and edge growth in um, sw_cap_mim_ca and sw_cap_mim_dw of
# continuous/parameters_cap_nom.spice, parameters_cap_high.spice and parameters_cap_low.spice
CAPACITOR_CORNERS = {"nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

# libs.tech/magic/sky130A.tcl, wmin, lmin, wmax and lmax of sky130_fd_pr__cap_mim_m3_1_defaults, um
MIM_SIDE_MIN = 2.0
MIM_SIDE_MAX = 30.0
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# transistor, resistor and capacitor corner of each section of sky130.lib.spice
SECTIONS = {
    "tt": ("tt", "nominal", "nominal"),
    "ss": ("ss", "nominal", "nominal"),
    "ff": ("ff", "nominal", "nominal"),
    "sf": ("sf", "nominal", "nominal"),
    "fs": ("fs", "nominal", "nominal"),
    "ll": ("tt", "low", "low"),
    "hh": ("tt", "high", "high"),
    "hl": ("tt", "high", "low"),
    "lh": ("tt", "low", "high"),
    # the locked ss and ff corners, whose resistors and capacitors sit at their high and low corners
    "sshh": ("ss", "high", "high"),
    "ffll": ("ff", "low", "low"),
}

# reported corners as library section and temperature
NOMINAL_TEMPERATURE = CORNER_CONDITIONS["tt"]["temp"]
CORNERS = {
    "tt": ("tt", NOMINAL_TEMPERATURE),
    "ss": ("ss", CORNER_CONDITIONS["ss"]["temp"]),
    "ff": ("ff", CORNER_CONDITIONS["ff"]["temp"]),
    "high": ("hh", NOMINAL_TEMPERATURE),
    "low": ("ll", NOMINAL_TEMPERATURE),
    "ss_locked": ("sshh", CORNER_CONDITIONS["ss"]["temp"]),
    "ff_locked": ("ffll", CORNER_CONDITIONS["ff"]["temp"]),
}


class PassivesError(AndrosError):
    pass


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise PassivesError(f"{what} must be a number, not {value!r}")
    try:
        value = float(value)
    except OverflowError:
        raise PassivesError(f"{what} is too large for a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PassivesError(f"{what} must be positive and finite, not {value!r}")
    return value


def _on_grid(length):
    return round(round(length / GRID) * GRID, 3)


def _section(section):
    if section not in SECTIONS:
        raise PassivesError(f"unknown library section {section!r}, expected one of {', '.join(SECTIONS)}")
    return SECTIONS[section]


def _effective_width(width, section):
    fet, _, _ = _section(section)
    model = RES_HIGH_PO

    # the kit also adds 2 sw_polycd in m to this width in um, a term below 1e-8 um that is left out
    widening = model["body_widening"] + POLY_CD[fet] * 2e6
    return width + widening - model["narrow_slope"] * max(model["narrow_width"] - width, 0.0)


def resistance(width, length, section="tt", temperature=NOMINAL_TEMPERATURE):
    """Resistance of one res_high_po leg of the given drawn width and body length in um."""
    _, corner, _ = _section(section)
    sheet, head_scale = RESISTOR_CORNERS[corner]
    model = RES_HIGH_PO
    weff = _effective_width(width, section)

    # only the body has a temperature coefficient
    head = model["head_sheet"] * head_scale / (weff + model["head_widening"])
    rise = temperature - model["tnom"]
    body = sheet * (length + model["body_lengthening"]) / weff * (1 + model["tc1"] * rise + model["tc2"] * rise ** 2)
    return head + body


def capacitance(width, length, section="tt"):
    """Capacitance of one cap_mim_m3_1 of the given sides in um, which has no temperature term."""
    _, _, corner = _section(section)
    area, growth = CAPACITOR_CORNERS[corner]
    return area * (width + growth) * (length + growth)


def _combine(leg, legs, parallel):
    return leg / legs if parallel else leg * legs


def resistor(value, width=None, legs=None, parallel=False):
    """Map a resistance in ohm to res_high_po legs of one fixed width.

    One leg is used unless legs is given. The legs are equal and in series, or in parallel when
    parallel is true. Every leg must be at least MINIMUM_LEG."""
    value = _positive(value, "resistance")
    if width is None:
        width = DEFAULT_WIDTH
    matches = [known for known in RESISTOR_WIDTHS if isinstance(width, numbers.Real) and abs(width - known) < 1e-9]
    if not matches:
        allowed = ", ".join(f"{known:g}" for known in RESISTOR_WIDTHS)
        raise PassivesError(f"res_high_po width {width!r} um is not one of the fixed widths {allowed} um")
    width = matches[0]
    if legs is None:
        legs = 1
    if isinstance(legs, bool) or not isinstance(legs, int) or legs < 1:
        raise PassivesError(f"legs must be a whole number of at least 1, not {legs!r}")

    # leg value and body length at tt
    leg = value * legs if parallel else value / legs
    arrangement = "parallel" if parallel else "series"
    if leg < MINIMUM_LEG:
        hint = "" if parallel else ", so use parallel legs"
        raise PassivesError(f"{value:g} ohm as {legs} {arrangement} leg(s) needs legs of {leg:g} ohm, below the "
                            f"least res_high_po leg of {MINIMUM_LEG:g} ohm{hint}")
    empty = resistance(width, 0.0)
    per_length = resistance(width, 1.0) - empty
    length = _on_grid((leg - empty) / per_length)
    if length < LENGTH_MIN:
        raise PassivesError(f"a {leg:g} ohm leg of width {width:g} um needs a body of {length:g} um, shorter than "
                            f"the least length of {LENGTH_MIN:g} um")

    corners = {name: _combine(resistance(width, length, section, temperature), legs, parallel)
               for name, (section, temperature) in CORNERS.items()}
    nominal = corners["tt"]
    if abs(nominal / value - 1) > TOLERANCE:
        raise PassivesError(f"{value:g} ohm maps to {nominal:g} ohm, more than {TOLERANCE:.1%} away")
    return {
        "device": RESISTOR_WIDTHS[width],
        "geometry": {"w": width, "l": length, "legs": legs, "parallel": bool(parallel)},
        "target": value,
        "value": nominal,
        "corners": corners,
    }


def capacitor(value):
    """Map a capacitance in F to one near-square cap_mim_m3_1.

    A value outside the generator's smallest and largest single MIM is refused rather than split."""
    value = _positive(value, "capacitance")
    smallest = capacitance(MIM_SIDE_MIN, MIM_SIDE_MIN)
    largest = capacitance(MIM_SIDE_MAX, MIM_SIDE_MAX)
    if value < smallest:
        raise PassivesError(f"{value * 1e15:g} fF is below the smallest MIM of {smallest * 1e15:g} fF "
                            f"({MIM_SIDE_MIN:g} um square)")
    if value > largest:
        raise PassivesError(f"{value * 1e15:g} fF is above the largest single MIM of {largest * 1e15:g} fF "
                            f"({MIM_SIDE_MAX:g} um square)")

    # square side first, then the other side trimmed on the grid
    area, growth = CAPACITOR_CORNERS["nominal"]
    width = min(max(_on_grid(math.sqrt(value / area) - growth), MIM_SIDE_MIN), MIM_SIDE_MAX)
    length = min(max(_on_grid(value / (area * (width + growth)) - growth), MIM_SIDE_MIN), MIM_SIDE_MAX)

    corners = {name: capacitance(width, length, section) for name, (section, _) in CORNERS.items()}
    nominal = corners["tt"]
    if abs(nominal / value - 1) > TOLERANCE:
        raise PassivesError(f"{value * 1e15:g} fF maps to {nominal * 1e15:g} fF, more than {TOLERANCE:.1%} away")
    return {
        "device": MIM_DEVICE,
        "geometry": {"w": width, "l": length},
        "target": value,
        "value": nominal,
        "corners": corners,
    }


def map_elements(elements):
    """Devices of a {name: value} dict of resistors (ohm) and capacitors (F), told apart by the first letter."""
    if not isinstance(elements, dict):
        raise PassivesError(f"elements must be a dict of name to value, not {type(elements).__name__}")
    mapped = {}
    for name, value in elements.items():
        if not isinstance(name, str) or not name:
            raise PassivesError(f"element name {name!r} is not a name")
        kind = name[0].upper()
        if kind not in "RC":
            raise PassivesError(f"element {name}: first letter {name[0]!r} is neither R nor C")
        try:
            mapped[name] = resistor(value) if kind == "R" else capacitor(value)
        except PassivesError as problem:
            raise PassivesError(f"element {name}: {problem}") from None
    return mapped

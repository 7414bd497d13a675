"""Draw the layouts that tests/test_layoutcheck.py gives to andros/layoutcheck.py.

Usage: $PYTHON_EXE tests/cases/layoutcheck_cases.py FOLDER [CASE ...]

Every case is written to FOLDER/CASE.gds, all of them when no case is named.
The rows use the layers of the gyrator cells and their rough dimensions. They
are not DRC-clean.
"""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}

WIDTH = 1.0
LENGTH = 0.15
# diffusion on each side of a gate, one licon and its spacing to poly
SD = 0.29
PITCH = LENGTH + SD
DIFF_GAP = 0.35
CUT = 0.17
CUT_PITCH = 0.34
POLY_END = 0.13
PAD = 0.27
PAD_LOW = WIDTH + 0.2
PAD_HIGH = PAD_LOW + PAD
STRIPE = 0.23
IMPLANT = 0.125
CLEAR_X = 0.4
CLEAR_Y = 0.3
RING = 0.29
RING_END = 0.5
WELL_ENCLOSURE = 0.3
WELL_SPACE = 0.4
VIA = 0.15


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, x1, y1, x2, y2):
        """Square cuts in a row or column along the longer side of a box, centred in it."""
        horizontal = x2 - x1 >= y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        if length < CUT - 1e-9:
            return
        count = int((length - CUT) / CUT_PITCH + 1e-9) + 1
        start = (length - CUT - (count - 1) * CUT_PITCH) / 2
        for k in range(count):
            offset = start + k * CUT_PITCH
            if horizontal:
                cy = (y1 + y2) / 2
                self.box(layer, x1 + offset, cy - CUT / 2, x1 + offset + CUT, cy + CUT / 2)
            else:
                cx = (x1 + x2) / 2
                self.box(layer, cx - CUT / 2, y1 + offset, cx + CUT / 2, y1 + offset + CUT)

    def write(self, path):
        self.layout.write(str(path))


# devices
def device(cell, x, fingers, kind):
    """Draw a transistor whose diffusion starts at x and return its geometry."""
    right = x + fingers * PITCH + SD
    cell.box("diff", x, 0, right, WIDTH)
    cell.box("nsdm" if kind == "n" else "psdm",
             x - IMPLANT, -IMPLANT, right + IMPLANT, WIDTH + IMPLANT)
    stripes = [x + SD / 2 + k * PITCH for k in range(fingers + 1)]
    gates = [x + SD + k * PITCH + LENGTH / 2 for k in range(fingers)]

    for centre in stripes:
        cell.cuts("licon", centre, 0.12, centre, WIDTH - 0.12)
        cell.box("li", centre - CUT / 2, 0.08, centre + CUT / 2, WIDTH - 0.08)
        cell.cuts("mcon", centre, 0.12, centre, WIDTH - 0.12)
        cell.box("met1", centre - STRIPE / 2, 0, centre + STRIPE / 2, WIDTH)

    for centre in gates:
        cell.box("poly", centre - LENGTH / 2, -POLY_END, centre + LENGTH / 2, PAD_LOW)
        cell.box("poly", centre - PAD / 2, PAD_LOW, centre + PAD / 2, PAD_HIGH)
        middle = (PAD_LOW + PAD_HIGH) / 2
        cell.box("licon", centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
        cell.box("npc", centre - PAD / 2 - 0.1, PAD_LOW - 0.1, centre + PAD / 2 + 0.1, PAD_HIGH + 0.1)
        cell.box("li", centre - CUT / 2, PAD_LOW + 0.02, centre + CUT / 2, PAD_HIGH - 0.02)
        cell.box("mcon", centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
        cell.box("met1", centre - PAD / 2, PAD_LOW, centre + PAD / 2, PAD_HIGH)
    return {"left": x, "right": right, "stripes": stripes, "gates": gates}


def split(low, high, centre, gap):
    if gap is None:
        return [(low, high)]
    return [(low, centre - gap / 2), (centre + gap / 2, high)]


def ring(cell, box, kind, top_gap=None, bottom_gap=None):
    """Draw a ring of tap whose outer edge is box, with optional breaks at the middle of its top and bottom."""
    x1, y1, x2, y2 = box
    centre = (x1 + x2) / 2
    implant = "psdm" if kind == "p" else "nsdm"
    cell.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + RING + IMPLANT)
    cell.box(implant, x1 - IMPLANT, y2 - RING - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    cell.box(implant, x1 - IMPLANT, y1 - IMPLANT, x1 + RING + IMPLANT, y2 + IMPLANT)
    cell.box(implant, x2 - RING - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

    sides = []
    for low, high in split(x1, x2, centre, bottom_gap):
        sides.append(((low, y1, high, y1 + RING), low > x1, high < x2))
    for low, high in split(x1, x2, centre, top_gap):
        sides.append(((low, y2 - RING, high, y2), low > x1, high < x2))
    sides.append(((x1, y1, x1 + RING, y2), False, False))
    sides.append(((x2 - RING, y1, x2, y2), False, False))
    for (a, b, c, d), cut_low, cut_high in sides:
        for layer in ("tap", "li", "met1"):
            cell.box(layer, a, b, c, d)
        # cut strips stop short of the corners and of a break
        horizontal = c - a > d - b
        if horizontal:
            start = a + (0.1 if cut_low else RING_END)
            end = c - (0.1 if cut_high else RING_END)
            strip = (start, b, end, d)
        else:
            strip = (a, b + RING_END, c, d - RING_END)
        if strip[2] - strip[0] >= CUT and strip[3] - strip[1] >= CUT:
            cell.cuts("licon", *strip)
            cell.cuts("mcon", *strip)


def grow(box, amount):
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


# rows
def row(cell, kind, items):
    """Draw a row of devices and dummies from left to right, centred on x = 0.

    items holds (fingers, role) with role "dummy", "device" or "dummy open gate".
    Returns the placed devices and the box just inside the rail ring.
    """
    x = row_inner(items)[0] + CLEAR_X
    placed = []
    for fingers, role in items:
        placed.append((device(cell, x, fingers, kind), role))
        x = placed[-1][0]["right"] + DIFF_GAP

    # gate bars of the real devices
    for shape, role in placed:
        if role == "device":
            cell.box("met1", shape["gates"][0] - PAD / 2, PAD_LOW, shape["gates"][-1] + PAD / 2, PAD_HIGH)

    return placed, row_inner(items)


def row_inner(items):
    total = sum(fingers * PITCH + SD for fingers, _ in items) + DIFF_GAP * (len(items) - 1)
    return (-total / 2 - CLEAR_X, -POLY_END - CLEAR_Y, total / 2 + CLEAR_X, PAD_HIGH + CLEAR_Y)


def tie_dummies(cell, placed, reach_left=None, reach_right=None):
    """Cover each dummy with metal1 and run it out to x = reach_left or reach_right, if given."""
    for index, (shape, role) in enumerate(placed):
        if not role.startswith("dummy"):
            continue
        top = WIDTH if role == "dummy open gate" else PAD_HIGH
        cell.box("met1", shape["left"], 0, shape["right"], top)
        if index == 0 and reach_left is not None:
            cell.box("met1", reach_left, 0, shape["left"], WIDTH)
        elif index > 0 and reach_right is not None:
            cell.box("met1", shape["right"], 0, reach_right, WIDTH)


def nfet_row(name, items, top_gap=None, bottom_gap=None, guard=True):
    cell = Cell(name)
    placed, inner = row(cell, "n", items)
    outer = grow(inner, RING)
    if guard:
        ring(cell, outer, "p", top_gap, bottom_gap)
    tie_dummies(cell, placed, inner[0] - RING / 2, inner[2] + RING / 2)
    return cell


def pfet_row(name, tie_outer=False):
    cell = Cell(name)
    placed, inner = row(cell, "p", STANDARD)
    rail = grow(inner, RING)
    ring(cell, rail, "n")
    well = grow(rail, WELL_ENCLOSURE)
    cell.box("nwell", *well)
    outer = grow(well, WELL_SPACE + RING)
    ring(cell, outer, "p")
    if not tie_outer:
        tie_dummies(cell, placed, inner[0] - RING / 2, inner[2] + RING / 2)
        return cell

    # metal2 over the n-tap ring to the outer p-tap ring
    tie_dummies(cell, placed)
    y = WIDTH / 2
    for shape, side in ((placed[0][0], "left"), (placed[-1][0], "right")):
        near = (shape["left"] + shape["right"]) / 2
        far = outer[0] + RING / 2 if side == "left" else outer[2] - RING / 2
        for x in (near, far):
            cell.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        cell.box("met2", min(near, far) - 0.1, y - 0.15, max(near, far) + 0.1, y + 0.15)
    return cell


def double_ring(name):
    cell = nfet_row(name, STANDARD)
    ring(cell, grow(row_inner(STANDARD), 1.0 + 2 * RING), "p")
    return cell


def no_transistor(name):
    cell = Cell(name)
    ring(cell, grow(row_inner(STANDARD), RING), "p")
    return cell


def no_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


STANDARD = [(1, "dummy"), (2, "device"), (4, "device"), (2, "device"), (1, "dummy")]

CASES = {
    "good": lambda name: nfet_row(name, STANDARD),
    "gap_026": lambda name: nfet_row(name, STANDARD, top_gap=0.26),
    "gap_027": lambda name: nfet_row(name, STANDARD, top_gap=0.27),
    "gap_028": lambda name: nfet_row(name, STANDARD, top_gap=0.28),
    "gaps_top_wider": lambda name: nfet_row(name, STANDARD, top_gap=0.32, bottom_gap=0.28),
    "gaps_bottom_wider": lambda name: nfet_row(name, STANDARD, top_gap=0.28, bottom_gap=0.32),
    "no_ring": lambda name: nfet_row(name, STANDARD, guard=False),
    "no_left_dummy": lambda name: nfet_row(name, STANDARD[1:]),
    "no_right_dummy": lambda name: nfet_row(name, STANDARD[:-1]),
    "gate_untied": lambda name: nfet_row(name, [(1, "dummy open gate")] + STANDARD[1:]),
    "pfet": lambda name: pfet_row(name),
    "pfet_tied_outer": lambda name: pfet_row(name, tie_outer=True),
    "double_ring": double_ring,
    "no_transistor": no_transistor,
    "no_cell": no_cell,
}


def main(argv):
    if not argv:
        print("usage: layoutcheck_cases.py FOLDER [CASE ...]", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    names = argv[1:] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"unknown case {', '.join(unknown)} (known: {', '.join(CASES)})", file=sys.stderr)
        return 2
    if not folder.is_dir():
        print(f"{folder} is not a folder", file=sys.stderr)
        return 2
    for name in names:
        CASES[name](name).write(str(folder / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Check that every device row of a SKY130 GDS has a closed guard ring and a dummy at each end.

Usage: $PYTHON_EXE andros/layoutcheck.py GDS [GDS ...]

The script needs only KLayout's Python module, so that it runs under the
KLayout interpreter, which lacks the andros package's dependencies.
"""

import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
CAPM = (89, 44)
VIA3 = (70, 44)
MET4 = (71, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# difftap.3, the least spacing between two taps
TAP_SPACE = 0.27
# widest break that is still reported as a gap rather than as no ring
SEARCH_LIMIT = 10.0

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def load(path):
    """Read a GDS file and return its layout and its single top cell, flattened."""
    path = Path(path)
    if not path.exists():
        raise CheckError("the file does not exist")
    if not path.is_file():
        raise CheckError("it is not a file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    # KLayout reads OASIS, DXF and CIF too, so the GDS HEADER record is checked first
    if header != GDS_HEADER:
        raise CheckError("it is not a GDS file (it does not start with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"it cannot be read: {error}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError("it has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"it has {len(tops)} top cells ({names}), so the cell to check is not clear")
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def inner_point(polygon):
    """A point strictly inside a polygon, the mean of the corners of its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


class Connectivity:
    """Nets of the flattened cell, from KLayout's netlist extraction."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        names = {
            "diff": DIFF, "tap": TAP, "poly": POLY, "poly_resistor": POLY_RESISTOR,
            "licon": LICON, "li": LI, "mcon": MCON, "met1": MET1, "via": VIA, "met2": MET2,
            "via2": VIA2, "met3": MET3, "capm": CAPM, "via3": VIA3, "met4": MET4,
            "nwell": NWELL, "nsdm": NSDM,
        }
        drawn = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in names.items()}

        # Resistor bodies and MIM dielectrics are cut out, so that a res_high_po
        # or a MIM capacitor does not join the nets on its two sides.
        self.poly = drawn["poly"] - drawn["poly_resistor"]
        self.sd = drawn["diff"] - drawn["poly"]
        self.ptap = drawn["tap"] - drawn["nsdm"]
        self.ntap = drawn["tap"] & drawn["nsdm"]
        via3_metal = drawn["via3"] - drawn["capm"]
        via3_plate = drawn["via3"] & drawn["capm"]
        derived = {"poly_wire": self.poly, "sd": self.sd, "ptap": self.ptap, "ntap": self.ntap,
                   "via3_metal": via3_metal, "via3_plate": via3_plate}
        for name, layer in derived.items():
            self.l2n.register(layer, name)

        stack = [
            (self.poly, drawn["licon"]), (self.sd, drawn["licon"]),
            (self.ptap, drawn["licon"]), (self.ntap, drawn["licon"]), (self.ntap, drawn["nwell"]),
            (drawn["licon"], drawn["li"]), (drawn["li"], drawn["mcon"]), (drawn["mcon"], drawn["met1"]),
            (drawn["met1"], drawn["via"]), (drawn["via"], drawn["met2"]),
            (drawn["met2"], drawn["via2"]), (drawn["via2"], drawn["met3"]),
            (drawn["met3"], via3_metal), (via3_metal, drawn["met4"]),
            (drawn["capm"], via3_plate), (via3_plate, drawn["met4"]),
        ]
        layers = {id(layer): layer for pair in stack for layer in pair}
        for layer in layers.values():
            self.l2n.connect(layer)
        for lower, upper in stack:
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

    def net(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        return None if net is None else net.cluster_id


class Loop:
    """A closed ring of tap: the bridged ring polygon and the hole inside it."""

    def __init__(self, kind, ring, hole):
        self.kind = kind
        self.ring = ring
        self.hole = hole
        self.hole_region = db.Region(hole)
        self.area = hole.area()

    def holds(self, shapes):
        return (shapes - self.hole_region).is_empty()


def closing(tap, gap):
    """Tap with every break up to gap database units bridged."""
    # Coordinates are doubled first, so that a gap of an odd number of units
    # is bridged by sizing in whole units.
    doubled = tap.transformed(db.ICplxTrans(2.0))
    closed = doubled.sized(gap).sized(-gap)
    return closed.transformed(db.ICplxTrans(0.5))


def loops(tap, gap, kind):
    found = []
    for polygon in closing(tap, gap).each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append(Loop(kind, polygon, hole))
    return found


def smallest_holding(candidates, shapes):
    holding = [loop for loop in candidates if loop.holds(shapes)]
    return min(holding, key=lambda loop: loop.area) if holding else None


class Row:
    def __init__(self, gates, diffusion, loop):
        self.gates = sorted(gates, key=lambda gate: (gate.bbox().center().x, gate.bbox().center().y))
        self.diffusion = diffusion
        self.loop = loop
        self.box = diffusion.bbox()


# A row is a set of transistors whose diffusion islands overlap in y, chained
# through any island that overlaps both, and whose gates lie in the same
# innermost closed tap ring (or in none).
def find_rows(gates, diffusion, rail_loops):
    islands = list(diffusion.each())
    members = {}
    ring_of = {}
    for gate in gates:
        centre = inner_point(gate)
        island = next((index for index, polygon in enumerate(islands) if polygon.inside(centre)), None)
        if island is None:
            raise CheckError(f"the gate at {centre} lies in no diffusion island")
        holding = [loop for loop in rail_loops if loop.hole.inside(centre)]
        loop = min(holding, key=lambda candidate: candidate.area) if holding else None
        if ring_of.setdefault(island, loop) is not loop:
            raise CheckError(f"the diffusion island at {islands[island].bbox()} crosses a tap ring")
        members.setdefault(island, []).append(gate)

    parent = {island: island for island in members}

    def root(island):
        while parent[island] != island:
            parent[island] = parent[parent[island]]
            island = parent[island]
        return island

    ordered = sorted(members)
    for position, first in enumerate(ordered):
        for second in ordered[position + 1:]:
            a, b = islands[first].bbox(), islands[second].bbox()
            if ring_of[first] is ring_of[second] and a.bottom < b.top and b.bottom < a.top:
                parent[root(first)] = root(second)

    grouped = {}
    for island in ordered:
        grouped.setdefault(root(island), []).append(island)
    rows = []
    for group in grouped.values():
        row_diffusion = db.Region()
        for island in group:
            row_diffusion.insert(islands[island])
        row_gates = [gate for island in group for gate in members[island]]
        rows.append(Row(row_gates, row_diffusion, ring_of[group[0]]))
    rows.sort(key=lambda row: (row.box.bottom, row.box.left))
    return rows


# guard rings
def guard_ring(row, substrate_tap, closed_loops, bridge, limit):
    """Return (loop, gap): the innermost ring of substrate tap around the row and the widest break
    that had to be bridged to close it, or (None, None) when no ring closes within limit."""
    loop = smallest_holding(closed_loops, row.diffusion)
    if loop is not None:
        return loop, bridge

    def attempt(gap):
        return smallest_holding(loops(substrate_tap, gap, "p-tap"), row.diffusion)

    # widen until the ring closes, then narrow down to the widest break
    low = bridge
    high = 2 * bridge
    loop = attempt(high)
    while loop is None:
        if high >= limit:
            return None, None
        low = high
        high = min(2 * high, limit)
        loop = attempt(high)
    while high - low > 1:
        middle = (low + high) // 2
        found = attempt(middle)
        if found is None:
            low = middle
        else:
            high, loop = middle, found
    return loop, high


def gap_location(loop, substrate_tap, gap):
    bridges = db.Region(loop.ring) - closing(substrate_tap, gap - 1)
    widest = max(bridges.each(), key=lambda polygon: polygon.area(), default=None)
    return None if widest is None else widest.bbox().center()


def ring_nets(loop, raw_tap, connectivity):
    layer = connectivity.ptap if loop.kind == "p-tap" else connectivity.ntap
    nets = set()
    for piece in (raw_tap & db.Region(loop.ring)).each():
        nets.add(connectivity.net(layer, inner_point(piece)))
    nets.discard(None)
    return nets


# dummies
def dummy(gate, nets, connectivity):
    """Return the parts of an end transistor that are not on the ring net, empty for a dummy."""
    box = gate.bbox()
    centre = inner_point(gate)
    probes = (
        ("gate", connectivity.poly, centre),
        ("left diffusion", connectivity.sd, db.Point(box.left - 1, centre.y)),
        ("right diffusion", connectivity.sd, db.Point(box.right + 1, centre.y)),
    )
    return [name for name, layer, point in probes if connectivity.net(layer, point) not in nets]


def um(value, dbu):
    return f"{value * dbu:.3f}"


def check_file(path):
    """Check one GDS, print a line for each row and return the list of faults."""
    layout, top = load(path)
    dbu = layout.dbu
    bridge = round(TAP_SPACE / dbu)
    limit = round(SEARCH_LIMIT / dbu)

    diffusion = region(layout, top, DIFF)
    poly = region(layout, top, POLY)
    tap = region(layout, top, TAP)
    nwell = region(layout, top, NWELL)
    psdm = region(layout, top, PSDM)
    nsdm = region(layout, top, NSDM)
    gates = list((poly & diffusion).each())
    if not gates:
        raise CheckError(f"cell {top.name} has no transistor (no poly over diff)")

    substrate_tap = (tap & psdm) - nwell
    well_tap = tap & nsdm
    closed_substrate = loops(substrate_tap, bridge, "p-tap")
    rail_loops = closed_substrate + loops(well_tap, bridge, "n-tap")
    rows = find_rows(gates, diffusion, rail_loops)
    connectivity = Connectivity(layout, top)

    faults = []
    for row in rows:
        box = row.box
        where = (f"{top.name} row at x {um(box.left, dbu)}..{um(box.right, dbu)} um, "
                 f"y {um(box.bottom, dbu)}..{um(box.top, dbu)} um")
        parts = [f"{len(row.gates)} transistors"]

        guard, gap = guard_ring(row, substrate_tap, closed_substrate, bridge, limit)
        if guard is None:
            parts.append("no ring")
            faults.append(f"{where}: no closed ring of substrate tap around it")
        elif gap <= bridge:
            parts.append("ring closed")
        else:
            centre = gap_location(guard, substrate_tap, gap)
            place = "" if centre is None else f" at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um"
            parts.append(f"ring open, gap {um(gap, dbu)} um{place}")
            faults.append(f"{where}: ring of substrate tap open, gap {um(gap, dbu)} um{place}")

        # an open ring still gives the net that the dummies should be on
        rail = row.loop if row.loop is not None else guard
        nets = set()
        if rail is None:
            faults.append(f"{where}: no ring for the dummies to be tied to")
        else:
            nets = ring_nets(rail, substrate_tap if rail.kind == "p-tap" else well_tap, connectivity)
            if len(nets) > 1:
                faults.append(f"{where}: the {rail.kind} ring is split over {len(nets)} nets")
        for side, gate in (("left", row.gates[0]), ("right", row.gates[-1])):
            if rail is None:
                parts.append(f"{side} dummy missing (no ring)")
                continue
            if len(row.gates) < 2:
                parts.append(f"{side} dummy missing (one transistor)")
                faults.append(f"{where}: a single transistor cannot be both dummies")
                continue
            untied = dummy(gate, nets, connectivity)
            if untied:
                detail = ", ".join(untied)
                parts.append(f"{side} dummy missing ({detail} off the {rail.kind} ring)")
                faults.append(f"{where}: {side} dummy missing ({detail} off the {rail.kind} ring)")
            else:
                parts.append(f"{side} dummy found ({rail.kind} ring)")
        print(f"{where}: " + ", ".join(parts))
    return faults


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: layoutcheck.py GDS [GDS ...]", file=sys.stderr)
        print("layout check FAILED: no GDS file given")
        return 2
    faults = []
    try:
        for path in argv:
            try:
                faults += check_file(path)
            except CheckError as error:
                print(f"{path}: {error}")
                faults.append(f"{path}: {error}")
    except Exception as error:
        print(f"layout check FAILED: internal error: {type(error).__name__}: {error}")
        return 2
    if faults:
        more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
        print(f"layout check FAILED: {faults[0]}{more}")
        return 1
    print("layout check PASSED")
    return 0


if __name__ == "__main__":
    sys.exit(main())

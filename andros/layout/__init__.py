import sys
from pathlib import Path

from andros import AndrosError
from andros.layout import decap, detector, gyrator, refarm, shifter, sibuf, squarer
from andros.layout.gyrator import centroid_order, gyrator_tcl
from andros.layout.library import read_devices

# each cell's own drawing, by the start of its name
BUILDERS = (("gyrator", gyrator.build), ("refarm", refarm.build), ("shifter", shifter.build),
            ("squarer", squarer.build), ("decap", decap.build), ("sibuf", sibuf.build), ("detector", detector.build))


def builder(cell):
    for prefix, function in BUILDERS:
        if cell == prefix or cell.startswith(prefix + "_"):
            return function
    known = ", ".join(prefix for prefix, _ in BUILDERS)
    raise AndrosError(f"no layout is drawn for cell {cell!r} (known: {known})")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m andros.layout SCHEMATIC GDS (the cell is named after the GDS file)", file=sys.stderr)
        return 2
    cell = Path(argv[1]).stem
    try:
        gds_path = builder(cell)(argv[0], argv[1], Path("build") / f"{cell}.tcl", cell)
    except AndrosError as error:
        print(f"andros.layout: {error}", file=sys.stderr)
        return 1
    print(f"wrote {gds_path}")
    return 0

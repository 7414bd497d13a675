from pathlib import Path

from andros import AndrosError
from andros.layout import library
from andros.shifter import REFARM_PORTS as PORTS

# element, kind and the roles of its nodes
ELEMENTS = {
    "RP1": ("resistor", ("IN", "VSS", "VSS")),
    "RS": ("resistor", ("IN", "OUT", "VSS")),
    "RP2": ("resistor", ("OUT", "VSS", "VSS")),
}

# The shunt legs stand at either side, mirrored, with IN and OUT at their top
# heads. The series leg lies across between those heads. Metal2 carries IN and
# OUT over the guard rings, whose metal1 is ground.
PROCS = r"""
proc layout::draw_refarm {leg series in out vss} {
    variable cells
    variable rule
    variable top
    set space [dict get $rule space]
    set surround [dict get $rule surround]
    load $top
    snap internal

    # placement
    lassign [dict get $cells $leg top] _ head_lo _ head_hi
    put RS $series 0 [expr {($head_lo + $head_hi) / 2}] 90
    lassign [part RS bbox] series_left
    set x [origin $leg bbox 0 right [expr {$series_left - $space}]]
    put RP1 $leg $x 0
    put RP2 $leg [expr {-$x}] 0 h

    # IN and OUT
    set heads [lsort -integer -index 0 [list [part RS top] [part RS bottom]]]
    foreach name {RP1 RP2} inner $heads net [list $in $out] class {input output} {
        set outer [part $name top]
        foreach head [list $outer $inner] {
            vias [grow $head -$surround] 1 2
        }
        set bar [list [expr {min([lindex $outer 0], [lindex $inner 0])}] [lindex $outer 1] \
            [expr {max([lindex $outer 2], [lindex $inner 2])}] [lindex $outer 3]]
        rect m2 {*}$bar
        mark $net m2 $bar $class signal
    }

    # ground
    set left [side RP1 bottom]
    set right [side RP2 bottom]
    lassign $left x1 y1
    lassign $right _ _ x2 y2
    rect m1 $x1 $y1 $x2 $y2
    foreach name {RP1 RP2} {
        lassign [part $name bottom] head_x1 _ head_x2 head_y2
        rect m1 $head_x1 $y1 $head_x2 $head_y2
    }
    set half [expr {$space / 2}]
    rect m1 -$half $y1 $half [lindex [side RS bottom] 3]
    mark $vss m1 [list -$half $y1 $half $y2] inout ground
}
"""


def refarm_tcl(spice_path, gds_path, top="refarm"):
    """Return a Magic Tcl script that draws the reference arm's attenuator and writes its GDS."""
    ports, elements = library.read_subcircuit(spice_path, top)
    nets = library.check_elements(spice_path, ports, elements, ELEMENTS, PORTS)
    sizes = {name: library.resistor_size(spice_path, name, elements[name]) for name in ELEMENTS}
    if (elements["RP1"]["model"], sizes["RP1"]) != (elements["RP2"]["model"], sizes["RP2"]):
        raise AndrosError(f"{spice_path}: RP1 and RP2 differ, but the shunt legs are drawn as mirror images")

    cells = {}
    body = []
    for name in ELEMENTS:
        width, length = sizes[name]
        cell = f"{top}_res_w{library.size_name(width)}_l{library.size_name(length)}"
        if cell not in cells.values():
            body.append(f"layout::resistor {cell} {elements[name]['model']} {width:.3f} {length:.3f}")
        cells[name] = cell
    body.append(f"layout::draw_refarm {cells['RP1']} {cells['RS']} {nets['IN']} {nets['OUT']} {nets['VSS']}")
    return library.assembly_script(top, PROCS, body, Path(gds_path), "refarm")


def build(spice_path, gds_path, script_path, cell="refarm"):
    script = refarm_tcl(spice_path, Path(gds_path).resolve(), cell)
    return library.run_magic(script, gds_path, script_path, "refarm")

from pathlib import Path

from andros import AndrosError, passives
from andros.layout import gyrator, library
from andros.shifter import SHIFTER_PORTS as PORTS

# element, kind and the roles of its nodes; a MIM's top plate comes first
ELEMENTS = {
    "RN1": ("resistor", ("IN", "A1", "VSS")),
    "RN3": ("resistor", ("OUT", "A3", "VSS")),
    "CN1": ("mim", ("L1", "A1")),
    "CS1": ("mim", ("T", "IN")),
    "CS2": ("mim", ("T", "OUT")),
    "CN3": ("mim", ("L3", "A3")),
    "XG1": ("gyrator_ngd", ("L1", "NB1", "PB1", "VR1", "VDD", "VSS")),
    "XGT": ("gyrator_tee", ("T", "NBT", "PBT", "VRT", "VDD", "VSS")),
    "XG3": ("gyrator_ngd", ("L3", "NB3", "PB3", "VR3", "VDD", "VSS")),
}
GYRATOR_PORTS = tuple(port for port, *_ in gyrator.PINS)
MIRRORED = (("RN1", "RN3"), ("CN1", "CN3"), ("CS1", "CS2"))

# The gyrators stand in one row, XG1 and XG3 mirrored about the centre line
# through XGT, with VDD on a metal2 rail above them and their bias pins taken
# down to the bottom edge on metal3. The passives stand in a row above the
# rail. Each NGD capacitor is centred over its gyrator's port riser, which
# reaches its top plate through one via3 and a short metal4 line, and so does
# the tee's riser to the joined top plates of CS1 and CS2.
PROCS = r"""
# the riser that reaches highest, then the one nearest the cell's centre
proc layout::highest {landings} {
    set best ""
    foreach landing $landings {
        lassign $landing x y
        if {$best ne ""} {
            lassign $best best_x best_y
            if {$y < $best_y} continue
            if {$y == $best_y && abs($x) > abs($best_x)} continue
            if {$y == $best_y && abs($x) == abs($best_x) && $x < $best_x} continue
        }
        set best $landing
    }
    return $best
}

proc layout::draw_shifter {ngd tee resistor branch series nets} {
    variable cells
    variable rule
    variable top
    variable far
    set space [dict get $rule space]
    set ring [dict get $rule ring]
    set surround [dict get $rule surround]
    set wire [dict get $rule wire]
    set inset [expr {([dict get $rule ring] - [dict get $rule via1]) / 2}]
    set risers [dict create $ngd [highest [landings $ngd P]] $tee [highest [landings $tee P]]]
    load $top
    snap internal

    # gyrators
    put XGT $tee 0 0
    lassign [part XGT bbox] tee_x1 tee_y1 tee_x2 tee_y2
    set x [origin $ngd bbox 0 right [expr {$tee_x1 - 2 * $space}]]
    put XG1 $ngd $x 0
    put XG3 $ngd [expr {-$x}] 0 h
    box values -$far -$far $far $far
    expand
    lassign [part XG1 bbox] left_x1 left_y1 left_x2 left_y2
    lassign [part XG3 bbox] right_x1 right_y1 right_x2 right_y2

    # grounds joined across the gaps through the outer rings
    set y2 [expr {min($left_y2, $tee_y2)}]
    set y1 [expr {$y2 - $space}]
    foreach {x1 x2} [list $left_x2 $tee_x1 $tee_x2 $right_x1] {
        foreach x [list [expr {$x1 - $ring / 2}] [expr {$x2 + $ring / 2}]] {
            if {![present m1 $x $y1 [expr {$x + 1}] $y2]} {
                error "no ring of metal1 at the gyrator edge x = $x for the ground strap"
            }
        }
        rect m1 [expr {$x1 - $ring}] $y1 [expr {$x2 + $ring}] $y2
    }
    mark [dict get $nets VSS] m1 [list $left_x2 $y1 $tee_x1 $y2] inout ground

    # supply rail
    set rail_y1 [expr {max($left_y2, $tee_y2) + $space}]
    set rail_y2 [expr {$rail_y1 + $space}]
    rect m2 $left_x1 $rail_y1 $right_x2 $rail_y2
    mark [dict get $nets VDD] m2 [list $left_x1 $rail_y1 $right_x2 $rail_y2] inout power
    foreach name {XG1 XGT} {
        lassign [part $name ports VDD box] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        if {[present m2,via1,via2 [expr {$centre - 2 * $space}] [expr {$y2 + 1}] \
                [expr {$centre + 2 * $space}] [expr {$rail_y1 - 1}]]} {
            error "metal2 of $name is in the way of its supply strap"
        }
        set strap [list [expr {$centre - $space}] [expr {$y1 - $inset}] [expr {$centre + $space}] $rail_y1]
        set contact [list [expr {$centre - $space + $surround}] [expr {$y1 + $inset}] \
            [expr {$centre + $space - $surround}] [expr {$y2 - $inset}]]
        rect m2 {*}$strap
        rect via1 {*}$contact
        if {$name eq "XG1"} {
            rect m2 {*}[flip $strap]
            rect via1 {*}[flip $contact]
        }
    }

    # passives, strips of the bottom plates outward
    set row [expr {$rail_y2 + $space}]
    lassign [dict get $risers $ngd] riser_x riser_y
    lassign [at XG1 [list $riser_x $riser_y $riser_x $riser_y]] riser_left
    set x [origin $branch top h centre $riser_left]
    set y [origin $branch bbox h bottom $row]
    put CN1 $branch $x $y h
    put CN3 $branch [expr {-$x}] $y
    set x [origin $series bbox h right [expr {-[dict get $rule mim_space] / 2}]]
    set y [origin $series bbox h bottom $row]
    put CS1 $series $x $y h
    put CS2 $series [expr {-$x}] $y
    lassign [part CS1 bbox] series_x1
    set x [origin $resistor bbox 90 right [expr {$series_x1 - $space}]]
    set y [origin $resistor bbox 90 bottom $row]
    put RN1 $resistor $x $y 90
    put RN3 $resistor [expr {-$x}] $y 90h
    lassign [part CN1 bbox] _ _ branch_x2
    lassign [part RN1 bbox] resistor_x1
    if {$resistor_x1 - $branch_x2 < $space} {
        error "RN1 does not fit between CN1 and CS1"
    }

    # resistor heads to the bottom plates on metal3
    foreach name {RN1 RN3} capacitor {CN1 CN3} coupling {CS1 CS2} port {IN OUT} class {input output} {
        set centre [expr {[lindex [part $capacitor bbox] 0] + [lindex [part $capacitor bbox] 2]}]
        set heads [list [part $name top] [part $name bottom]]
        if {abs([lindex $heads 0 0] * 2 - $centre) > abs([lindex $heads 1 0] * 2 - $centre)} {
            set heads [lreverse $heads]
        }
        foreach head $heads plate [list [part $capacitor bottom] [part $coupling bottom]] {
            vias [grow $head -$surround] 1 3
            lassign $head x1 y1 x2 y2
            if {[lindex $plate 2] < $x1} {
                set bar [list [expr {[lindex $plate 2] - $wire}] $y1 $x2 $y2]
            } else {
                set bar [list $x1 $y1 [expr {[lindex $plate 0] + $wire}] $y2]
            }
            rect m3 {*}$bar
        }
        mark [dict get $nets $port] m3 $bar $class signal
    }

    # resistor guard rings down to the gyrator rings on metal1
    lassign [side RN1 bottom] x1 y1 x2 y2
    set best ""
    foreach gyrator {XG1 XGT} {
        lassign [part $gyrator bbox] gyrator_x1 _ gyrator_x2 gyrator_y2
        set lo [expr {max($x1, $gyrator_x1 + $space)}]
        set hi [expr {min($x2, $gyrator_x2 - $space)}]
        if {$hi - $lo >= $space && ($best eq "" || $hi - $lo > [lindex $best 1] - [lindex $best 0])} {
            set best [list $lo $hi $gyrator_y2]
        }
    }
    if {$best eq ""} {
        error "the guard ring of RN1 is over no gyrator ring"
    }
    lassign $best lo hi level
    set centre [expr {($lo + $hi) / 2}]
    set strap [list [expr {$centre - $space / 2}] [expr {$level - $ring}] [expr {$centre + $space / 2}] $y2]
    rect m1 {*}$strap
    rect m1 {*}[flip $strap]

    # port risers to the top plates on metal4
    foreach name {XG1 XG3} capacitor {CN1 CN3} {
        lassign [at $name [list $riser_x $riser_y $riser_x $riser_y]] x y
        set lift [lift $x $y [part $capacitor top]]
        if {$name eq "XG1"} {
            mark [dict get $nets L1] m4 $lift inout signal
        }
    }
    set left [part CS1 top]
    set right [part CS2 top]
    lassign $left _ plate_y1 inner_left
    lassign $right inner_right
    rect m4 [expr {$inner_left - $wire}] $plate_y1 [expr {$inner_right + $wire}] [expr {$plate_y1 + 2 * $space}]
    lassign [dict get $risers $tee] riser_x riser_y
    lassign [at XGT [list $riser_x $riser_y $riser_x $riser_y]] x y
    if {$x < [lindex $left 0] || $x > [lindex $right 2]} {
        error "the port riser of XGT is under neither CS1 nor CS2"
    }
    lift $x $y $left

    # bias pins at the bottom edge
    set bottom [expr {min($left_y1, $tee_y1) - 2 * $space}]
    foreach name {XG1 XG3 XGT} suffix {1 3 T} {
        foreach port {NB VR PB} order {centre centre low} {
            mark [dict get $nets $port$suffix] m3 [column $name $port $bottom $order] input signal
        }
    }
}
"""


def shifter_tcl(spice_path, gds_path, top="shifter"):
    """Return a Magic Tcl script that draws the shifter around the gyrators' own GDS and writes its GDS.

    The gyrator cells are read from the GDS folder of the shifter."""
    ports, elements = library.read_subcircuit(spice_path, top)
    nets = library.check_elements(spice_path, ports, elements, ELEMENTS, PORTS)
    sizes = {}
    for name, (kind, _) in ELEMENTS.items():
        if kind == "resistor":
            sizes[name] = (elements[name]["model"], *library.resistor_size(spice_path, name, elements[name]))
        elif kind == "mim":
            sizes[name] = library.mim_size(spice_path, name, elements[name])
    for left, right in MIRRORED:
        if sizes[left] != sizes[right]:
            raise AndrosError(f"{spice_path}: {left} and {right} differ, but the two sides are drawn as mirror images")

    folder = Path(gds_path).parent
    body = []
    for cell in ("gyrator_ngd", "gyrator_tee"):
        body.append(f"layout::read_cell {cell} {library.tcl_path(folder / f'{cell}.gds')} {{{' '.join(GYRATOR_PORTS)}}}")
    model, width, length = sizes["RN1"]
    resistor = f"{top}_res_w{library.size_name(width)}_l{library.size_name(length)}"
    body.append(f"layout::resistor {resistor} {model} {width:.3f} {length:.3f}")
    capacitors = {}
    for name in ("CN1", "CS1"):
        width, length = sizes[name]
        cell = f"{top}_mim_w{library.size_name(width)}_l{library.size_name(length)}"
        if cell not in capacitors.values():
            body.append(f"layout::mim {cell} {passives.MIM_DEVICE} {width:.3f} {length:.3f}")
        capacitors[name] = cell
    pins = " ".join(f"{role} {nets[role]}" for role in PORTS)
    body.append(f"layout::draw_shifter gyrator_ngd gyrator_tee {resistor} {capacitors['CN1']} {capacitors['CS1']} "
                f"{{{pins}}}")
    return library.assembly_script(top, PROCS, body, Path(gds_path), "shifter")


def build(spice_path, gds_path, script_path, cell="shifter"):
    gds_path = Path(gds_path).resolve()
    for name in ("gyrator_ngd", "gyrator_tee"):
        path = gds_path.parent / f"{name}.gds"
        if not path.is_file():
            raise AndrosError(f"{path} does not exist, and the shifter places it; draw the gyrators first")
    script = shifter_tcl(spice_path, gds_path, cell)
    return library.run_magic(script, gds_path, script_path, "shifter")

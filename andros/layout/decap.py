import math
from pathlib import Path

from andros import AndrosError, passives
from andros.buffers import DECAP_PORTS as PORTS, L_MIN, W_MIN
from andros.layout import library

GATE_MODEL = "sky130_fd_pr__nfet_01v8"

# element, kind and the roles of its nodes; a MIM's top plate comes first
ELEMENTS = {
    "M": (GATE_MODEL, ("VSS", "VDD", "VSS", "VSS")),
    "C": ("mim", ("VDD", "VSS")),
}

# The gate capacitor's fingers stand in rows under the MIM, as few rows as
# fit within the MIM's width, inside one ring of substrate tap. VSS runs on a
# metal2 strap along the bottom edge and VDD on one along the top edge, each
# the full width of the tile. A tile abuts its neighbours side by side and,
# mirrored, above and below, where the straps, the bottom plates on metal3
# and the top plates' metal3 landings merge with the neighbour's.
PROCS = r"""
# finger counts of the rows, the larger ones outermost
proc layout::spread {count rows} {
    set base [expr {$count / $rows}]
    set counts [lrepeat $rows $base]
    set front 0
    set back [expr {$rows - 1}]
    for {set extra [expr {$count % $rows}]} {$extra > 0} {incr extra -1} {
        if {$extra % 2 == 0 || $front == $back} {
            lset counts $front [expr {$base + 1}]
            incr front
        } else {
            lset counts $back [expr {$base + 1}]
            incr back -1
        }
    }
    return $counts
}

# half the width of a row with its gate lines and ring
proc layout::decap_reach {cell} {
    variable cells
    variable rule
    return [expr {[dict get $cells $cell xr] + 2 * [dict get $rule m1_space] \
        + [dict get $rule gate_line] + [dict get $rule ring]}]
}

proc layout::decap_rows {prefix model w l count limit} {
    variable cells
    for {set rows 1} {$rows <= $count} {incr rows} {
        set counts [spread $count $rows]
        set names {}
        set reach 0
        foreach fingers $counts {
            set cell ${prefix}_nf$fingers
            if {![dict exists $cells $cell]} {
                device $cell $model n $w $l $fingers
            }
            lappend names $cell
            set reach [expr {max($reach, [decap_reach $cell])}]
        }
        if {2 * $reach <= $limit} break
    }
    return $names
}

proc layout::draw_decap {prefix model w l count mim vdd vss} {
    variable cells
    variable rule
    variable top
    foreach {name value} {
        m1_space 0.14 gate_line 0.3 row_gap 0.3 mim_via2 0.15 island 1.4 edge 0.2
    } {
        dict set rule $name [um $value]
    }
    set ring [dict get $rule ring]
    set bar [dict get $rule bar]
    set via1 [dict get $rule via1]
    set surround [dict get $rule surround]
    set m1_space [dict get $rule m1_space]

    lassign [dict get $cells $mim bbox] mim_x1 mim_y1 mim_x2 mim_y2
    load $mim
    snap internal
    lassign [measure mimcap $mim_x1 $mim_y1 $mim_x2 $mim_y2] cap_x1 cap_y1 cap_x2 cap_y2
    set names [decap_rows $prefix $model $w $l $count [expr {$mim_x2 - $mim_x1}]]
    load $top
    snap internal

    # rows about the origin, at an even pitch so that every centre is whole
    set height 0
    set right 0
    foreach cell $names {
        set height [expr {max($height, [dict get $cells $cell yt] - [dict get $cells $cell yb])}]
        set right [expr {max($right, [dict get $cells $cell xr])}]
    }
    set pitch [expr {$height + [dict get $rule row_gap]}]
    incr pitch [expr {$pitch % 2}]
    set rows [llength $names]
    set centres {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend centres [expr {(2 * $k - $rows + 1) * $pitch / 2}]
    }
    set k 0
    foreach cell $names centre $centres {
        put M[incr k] $cell 0 $centre
    }

    # ring of substrate tap
    set line_x1 [expr {$right + $m1_space}]
    set line_x2 [expr {$line_x1 + [dict get $rule gate_line]}]
    set first [lindex $names 0]
    set last [lindex $names end]
    set inner [list [expr {-$line_x2 - $m1_space}] \
        [expr {[lindex $centres 0] + [dict get $cells $first yb] - [dict get $rule clear_y]}] \
        [expr {$line_x2 + $m1_space}] \
        [expr {[lindex $centres end] + [dict get $cells $last yt] + [dict get $rule clear_y]}]]
    set outer [grow $inner $ring]
    ring $outer p
    lassign $outer ring_x1 ring_y1 ring_x2 ring_y2

    # gate pads, one for each finger, joined across the row and out to a
    # metal1 line at each end of the rows
    set line_y1 [expr {[lindex $centres 0] + [dict get $cells $first bottom_hi] - $bar}]
    set line_y2 [expr {[lindex $centres end] + [dict get $cells $last top_lo] + $bar}]
    rect m1 -$line_x2 $line_y1 -$line_x1 $line_y2
    rect m1 $line_x1 $line_y1 $line_x2 $line_y2
    foreach cell $names centre $centres {
        foreach {lo hi} {bottom_lo bottom_hi top_lo top_hi} {
            rect m1 -$line_x1 [expr {$centre + [dict get $cells $cell $lo]}] \
                $line_x1 [expr {$centre + [dict get $cells $cell $hi]}]
        }
    }

    # sources and drains to the ring on a metal2 track through each row
    set ring_centre [expr {$ring_x2 - $ring / 2}]
    foreach cell $names centre $centres {
        rect m2 $ring_x1 [expr {$centre - $bar / 2}] $ring_x2 [expr {$centre + $bar / 2}]
        foreach x [stripes [dict create cell $cell x 0]] {
            # the stripe belongs to the device cell, and Magic checks the
            # via's metal1 overlap only in the cell of the via
            rect m1 [expr {$x - $via1 / 2}] [expr {$centre - $bar / 2}] \
                [expr {$x + $via1 / 2}] [expr {$centre + $bar / 2}]
            square via1 $x $centre $via1
        }
        square via1 $ring_centre $centre $via1
        square via1 -$ring_centre $centre $via1
    }

    # the capacitor over the rows
    put C $mim 0 0
    lassign [part C top] plate_x1 _ plate_x2 plate_y2
    set tile_x2 [expr {max($mim_x2, $ring_x2 + [dict get $rule edge])}]
    set tile_x1 -$tile_x2

    # VSS along the bottom edge, through a via2 row clear of the capm and
    # below the ring
    set via_y2 [expr {min($cap_y1 - [dict get $rule mim_via2], $ring_y1 - $surround)}]
    set via_y1 [expr {$via_y2 - [dict get $rule via2]}]
    set tile_y1 [expr {$via_y1 - $surround}]
    vias [list [expr {$mim_x1 + $surround}] $via_y1 [expr {$mim_x2 - $surround}] $via_y2] 2 3
    rect m3 $tile_x1 $tile_y1 $tile_x2 $mim_y1
    set strap [list $tile_x1 $tile_y1 $tile_x2 [expr {$via_y2 + $surround}]]
    rect m2 {*}$strap
    rect m2 $ring_x1 $tile_y1 $ring_x2 [expr {$ring_y1 + $ring}]
    rect via1 [expr {$ring_x1 + $ring}] [expr {$ring_y1 + ($ring - $via1) / 2}] \
        [expr {$ring_x2 - $ring}] [expr {$ring_y1 + ($ring + $via1) / 2}]
    mark $vss m2 $strap inout ground

    # VDD along the top edge, from the top plate down through a metal3 landing
    # that keeps capm.11's distance from the capm
    set via_y1 [expr {max($cap_y2 + [dict get $rule island], $ring_y2) + $surround}]
    set via_y2 [expr {$via_y1 + [dict get $rule via3]}]
    set tile_y2 [expr {$via_y2 + $surround}]
    vias [list [expr {$plate_x1 + $surround}] $via_y1 [expr {$plate_x2 - $surround}] $via_y2] 2 4
    rect m4 $plate_x1 [expr {$plate_y2 - $bar}] $plate_x2 $tile_y2
    set strap [list $tile_x1 [expr {$via_y1 - $surround}] $tile_x2 $tile_y2]
    rect m2 {*}$strap
    foreach sign {1 -1} {
        set x [expr {$sign * ($line_x1 + $line_x2) / 2}]
        set y [expr {$line_y2 - $bar / 2}]
        square via1 $x $y $via1
        rect m2 [expr {$x - $bar / 2}] [expr {$y - $bar / 2}] [expr {$x + $bar / 2}] [lindex $strap 1]
    }
    mark $vdd m2 $strap inout power
}
"""


def gate_size(path, name, element):
    """Width, length and finger count of the gate capacitor."""
    width = library.size(path, name, element, "w")
    length = library.size(path, name, element, "l")
    shortest = L_MIN["nfet_01v8"]
    if width < W_MIN or length < shortest:
        raise AndrosError(f"{path}: element {name}: W = {width} um and L = {length} um must be at least "
                          f"{W_MIN} and {shortest} um")
    counts = []
    for key in ("m", "mult"):
        text = element["parameters"].get(key, "1")
        try:
            count = float(text)
        except ValueError:
            count = math.nan
        if not count.is_integer() or count < 1:
            raise AndrosError(f"{path}: element {name} has {key} = {text}, not a whole number of fingers")
        counts.append(int(count))
    if counts[1] != 1:
        raise AndrosError(f"{path}: element {name} has mult = {counts[1]}, but only m multiplies the gate")
    return width, length, counts[0]


def decap_tcl(spice_path, gds_path, top="decap"):
    """Return a Magic Tcl script that draws one decoupling tile and writes its GDS."""
    ports, elements = library.read_subcircuit(spice_path, top)
    nets = library.check_elements(spice_path, ports, elements, ELEMENTS, PORTS)
    width, length, fingers = gate_size(spice_path, "M", elements["M"])
    side_w, side_l = library.mim_size(spice_path, "C", elements["C"])

    prefix = f"{top}_nfet_w{library.size_name(width)}_l{library.size_name(length)}"
    mim = f"{top}_mim_w{library.size_name(side_w)}_l{library.size_name(side_l)}"
    body = [
        f"layout::mim {mim} {passives.MIM_DEVICE} {side_w:.3f} {side_l:.3f}",
        f"layout::draw_decap {prefix} {GATE_MODEL} {width:.3f} {length:.3f} {fingers} {mim} "
        f"{nets['VDD']} {nets['VSS']}",
    ]
    return library.assembly_script(top, PROCS, body, Path(gds_path), "decap")


def build(spice_path, gds_path, script_path, cell="decap"):
    script = decap_tcl(spice_path, Path(gds_path).resolve(), cell)
    return library.run_magic(script, gds_path, script_path, "decap")

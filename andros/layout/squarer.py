from pathlib import Path

from andros import AndrosError, passives
from andros.layout import library

PORTS = ("IN", "REF", "OUT", "EN", "IB", "VDD", "VSS")
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_WIDTH = 0.35
KINDS = {NFET: "n", NFET_LVT: "n", PFET: "p", PFET_LVT: "p", XHIGH: "res", passives.MIM_DEVICE: "mim"}
CHAIN = "chain"
TRANSISTOR_LENGTH_MIN = {NFET: 0.15, NFET_LVT: 0.15, PFET: 0.15, PFET_LVT: 0.35}
TRANSISTOR_WIDTH_MIN = 0.42
# several fingers share metal2 pieces over their diffusion, one above the other
FINGERS_WIDTH_MIN = 1.0

STAGE_COUNTS = (4, 5, 6, 7, 8)

# Either model may be given for the inverter pfets. Magic grows the LVTN implant round an lvt gate
# itself when it writes the GDS, and the standard-threshold gates near the inverters stand clear of it.
INVERTER_PFETS = (PFET, PFET_LVT)
INVERTERS = ("I1N", "I1P", "I2N", "I2P", "I3N", "I3P")
# The inverters' drain column and well tap stand at fixed offsets from the gate. A longer device of a
# pair leaves a metal1 notch between the column and the other's drain, and further on the tap meets the
# pfet's diffusion.
INVERTER_LENGTH_MAX = 0.4


def _stage_elements(count):
    elements = {}
    for stage in range(1, count + 1):
        tail_gate = "IB" if stage == 1 else "IBG"
        elements[f"T{stage}"] = (NFET, (f"T{stage}", tail_gate, "VSS", "VSS"))
        for side in "SR":
            gate, out = f"G{stage}{side}", f"O{stage}{side}"
            if stage > 1:
                elements[f"CC{stage - 1}{side}"] = (passives.MIM_DEVICE, (gate, f"O{stage - 1}{side}"))
            elements[f"RG{stage}{side}"] = (XHIGH, (gate, "VCM", "VSS"))
            elements[f"N{stage}{side}"] = (NFET_LVT, (out, gate, f"T{stage}", "VSS"))
            elements[f"RL{stage}{side}"] = (XHIGH, ("VDD", out, "VSS"))
    return elements


def elements_for(count, self_bias=True):
    """Each element's model and its nodes in netlist order, for a chain of count stages.

    A MIM's top plate comes first. The first inverter's self-bias resistor RS may be left out.
    An element that may be drawn as one of several models has them all in a tuple."""
    return {
        "MB": (NFET, ("IB", "IB", "VSS", "VSS")),
        "EN": (NFET, ("ENB", "EN", "VSS", "VSS")),
        "EP": (PFET, ("ENB", "EN", "VDD", "VDD")),
        "SW": (NFET, ("IB", "EN", "IBG", "VSS")),
        "SG": (NFET, ("IBG", "ENB", "VSS", "VSS")),
        "SC": (NFET, ("VCTL", "ENB", "VSS", "VSS")),
        "DB": (NFET, ("VSS", "IB", "VSS", "VSS")),
        "DG": (NFET, ("VSS", "IBG", "VSS", "VSS")),
        "CIS": (passives.MIM_DEVICE, ("G1S", "IN")),
        "CIR": (passives.MIM_DEVICE, ("G1R", "REF")),
        "RMS": (XHIGH, ("O1S", "VCM", "VSS")),
        "RMR": (XHIGH, ("O1R", "VCM", "VSS")),
        "CM": (passives.MIM_DEVICE, ("VCM", "VSS")),
        **_stage_elements(count),
        "CS": (NFET_LVT, ("C", f"O{count}S", "TC", "VSS")),
        "CR": (NFET_LVT, ("D", f"O{count}R", "TC", "VSS")),
        "TC": (NFET, ("TC", "IBG", "VSS", "VSS")),
        "PD": (PFET, ("D", "D", "VDD", "VDD")),
        "PC": (PFET, ("C", "D", "VDD", "VDD")),
        "CT": (passives.MIM_DEVICE, ("E0", "C")),
        "RB": (XHIGH, ("VCTL", "E0", "VSS")),
        **({"RS": (XHIGH, ("E1", "E0", "VSS"))} if self_bias else {}),
        "I1N": (NFET, ("E1", "E0", "VSS", "VSS")),
        "I1P": (INVERTER_PFETS, ("E1", "E0", "VDD", "VDD")),
        "I2N": (NFET, ("E2", "E1", "VSS", "VSS")),
        "I2P": (INVERTER_PFETS, ("E2", "E1", "VDD", "VDD")),
        "I3N": (NFET, ("OUT", "E2", "VSS", "VSS")),
        "I3P": (INVERTER_PFETS, ("OUT", "E2", "VDD", "VDD")),
        "RA": (XHIGH, ("OUT", "VAVG", "VSS")),
        "CA": (passives.MIM_DEVICE, ("VAVG", "VSS")),
        "RH1": (XHIGH, ("VDD", "VHALF", "VSS")),
        "RH2": (XHIGH, ("VHALF", "VSS", "VSS")),
        "CH": (passives.MIM_DEVICE, ("VHALF", "VSS")),
        "OA": (NFET, ("F", "VAVG", "TO", "VSS")),
        "OB": (NFET, ("VCTL", "VHALF", "TO", "VSS")),
        "TO": (NFET, ("TO", "IBG", "VSS", "VSS")),
        "OF": (PFET, ("F", "F", "VDD", "VDD")),
        "OC": (PFET, ("VCTL", "F", "VDD", "VDD")),
        "RZ": (XHIGH, ("VCTL", "VZ", "VSS")),
        "CI": (passives.MIM_DEVICE, ("VZ", "VSS")),
    }


def chain_names(count):
    """Elements drawn in the chain cell rather than in the rows."""
    names = ["CIS", "CIR", "RMS", "RMR", "CS", "CR", "PC", "PD", "CT", "RS", "RB", "RA",
             "I1N", "I1P", "I2N", "I2P", "I3N", "I3P"]
    for stage in range(1, count + 1):
        for side in "SR":
            names += [f"N{stage}{side}", f"RL{stage}{side}", f"RG{stage}{side}"]
            if stage < count:
                names.append(f"CC{stage}{side}")
    return names


def rows_for(count):
    """Rows from the bottom edge up, each with its elements and the capacitors over it, by column.

    Column 0 holds the duty loop, 1 the tails, 2 the comparison's tail and 3 the enable devices with
    the averaging, half-supply and VCM MIMs. The chain cell stands over them all."""
    loop, tails, compare, edge = 0, 1, 2, 3
    return (
        ("rR", "res", "v", [(loop, ["RH1", "RH2", "RZ"])], [((loop, tails), ["CI"]), (edge, ["CA", "CH", "CM"])]),
        ("pR", "p", "v", [(loop, ["OF", "OC"]), (edge, ["EP"])], []),
        ("nR", "n", "v", [(loop, ["OA", "OB"]), (edge, ["DB", "DG"])], []),
        ("t", "n", "0", [(loop, ["TO"]), (tails, [f"T{stage}" for stage in range(1, count + 1)]),
                         (compare, ["TC"]), (edge, ["MB", "SW", "EN", "SG", "SC"])], []),
        ("chain", "block", "0", [((loop, edge), ["CHAIN"])], []),
    )


# Each transistor is drawn at the origin of its own cell, with its drain and
# gate taken up and its source down to the next channel or onto its row's
# supply ring. A resistor's heads both go down, the upper one beside the
# body, and so do a capacitor's plates, on metal4. A row turned upside down
# takes them all the other way. The nets cross from the rows on metal2 stubs
# and run along the channels between the rows on metal3 tracks, and a net in
# several channels joins them on a metal4 column. Every ground ring is
# strapped on metal1 to a spine at each side, which stands on the ground rail
# at the bottom edge.
PROCS = r"""
namespace eval layout {
    variable items [dict create]
}

# The gate via sits gate_reach past the last stripe, clear of the drain
# stub, and lead leaves room inside each ring for its supply stubs.
proc layout::setup_squarer {} {
    variable rule
    foreach {name value} {
        stub 0.28 lane 0.4 lane_pitch 0.72 lane_gap 0.4 lane_end 0.3
        column 0.4 column_space 0.35 item_gap 1.0 column_gap 1.2 edge 1.5
        gate_reach 0.45 margin 0.6 mim_margin 1.5 rail 1.0 spine 0.6 strip 0.6
        plate_inset 0.35 mim_gap 1.4 resistor_gap 0.6 head_inset 0.2 strap 0.5 pin_length 0.6
        reach 0.2 lead 1.0 overhang 0.06 rail_pin 2.0 fold 0.6 via2_space 0.2
    } {
        dict set rule $name [um $value]
    }
}

proc layout::transistor {cell model kind w l nf} {
    variable cells
    variable rule
    device $cell $model $kind $w $l $nf
    set data [dict get $cells $cell]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {[dict get $data first] + $k * [dict get $data pitch]}]
    }
    set gate_x [expr {[lindex $stripes end] + [dict get $rule gate_reach]}]
    if {$nf == 1} {
        set level 0
    } else {
        set level [expr {[dict get $data contact] / 2}]
    }
    dict set cells $cell stripes $stripes
    dict set cells $cell gate_x $gate_x
    dict set cells $cell level $level
    dict set cells $cell left [dict get $data xl]
    dict set cells $cell right [expr {max([dict get $data xr], $gate_x + [dict get $rule stub])}]
    dict set cells $cell low [dict get $data yb]
    dict set cells $cell high [dict get $data yt]
}

# the kit's MIM, whose bottom plate the generator brings up to a metal4 pad
# beside the top plate, so both plates leave on metal4 over the rows below
proc layout::capacitor {cell model w l} {
    variable cells
    variable far
    mim $cell $model $w $l
    load $cell
    snap internal
    set top [dict get $cells $cell top]
    set pad [measure m4 [expr {[lindex $top 2] + 1}] -$far $far $far]
    if {$pad eq ""} {
        error "the capacitor $cell has no metal4 pad on its bottom plate"
    }
    dict set cells $cell pad $pad
}

# items and rows
proc layout::item {name cell kind nets} {
    variable items
    dict set items $name [dict create cell $cell kind $kind nets $nets]
}

proc layout::item_box {name} {
    variable items
    variable cells
    set item [dict get $items $name]
    set cell [dict get $cells [dict get $item cell]]
    if {[dict get $item kind] in {n p}} {
        return [list [dict get $cell left] [dict get $cell low] [dict get $cell right] [dict get $cell high]]
    }
    return [dict get $cell bbox]
}

# a local point of an item in the top cell
proc layout::global {name x y} {
    variable items
    set item [dict get $items $name]
    set gx [expr {[dict get $item x] + $x}]
    if {[dict get $item orientation] eq "v"} {
        set gy [expr {[dict get $item y] - $y}]
    } else {
        set gy [expr {[dict get $item y] + $y}]
    }
    return [list $gx $gy]
}

proc layout::global_box {name box} {
    lassign $box x1 y1 x2 y2
    lassign [global $name $x1 $y1] u1 v1
    lassign [global $name $x2 $y2] u2 v2
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

proc layout::row_box {row box} {
    lassign $box x1 y1 x2 y2
    set centre [dict get $row centre]
    if {[dict get $row orientation] eq "v"} {
        return [list $x1 [expr {$centre - $y2}] $x2 [expr {$centre - $y1}]]
    }
    return [list $x1 [expr {$centre + $y1}] $x2 [expr {$centre + $y2}]]
}

# the ways out of an item to the channels, each as its net, the direction in
# the item's own frame, the local start of its vertical and the way it is
# joined there: a via1 from metal1, a via1 on a resistor head to one side
# (fold) or a metal4 strip from a capacitor plate
proc layout::exits {name} {
    variable items
    variable cells
    variable rule
    set item [dict get $items $name]
    set cell [dict get $cells [dict get $item cell]]
    set nets [dict get $item nets]
    set result {}
    switch -- [dict get $item kind] {
        n - p {
            set stripes [dict get $cell stripes]
            set level [dict get $cell level]
            lappend result [list [dict get $nets d] up [lindex $stripes 1] $level via1]
            lappend result [list [dict get $nets s] down [lindex $stripes 0] [expr {-$level}] via1]
            set bar [expr {[dict get $cell top_lo] + [dict get $rule bar] / 2}]
            lappend result [list [dict get $nets g] up [dict get $cell gate_x] $bar via1]
        }
        res {
            set inset [dict get $rule head_inset]
            lassign [dict get $cell top] x1 _ x2 y2
            lappend result [list [dict get $nets a] down [expr {($x1 + $x2) / 2 + [dict get $rule fold]}] \
                [expr {$y2 - $inset}] fold]
            lassign [dict get $cell bottom] x1 y1 x2
            lappend result [list [dict get $nets b] down [expr {($x1 + $x2) / 2}] [expr {$y1 + $inset}] via1]
        }
        block {
            foreach exit [dict get $cell exits] {
                lassign $exit net x y
                lappend result [list $net down $x $y m2]
            }
        }
        mim {
            set inset [dict get $rule plate_inset]
            lassign [dict get $cell pad] x1 y1 x2 y2
            lappend result [list [dict get $nets bottom] down [expr {($x1 + $x2) / 2}] [expr {$y1 + $inset}] m4]
            lassign [dict get $cell top] x1 y1 x2 y2
            lappend result [list [dict get $nets top] down [expr {($x1 + $x2) / 2}] [expr {$y1 + $inset}] m4]
        }
    }
    return $result
}

# device decorations: gate bars, source and drain pads and pieces
proc layout::decorate {name} {
    variable items
    variable cells
    variable rule
    set item [dict get $items $name]
    if {[dict get $item kind] ni {n p}} return
    set cell [dict get $cells [dict get $item cell]]
    set via1 [dict get $rule via1]
    set half [expr {$via1 / 2}]
    set stub [dict get $rule stub]
    set bar_half [expr {[dict get $rule bar] / 2}]
    set gate_x [dict get $cell gate_x]
    foreach {low high} [list [dict get $cell top_lo] [dict get $cell top_hi] \
            [dict get $cell bottom_lo] [dict get $cell bottom_hi]] {
        rect m1 {*}[global_box $name [list [dict get $cell pad_xl] $low \
            [expr {$gate_x + $half + [dict get $rule overhang]}] $high]]
    }
    set reach [expr {$half + [dict get $rule overhang]}]
    rect m1 {*}[global_box $name [list [expr {$gate_x - $reach}] [dict get $cell top_lo] \
        [expr {$gate_x + $reach}] [expr {[dict get $cell top_lo] + [dict get $rule bar]}]]]
    set level [dict get $cell level]
    set k 0
    set stripes [dict get $cell stripes]
    foreach x $stripes {
        set y [expr {$k % 2 ? $level : -$level}]
        rect m1 {*}[global_box $name [list [expr {$x - $half}] [expr {$y - $bar_half}] \
            [expr {$x + $half}] [expr {$y + $bar_half}]]]
        lassign [global $name $x $y] gx gy
        square via1 $gx $gy $via1
        incr k
    }
    if {[llength $stripes] > 2} {
        foreach parity {0 1} y [list [expr {-$level}] $level] {
            set xs {}
            set k 0
            foreach x $stripes {
                if {$k % 2 == $parity} {lappend xs $x}
                incr k
            }
            set x1 [expr {[lindex $xs 0] - [dict get $rule reach]}]
            set x2 [expr {[lindex $xs end] + [dict get $rule reach]}]
            rect m2 {*}[global_box $name [list $x1 [expr {$y - $stub / 2}] $x2 [expr {$y + $stub / 2}]]]
        }
    }
}

# columns along the x axis, each as wide as its widest group of items
proc layout::group_width {names gap} {
    set width [expr {-$gap}]
    foreach name $names {
        lassign [item_box $name] x1 _ x2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    return $width
}

proc layout::row_groups {row} {
    variable rule
    set gap [dict get $rule item_gap]
    if {[dict get $row kind] eq "res"} {set gap [dict get $rule resistor_gap]}
    set result {}
    dict for {column names} [dict get $row groups] {
        lappend result [list $column $names $gap]
    }
    dict for {column names} [dict get $row overlays] {
        lappend result [list $column $names [dict get $rule mim_gap]]
    }
    return $result
}

proc layout::place_columns {rows} {
    variable items
    variable rule
    set widths [dict create]
    set spans {}
    foreach row $rows {
        foreach group [row_groups $row] {
            lassign $group column names gap
            set width [group_width $names $gap]
            foreach index $column {
                if {![dict exists $widths $index]} {dict set widths $index 0}
            }
            if {[llength $column] > 1} {
                lappend spans [list $column $width]
            } elseif {[dict get $widths $column] < $width} {
                dict set widths $column $width
            }
        }
    }

    # a group over several columns widens the first of them if it must
    set gap [dict get $rule column_gap]
    foreach span $spans {
        lassign $span column width
        lassign $column first last
        set room [expr {-$gap}]
        for {set index $first} {$index <= $last} {incr index} {
            set room [expr {$room + [dict get $widths $index] + $gap}]
        }
        if {$room < $width} {
            dict set widths $first [expr {[dict get $widths $first] + $width - $room}]
        }
    }
    set starts [dict create]
    set cursor [expr {[dict get $rule spine] + [dict get $rule edge]}]
    foreach column [lsort -integer [dict keys $widths]] {
        dict set starts $column $cursor
        set cursor [expr {$cursor + [dict get $widths $column] + $gap}]
    }
    foreach row $rows {
        foreach group [row_groups $row] {
            lassign $group column names gap
            set width [group_width $names $gap]
            set first [lindex $column 0]
            set last [lindex $column end]
            set room [expr {[dict get $starts $last] + [dict get $widths $last] - [dict get $starts $first]}]
            set x [expr {[dict get $starts $first] + ($room - $width) / 2}]
            foreach name $names {
                lassign [item_box $name] x1 _ x2
                dict set items $name x [expr {$x - $x1}]
                dict set items $name dy 0
                dict set items $name orientation [dict get $row orientation]
                set x [expr {$x + $x2 - $x1 + $gap}]
            }
        }
    }
    return [expr {$cursor - [dict get $rule column_gap] + [dict get $rule edge] + [dict get $rule spine]}]
}

# a row's own box, rings and wells, in its own frame
# A capacitor over a row stands on the row's lower edge in that frame, which
# faces the channel that its plates reach.
proc layout::frame_row {row} {
    variable rule
    variable items
    set x1 ""
    foreach name [dict get $row names] {
        lassign [item_box $name] ex1 ey1 ex2 ey2
        set x [dict get $items $name x]
        set box [list [expr {$x + $ex1}] $ey1 [expr {$x + $ex2}] $ey2]
        if {$x1 eq ""} {
            lassign $box x1 y1 x2 y2
        } else {
            set x1 [expr {min($x1, [lindex $box 0])}]
            set y1 [expr {min($y1, [lindex $box 1])}]
            set x2 [expr {max($x2, [lindex $box 2])}]
            set y2 [expr {max($y2, [lindex $box 3])}]
        }
    }
    set kind [dict get $row kind]
    if {$kind in {n p}} {
        set inner [list [expr {$x1 - [dict get $rule clear_x] - [dict get $rule lead]}] [expr {$y1 - [dict get $rule clear_y]}] \
            [expr {$x2 + [dict get $rule clear_x] + [dict get $rule lead]}] [expr {$y2 + [dict get $rule clear_y]}]]
        set rail_ring [grow $inner [dict get $rule ring]]
        if {$kind eq "n"} {
            dict set row rings [list [list p $rail_ring]]
            dict set row well {}
            set outer $rail_ring
        } else {
            set well [grow $rail_ring [dict get $rule well_enclosure]]
            set outer [grow $well [expr {[dict get $rule well_space] + [dict get $rule ring]}]]
            dict set row rings [list [list n $rail_ring] [list p $outer]]
            dict set row well $well
        }
        dict set row rail_ring $rail_ring
        dict set row outer $outer
    } else {
        set base $y1
        foreach name [dict get $row covers] {
            lassign [item_box $name] ex1 ey1 ex2 ey2
            set dy [expr {$base - $ey1}]
            dict set items $name dy $dy
            set y2 [expr {max($y2, $ey2 + $dy)}]
        }
        dict set row outer [list $x1 $y1 $x2 $y2]
    }
    return $row
}

# metal3 tracks of one channel, from the top down
# A stub that enters from above must end on a track above that of a stub
# from below at the same place, or the two would overlap on metal2.
proc layout::assign_lanes {spans above below} {
    variable rule
    set reach [expr {[dict get $rule stub] + [dict get $rule m2_space]}]
    set over [dict create]
    foreach net [dict keys $spans] {dict set over $net {}}
    foreach upper $above {
        lassign $upper net_a x_a
        foreach lower $below {
            lassign $lower net_b x_b
            if {$net_a ne $net_b && abs($x_a - $x_b) < $reach} {
                dict lappend over $net_b $net_a
            }
        }
    }
    set end [dict get $rule lane_end]
    set gap [dict get $rule lane_gap]
    set placed [dict create]
    set lanes {}
    set left [dict keys $spans]
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set free 1
            foreach other [dict get $over $net] {
                if {![dict exists $placed $other]} {set free 0}
            }
            if {$free} {lappend ready [list $net [lindex [dict get $spans $net] 0]]}
        }
        if {![llength $ready]} {
            error "the channel tracks of nets $left must each lie above another"
        }
        set lane {}
        set reached ""
        foreach entry [lsort -integer -index 1 $ready] {
            set net [lindex $entry 0]
            lassign [dict get $spans $net] lo hi
            if {$reached ne "" && $lo - $end < $reached + $gap} continue
            lappend lane $net
            set reached [expr {$hi + $end}]
        }
        set index [llength $lanes]
        foreach net $lane {
            dict set placed $net $index
        }
        lappend lanes $lane
        set remaining {}
        foreach net $left {
            if {![dict exists $placed $net]} {lappend remaining $net}
        }
        set left $remaining
    }
    return [list $placed [llength $lanes]]
}

proc layout::overlaps {x1 x2 lo hi others space} {
    foreach other $others {
        lassign $other ox1 ox2 olo ohi
        if {$ohi < $lo || $olo > $hi} continue
        if {$x2 + $space <= $ox1 || $ox2 + $space <= $x1} continue
        return 1
    }
    return 0
}

proc layout::draw_squarer {rows pins} {
    variable items
    variable cells
    variable rule
    variable top
    load $top
    snap internal

    # placement along x
    set width [place_columns $rows]
    set framed {}
    foreach row $rows {
        lappend framed [frame_row $row]
    }
    set rows $framed
    set count [llength $rows]

    # stubs by channel; channel c lies under row c, and channel count over the top row
    set stubs {}
    set ends {}
    set index 0
    foreach row $rows {
        foreach name [concat [dict get $row names] [dict get $row covers]] {
            foreach exit [exits $name] {
                lassign $exit net direction x y how
                if {[dict get $row orientation] eq "v"} {
                    set direction [expr {$direction eq "up" ? "down" : "up"}]
                }
                set channel [expr {$direction eq "up" ? $index + 1 : $index}]
                set rail [dict get $row rail]
                if {$how eq "via1" && [dict get $items $name kind] in {n p} && $net eq $rail} {
                    lappend ends [list $name $x $y $direction $index]
                    continue
                }
                lappend stubs [list $net $channel [expr {[dict get $items $name x] + $x}] $name $x $y $direction $how $index]
            }
        }
        if {[dict get $row kind] eq "p"} {
            lassign [dict get $row rail_ring] rx1 _ rx2 ry2
            set inset [expr {[dict get $rule ring] + [dict get $rule lead] / 2}]
            set y [expr {$ry2 - [dict get $rule ring] / 2}]
            set channel [expr {[dict get $row orientation] eq "v" ? $index : $index + 1}]
            foreach x [list [expr {$rx1 + $inset}] [expr {$rx2 - $inset}]] {
                lappend stubs [list [dict get $row rail] $channel $x "" $x $y ring ring $index]
            }
        }
        incr index
    }

    # nets by channel, with the rails as channels -1 and count + 1
    set present [dict create]
    foreach stub $stubs {
        lassign $stub net channel x
        dict lappend present $net [list $channel $x]
    }
    set top_rail [expr {$count + 1}]
    dict for {net role} $pins {
        if {$role eq "ground"} {dict lappend present $net [list -1 ""]}
        if {$role eq "power"} {dict lappend present $net [list $top_rail ""]}
    }

    # blocked metal4: the capacitors, each with room for its plate strips
    set blocks {}
    set index 0
    foreach row $rows {
        foreach name [dict get $row covers] {
            lassign [item_box $name] x1 _ x2
            set x [dict get $items $name x]
            lappend blocks [list [expr {$x + $x1}] [expr {$x + $x2}] [expr {2 * $index + 1}] [expr {2 * $index + 1}]]
        }
        incr index
    }
    foreach stub $stubs {
        lassign $stub net channel x name lx ly direction how index
        if {$how eq "m4"} {
            set half [expr {[dict get $rule strip] / 2}]
            set levels [lsort -integer [list [expr {2 * $channel}] [expr {2 * $index + 1}]]]
            lappend blocks [list [expr {$x - $half}] [expr {$x + $half}] {*}$levels]
        }
    }

    # metal4 columns for nets in several channels or pinned at the bottom edge
    set columns [dict create]
    set half [expr {[dict get $rule column] / 2}]
    set space [dict get $rule column_space]
    set lo_limit [expr {2 * [dict get $rule spine] + $half}]
    set hi_limit [expr {$width - 2 * [dict get $rule spine] - $half}]
    foreach net [lsort [dict keys $present]] {
        set channels {}
        set xs {}
        foreach entry [dict get $present $net] {
            lassign $entry channel x
            if {$channel ni $channels} {lappend channels $channel}
            if {$x ne ""} {lappend xs $x}
        }
        set bottom_pin [expr {[dict exists $pins $net] && [dict get $pins $net] eq "bottom"}]
        if {[llength $channels] < 2 && !$bottom_pin} continue
        set channels [lsort -integer $channels]
        set lo [expr {$bottom_pin ? -2 : 2 * [lindex $channels 0]}]
        set hi [expr {2 * [lindex $channels end]}]
        set xs [lsort -integer $xs]
        set centre [lindex $xs [expr {[llength $xs] / 2}]]
        set found ""
        for {set k 0} {$k < 100000} {incr k} {
            set any 0
            foreach x [list [expr {$centre - $k * [dict get $rule step]}] [expr {$centre + $k * [dict get $rule step]}]] {
                if {$x < $lo_limit || $x > $hi_limit} continue
                set any 1
                if {![overlaps [expr {$x - $half}] [expr {$x + $half}] $lo $hi $blocks $space]} {
                    set found $x
                    break
                }
            }
            if {$found ne "" || !$any} break
        }
        if {$found eq ""} {
            error "no room for a metal4 column of net $net"
        }
        lappend blocks [list [expr {$found - $half}] [expr {$found + $half}] $lo $hi]
        dict set columns $net [list $found $channels $bottom_pin]
        foreach channel $channels {
            dict lappend present $net [list $channel $found]
        }
    }

    # a side pin on the channel with most of its net's stubs
    set pin_channel [dict create]
    dict for {net role} $pins {
        if {$role ni {left right}} continue
        set best ""
        for {set channel 0} {$channel <= $count} {incr channel} {
            set number 0
            foreach stub $stubs {
                if {[lindex $stub 0] eq $net && [lindex $stub 1] == $channel} {incr number}
            }
            if {$number > 0 && ($best eq "" || $number >= [lindex $best 1])} {
                set best [list $channel $number]
            }
        }
        if {$best eq ""} {
            error "port $net is on no channel"
        }
        dict set pin_channel $net [lindex $best 0]
    }

    # spans and tracks of each channel
    set lane_of [dict create]
    set lane_count [dict create]
    for {set channel 0} {$channel <= $count} {incr channel} {
        set spans [dict create]
        set above {}
        set below {}
        foreach net [dict keys $present] {
            set lo ""
            set hi ""
            foreach entry [dict get $present $net] {
                lassign $entry c x
                if {$c != $channel || $x eq ""} continue
                if {$lo eq "" || $x < $lo} {set lo $x}
                if {$hi eq "" || $x > $hi} {set hi $x}
            }
            if {$lo eq ""} continue
            if {[dict exists $pin_channel $net] && [dict get $pin_channel $net] == $channel} {
                if {[dict get $pins $net] eq "left"} {set lo 0} else {set hi $width}
            }
            dict set spans $net [list $lo $hi]
        }
        foreach stub $stubs {
            lassign $stub net c x name lx ly direction how index
            if {$c != $channel || $how eq "m4"} continue
            if {$index == $channel} {lappend above [list $net $x]} else {lappend below [list $net $x]}
        }
        lassign [assign_lanes $spans $above $below] placed number
        dict set lane_of $channel $placed
        dict set lane_count $channel $number
        dict set lane_spans $channel $spans
    }

    # heights, from the bottom rail up; a capacitor keeps its own clearance
    # from the tracks of other nets
    set pitch [dict get $rule lane_pitch]
    set lane [dict get $rule lane]
    set y [dict get $rule rail]
    set rail_bottom [list 0 0 $width $y]
    set lane_y [dict create]
    dict set lane_y -1 0 [expr {$y / 2}]
    set placed_rows {}
    set margin_below [dict get $rule margin]
    for {set channel 0} {$channel <= $count} {incr channel} {
        set row [lindex $rows $channel]
        if {$channel < $count && [llength [dict get $row covers]]} {
            set margin_above [dict get $rule mim_margin]
        } else {
            set margin_above [dict get $rule margin]
        }
        set number [dict get $lane_count $channel]
        if {$number == 0} {
            set y [expr {$y + max($margin_below, $margin_above)}]
        } else {
            set y [expr {$y + $margin_below + $lane / 2}]
            for {set k [expr {$number - 1}]} {$k >= 0} {incr k -1} {
                dict set lane_y $channel $k $y
                if {$k > 0} {set y [expr {$y + $pitch}]}
            }
            set y [expr {$y + $lane / 2 + $margin_above}]
        }
        if {$channel == $count} break

        lassign [dict get $row outer] _ oy1 _ oy2
        if {[dict get $row orientation] eq "v"} {
            set centre [expr {$y + $oy2}]
            set y [expr {$centre - $oy1}]
        } else {
            set centre [expr {$y - $oy1}]
            set y [expr {$centre + $oy2}]
        }
        dict set row centre $centre
        foreach name [dict get $row names] {
            dict set items $name y $centre
        }
        foreach name [dict get $row covers] {
            set dy [dict get $items $name dy]
            dict set items $name y [expr {[dict get $row orientation] eq "v" ? $centre - $dy : $centre + $dy}]
        }
        lappend placed_rows $row
        set margin_below $margin_above
    }
    set rows $placed_rows
    set rail_top [list 0 $y $width [expr {$y + [dict get $rule rail]}]]
    set height [lindex $rail_top 3]
    dict set lane_y $top_rail 0 [expr {$y + [dict get $rule rail] / 2}]

    # devices
    dict for {name item} $items {
        put $name [dict get $item cell] [dict get $item x] [dict get $item y] [dict get $item orientation]
        decorate $name
    }

    # wells, rings and ground straps
    set spine [dict get $rule spine]
    set strap [dict get $rule strap]
    set ring [dict get $rule ring]
    foreach row $rows {
        set centre [dict get $row centre]
        switch -- [dict get $row kind] {
            n - p {
                if {[dict get $row well] ne {}} {
                    rect nwell {*}[row_box $row [dict get $row well]]
                }
                foreach entry [dict get $row rings] {
                    lassign $entry kind box
                    ring [row_box $row $box] $kind
                }
                lassign [row_box $row [dict get $row outer]] x1 y1 x2 y2
                set middle [expr {($y1 + $y2) / 2}]
                rect m1 $spine [expr {$middle - $strap / 2}] [expr {$x1 + $ring}] [expr {$middle + $strap / 2}]
                rect m1 [expr {$x2 - $ring}] [expr {$middle - $strap / 2}] [expr {$width - $spine}] [expr {$middle + $strap / 2}]
            }
            res {
                set previous [expr {$spine + $ring}]
                set bottom [expr {$centre - $strap / 2}]
                foreach name [dict get $row names] {
                    set sides [dict get $cells [dict get $items $name cell] sides]
                    lassign [global_box $name [lindex $sides 0]] x1
                    lassign [global_box $name [lindex $sides 1]] _ _ x2
                    rect m1 [expr {$previous - $ring}] $bottom [expr {$x1 + $ring}] [expr {$bottom + $strap}]
                    set previous $x2
                }
                rect m1 [expr {$previous - $ring}] $bottom [expr {$width - $spine}] [expr {$bottom + $strap}]
            }
        }
    }
    set spine_top [lindex [row_box [lindex $rows end] [dict get [lindex $rows end] outer]] 3]
    rect m1 0 0 $spine $spine_top
    rect m1 [expr {$width - $spine}] 0 $width $spine_top

    # rails
    rect m1 {*}$rail_bottom
    rect via1 {*}[grow $rail_bottom -[dict get $rule surround]]
    rect via2 {*}[grow $rail_bottom -[dict get $rule surround]]
    rect m2 {*}$rail_bottom
    rect m3 {*}$rail_bottom
    rect via1 {*}[grow $rail_top -[dict get $rule surround]]
    rect via2 {*}[grow $rail_top -[dict get $rule surround]]
    rect m1 {*}$rail_top
    rect m2 {*}$rail_top
    rect m3 {*}$rail_top

    # sources on their rings
    set stub_width [dict get $rule stub]
    set reach [dict get $rule reach]
    set via1 [dict get $rule via1]
    set via2 [dict get $rule via2]
    set via3 [dict get $rule via3]
    foreach end $ends {
        lassign $end name x y direction index
        set row [lindex $rows $index]
        lassign [row_box $row [dict get $row rail_ring]] rx1 ry1 rx2 ry2
        lassign [global $name $x $y] gx gy
        set ring_y [expr {$direction eq "up" ? $ry2 - $ring / 2 : $ry1 + $ring / 2}]
        rect m2 [expr {$gx - $stub_width / 2}] [expr {min($gy, $ring_y) - $reach}] \
            [expr {$gx + $stub_width / 2}] [expr {max($gy, $ring_y) + $reach}]
        square via1 $gx $ring_y $via1
    }

    # stubs to the tracks
    set landings {}
    foreach stub $stubs {
        lassign $stub net channel x name lx ly direction how index
        set row [lindex $rows $index]
        if {$name eq ""} {
            lassign [row_box $row [list $lx $ly $lx $ly]] gx gy
        } else {
            lassign [global $name $lx $ly] gx gy
        }
        set lane_index [dict get $lane_of $channel $net]
        set ty [dict get $lane_y $channel $lane_index]
        if {$how eq "m4"} {
            set half_strip [expr {[dict get $rule strip] / 2}]
            rect m4 [expr {$gx - $half_strip}] [expr {min($gy, $ty) - $reach}] \
                [expr {$gx + $half_strip}] [expr {max($gy, $ty) + $reach}]
            square via3 $gx $ty $via3
            continue
        }
        rect m2 [expr {$gx - $stub_width / 2}] [expr {min($gy, $ty) - $reach}] \
            [expr {$gx + $stub_width / 2}] [expr {max($gy, $ty) + $reach}]
        if {$how eq "fold"} {
            set head [expr {$gx - [dict get $rule fold]}]
            rect m2 [expr {$head - $reach}] [expr {$gy - $stub_width / 2}] $gx [expr {$gy + $stub_width / 2}]
        } else {
            set head $gx
        }
        if {$name ne "" && [dict get $items $name kind] eq "res"} {
            set bar_half [expr {[dict get $rule bar] / 2}]
            rect m1 [expr {$head - $via1 / 2}] [expr {$gy - $bar_half}] [expr {$head + $via1 / 2}] [expr {$gy + $bar_half}]
        }
        if {$how ne "m2"} {
            square via1 $head $gy $via1
        }
        # a stub of the same net from the other side can land right beside
        # this one; a bridge joins them below the one via2 that fits
        set landed ""
        foreach spot $landings {
            lassign $spot other_net other_x other_y
            if {$other_net eq $net && $other_y == $ty && abs($other_x - $gx) < $via2 + [dict get $rule via2_space]} {
                set landed $other_x
            }
        }
        if {$landed eq ""} {
            square via2 $gx $ty $via2
            lappend landings [list $net $gx $ty]
        } else {
            rect m2 [expr {min($gx, $landed) - $stub_width / 2}] [expr {$ty - $reach}] \
                [expr {max($gx, $landed) + $stub_width / 2}] [expr {$ty + $reach}]
        }
    }

    # tracks
    set end [dict get $rule lane_end]
    for {set channel 0} {$channel <= $count} {incr channel} {
        dict for {net span} [dict get $lane_spans $channel] {
            lassign $span lo hi
            set ty [dict get $lane_y $channel [dict get $lane_of $channel $net]]
            set x1 [expr {max(0, $lo - $end)}]
            set x2 [expr {min($width, $hi + $end)}]
            rect m3 $x1 [expr {$ty - $lane / 2}] $x2 [expr {$ty + $lane / 2}]
            if {[dict exists $pin_channel $net] && [dict get $pin_channel $net] == $channel} {
                set length [dict get $rule pin_length]
                if {[dict get $pins $net] eq "left"} {
                    set box [list 0 [expr {$ty - $lane / 2}] $length [expr {$ty + $lane / 2}]]
                } else {
                    set box [list [expr {$width - $length}] [expr {$ty - $lane / 2}] $width [expr {$ty + $lane / 2}]]
                }
                mark $net m3 $box [expr {[dict get $pins $net] eq "left" ? "input" : "output"}] signal
            }
        }
    }

    # columns
    dict for {net column} $columns {
        lassign $column x channels bottom_pin
        set ys {}
        foreach channel $channels {
            if {$channel == -1 || $channel == $top_rail} {
                set ty [dict get $lane_y $channel 0]
            } else {
                set ty [dict get $lane_y $channel [dict get $lane_of $channel $net]]
            }
            square via3 $x $ty $via3
            lappend ys $ty
        }
        set ys [lsort -integer $ys]
        set y1 [expr {$bottom_pin ? 0 : [lindex $ys 0] - $reach}]
        set y2 [expr {[lindex $ys end] + $reach}]
        rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {$bottom_pin} {
            mark $net m4 [list [expr {$x - $half}] 0 [expr {$x + $half}] [dict get $rule pin_length]] input signal
        }
    }

    # the chain's inputs on the left edge and its supply up to the top rail
    dict for {name item} $items {
        if {[dict get $item kind] ne "block"} continue
        set cell [dict get $cells [dict get $item cell]]
        set half [expr {[dict get $rule lane] / 2}]
        foreach key {in ref} net {IN REF} {
            lassign [global $name {*}[dict get $cell $key]] gx gy
            rect m3 0 [expr {$gy - $half}] [expr {$gx + $half}] [expr {$gy + $half}]
            mark $net m3 [list 0 [expr {$gy - $half}] [dict get $rule pin_length] [expr {$gy + $half}]] input signal
        }
        lassign [global $name {*}[dict get $cell out]] gx gy
        rect m3 [expr {$gx - $half}] [expr {$gy - $half}] $width [expr {$gy + $half}]
        mark OUT m3 [list [expr {$width - [dict get $rule pin_length]}] [expr {$gy - $half}] $width [expr {$gy + $half}]] \
            output signal
        lassign [global $name {*}[dict get $cell vdd]] gx gy
        set half [expr {[dict get $rule rail] / 2}]
        rect m1 [expr {$gx - $half}] [expr {$gy - $half}] [expr {$gx + $half}] [lindex $rail_top 3]
        mark VDD m2 [list 0 [lindex $rail_top 1] [dict get $rule rail_pin] $height] inout power
    }

    # supply pins
    dict for {net role} $pins {
        set length [dict get $rule rail_pin]
        if {$role eq "ground"} {mark $net m2 [list 0 0 $length [lindex $rail_bottom 3]] inout ground}
        if {$role eq "power"} {mark $net m2 [list 0 [lindex $rail_top 1] $length $height] inout power}
    }
    puts "squarer size [expr {$width * [cif scale out]}] [expr {$height * [cif scale out]}]"
}
# The signal chain is drawn as one cell, the signal half above the axis and
# the replica half its mirror image below. Each stage is a column: the gate
# resistor's lower head under the via stack from the previous MIM's top
# plate, the pair device, its load resistor over the drain and the next
# coupling MIM, whose bottom plate takes the drain bar through a stack at its
# near edge. The resistors run up from the axis, the loads to a supply line
# and the gate resistors across it to a VCM line. The pair's sources meet
# across the axis, over a strip of substrate tap, and the tail node drops to
# the rows below on metal2. The comparison pair with its loads, its MIM, the
# trim resistor and the three inverters follow the last stage, the second and
# third inverters in the replica half. Tails, bias and loop stay in the rows
# below, and the chain's other nets leave it on metal2 at its bottom edge.
proc layout::chain_setup {} {
    variable rule
    foreach {name value} {
        axis 0.15 poly_gap 0.22 vdd 0.3 vdd_gap 0.19 head 0.3 capm_via 0.3 capm_far 1.34
        tab 0.63 tab_via 0.5 column 0.29 column_gap 0.155 tap 0.5 tap_x 1.15 well 0.18 inverter 3.5
        compare 1.5 vdd_x 1.0 end 0.6 m2 0.28 m3 0.4 m4 0.4 ext 0.2 bar 0.32
        contact 0.17 pad 0.5 stack 0.28 landing 0.32 ring_gap 0.15
        join 0.4 landing_gap 0.6 across 0.6 inverter_pitch 3.0 stripe_end 0.44 lone 2.0 ra_gap 4.7
        strip 0.29 strip_end 0.3 pair_gap 0.45 res_gap 0.65 mim_gap 1.2 wire 0.17 line_gap 0.3
        gate_gap 1.35 load_gap 1.12 sense_gap 0.8 cap_gap 0.5 ring_space 0.3 vss_x 0.4 vcm_x 0.7 in_gap 0.6 crossing 0.3
    } {
        dict set rule chain_$name [um $value]
    }
}

# a pair device with its gate contacted at the top only, so that its source
# stripe can run down to the axis
proc layout::pair_transistor {cell model w l} {
    variable cells
    variable far
    load $cell
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 poverlap 0 doverlap 1 \
        diffcov 100 polycov 100 viasrc 100 viadrn 100 viagate 100 min_allc 0 min_effl 0.26]]
    snap internal
    select top cell
    set bbox [select bbox]
    select clear
    set diffusion [measure ndiff,ndc,nfet,nfetlvt -$far -$far $far $far]
    set contacts [measure ndc -$far -$far $far $far]
    set poly_contact [measure pc -$far -$far $far $far]
    set pad [measure m1 -$far [expr {([lindex $contacts 3] + [lindex $poly_contact 1]) / 2}] $far $far]
    set cut [um [dict get $sky130::ruleset contact_size]]
    dict set cells $cell [dict create bbox $bbox \
        source [expr {[lindex $contacts 0] + $cut / 2}] drain [expr {[lindex $contacts 2] - $cut / 2}] \
        bottom [lindex $diffusion 1] top [lindex $diffusion 3] pad $pad]
}

# a kit resistor without a guard ring, whose heads carry less capacitance
proc layout::bare_resistor {cell model w l} {
    variable cells
    variable far
    load $cell
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list \
        w $w l $l m 1 nx 1 guard 0]]
    snap internal
    select top cell
    set bbox [select bbox]
    select clear
    lassign [measure xpc -$far -$far $far $far] x1 y1 x2 y2
    set metal m1,mcon
    dict set cells $cell [dict create bbox $bbox \
        top [measure $metal $x1 1 $x2 $y2] \
        bottom [measure $metal $x1 $y1 $x2 -1]]
}

proc layout::r {name} {
    variable rule
    return [dict get $rule chain_$name]
}

# a stored box of a cell placed upright at x, y in the signal half
proc layout::upright {cell key x y} {
    variable cells
    lassign [dict get $cells $cell $key] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# a shape and its mirror image about the axis
proc layout::twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc layout::twin_via1 {x y} {
    set half [expr {[r bar] / 2}]
    set via [expr {[dict get $layout::rule via1] / 2}]
    twin m1 [expr {$x - $via}] [expr {$y - $half}] [expr {$x + $via}] [expr {$y + $half}]
    square via1 $x $y [dict get $layout::rule via1]
    square via1 $x [expr {-$y}] [dict get $layout::rule via1]
}

proc layout::twin_stack {x y size from to} {
    set half [expr {$size / 2}]
    foreach v [list $y [expr {-$y}]] {
        vias [list [expr {$x - $half}] [expr {$v - $half}] [expr {$x + $half}] [expr {$v + $half}]] $from $to
    }
}

proc layout::wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2}]
    twin $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc layout::pad_fill {x y1 y2 {sign 0}} {
    set area [expr {0.085 / pow([cif scale out], 2)}]
    set half [expr {int(ceil($area / ($y2 - $y1) / 2))}]
    set half [expr {max($half, [um 0.185])}]
    if {$sign == 0} {
        twin m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    } else {
        side $sign m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

# a shape in one half, given as if in the signal half
proc layout::side {sign layer x1 y1 x2 y2} {
    if {$sign > 0} {
        rect $layer $x1 $y1 $x2 $y2
    } else {
        rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
    }
}

proc layout::side_via1 {sign x y} {
    set half [expr {[r bar] / 2}]
    set via [dict get $layout::rule via1]
    side $sign m1 [expr {$x - $via / 2}] [expr {$y - $half}] [expr {$x + $via / 2}] [expr {$y + $half}]
    square via1 $x [expr {$sign * $y}] $via
}

# a supply tap in the well of a pfet, its source bridged to it
proc layout::tap {sign x y_p p y_vdd} {
    set tap [expr {$x - [r tap_x]}]
    set half [expr {[r tap] / 2}]
    set c [expr {[r contact] / 2}]
    foreach layer {nsd li m1} {
        side $sign $layer [expr {$tap - $half}] [expr {$y_p - $half}] [expr {$tap + $half}] [expr {$y_p + $half}]
    }
    foreach layer {nsc mcon} {
        side $sign $layer [expr {$tap - $c}] [expr {$y_p - $c}] [expr {$tap + $c}] [expr {$y_p + $c}]
    }
    side $sign nwell [expr {$tap - $half - [r well]}] [expr {$y_p + [dict get $p yb]}] $x [expr {$y_p + [dict get $p yt]}]
    set source [expr {$x + [lindex [dict get $p stripes] 0]}]
    set via1 [dict get $layout::rule via1]
    side $sign m1 $tap [expr {$y_p - [r bar] / 2}] [expr {$source + $via1 / 2 - 6}] [expr {$y_p + [r bar] / 2}]
    if {$y_vdd ne ""} {
        side $sign m1 [expr {$tap - $half}] $y_p [expr {$tap + $half}] $y_vdd
    }
}

proc layout::load_tap {x y_p p y_vdd} {
    tap 1 $x $y_p $p $y_vdd
    tap -1 $x $y_p $p $y_vdd
}

# an inverter in one half, its nfet by the axis; returns its gate via, the
# height of its gate and drain vias, its drain via and its nfet's source
proc layout::inverter {prefix sign x n_cell p_cell y_n y_p y_vdd} {
    variable cells
    variable rule
    set n [dict get $cells $n_cell]
    set p [dict get $cells $p_cell]
    set orientation [expr {$sign > 0 ? "0" : "v"}]
    put ${prefix}N $n_cell $x [expr {$sign * $y_n}] $orientation
    put ${prefix}P $p_cell $x [expr {$sign * $y_p}] $orientation
    set via1 [dict get $rule via1]
    pad_fill [expr {$x + ([dict get $n pad_xl] + [dict get $n pad_xr]) / 2}] [expr {$y_n + [dict get $n bottom_lo]}] \
        [expr {$y_n + [dict get $n bottom_hi]}] $sign
    pad_fill [expr {$x + ([dict get $p pad_xl] + [dict get $p pad_xr]) / 2}] [expr {$y_p + [dict get $p top_lo]}] \
        [expr {$y_p + [dict get $p top_hi]}] $sign
    set pad_left [expr {min([dict get $n pad_xl], [dict get $p pad_xl])}]
    set pad_right [expr {max([dict get $n pad_xr], [dict get $p pad_xr])}]
    side $sign m1 [expr {$x + $pad_left}] [expr {$y_n + [dict get $n top_lo]}] [expr {$x + $pad_right}] \
        [expr {$y_p + [dict get $p bottom_hi]}]
    set y_gate [expr {($y_n + [dict get $n top_hi] + $y_p + [dict get $p bottom_lo]) / 2}]
    side $sign m1 [expr {$x - [r tab]}] [expr {$y_gate - [r bar] / 2}] [expr {$x + $pad_right}] [expr {$y_gate + [r bar] / 2}]
    set gate_via [expr {$x - [r tab_via]}]
    side_via1 $sign $gate_via $y_gate
    set column [expr {$x + $pad_right + [r column_gap]}]
    side $sign m1 $column $y_n [expr {$column + [r column]}] $y_p
    foreach data [list $n $p] y [list $y_n $y_p] {
        set stripe [expr {$x + [lindex [dict get $data stripes] 1]}]
        side $sign m1 [expr {$stripe - $via1 / 2}] [expr {$y - [r bar] / 2}] [expr {$column + [r column]}] [expr {$y + [r bar] / 2}]
    }
    set drain_via [expr {$column + [r column] / 2}]
    side_via1 $sign $drain_via $y_gate
    tap $sign $x $y_p $p $y_vdd
    return [list $gate_via $y_gate $drain_via [expr {$x + [lindex [dict get $n stripes] 0]}]]
}

# an nfet's source on ground, down a metal3 column to the bottom edge
proc layout::ground {x y sign y_top} {
    variable rule
    side_via1 $sign $x $y
    set half [expr {[r stack] / 2 + [r ext]}]
    side $sign m2 [expr {$x - [r m2] / 2}] [expr {$y - $half}] [expr {$x + [r m2] / 2}] [expr {$y + $half}]
    square via2 $x [expr {$sign * $y}] [dict get $rule via2]
    rect m3 [expr {$x - [r m3] / 2}] [expr {-$y_top}] [expr {$x + [r m3] / 2}] [expr {$sign * $y + [r m3] / 2}]
}

proc layout::cap_box {cell} {
    variable far
    load $cell
    snap internal
    return [measure mimcap,mimcc -$far -$far $far $far]
}

proc layout::chain {cell stages front compare load coupling first_inverter second_inverter third_inverter trim average} {
    variable cells
    variable rule
    chain_setup
    set input [dict get $front input]
    set sense [dict get $front sense]
    set capm [dict create]
    foreach name [concat [list $input $coupling] [lmap stage $stages {dict get $stage cc}]] {
        if {$name ne "" && ![dict exists $capm $name]} {dict set capm $name [cap_box $name]}
    }
    load $cell
    snap internal
    set via1 [dict get $rule via1]
    set via2 [dict get $rule via2]
    set m2 [r m2]
    set m3 [r m3]
    set ext [r ext]
    set grown [expr {[r landing] / 2 + [dict get $rule surround]}]

    # heights of the comparison and the first inverter
    set compare_cell [dict get $cells $compare]
    set low [expr {-[dict get $compare_cell yb]}]
    set n_top [dict get $compare_cell yt]
    set high [dict get $compare_cell top_hi]
    set p_low 0
    set p_top 0
    set p_bottom 0
    foreach name [list $load [dict get $first_inverter p]] {
        set p [dict get $cells $name]
        set p_low [expr {max($p_low, -[dict get $p yb])}]
        set p_bottom [expr {min($p_bottom, [dict get $p bottom_lo])}]
        set p_top [expr {max($p_top, [dict get $p top_hi])}]
    }
    set y_n [expr {$low + [r axis]}]
    set y_p [expr {$y_n + $n_top + [r poly_gap] + $p_low}]

    # the first inverter's nfet stands under its pfet, clear of the trim resistor's ring on the axis
    set n1 [dict get $cells [dict get $first_inverter n]]
    set p1 [dict get $cells [dict get $first_inverter p]]
    lassign [dict get $cells $trim bbox] _ _ trim_half
    set y_p [expr {max($y_p, [r axis] + 2 * $trim_half + [r ring_space] - [dict get $n1 yb] + [dict get $n1 yt] \
        + [r poly_gap] - [dict get $p1 yb])}]
    set y_gate [expr {($y_n + $high + $y_p + $p_bottom) / 2}]
    set y_vdd [expr {$y_p + $p_top + [r vdd_gap] + [r vdd] / 2}]

    # heights of the stages, each part standing on the axis gap; the supply
    # line clears the loads and the MIMs, and the VCM line the gate resistors
    set y_vcm 0
    set levels {}
    foreach stage $stages {
        set n [dict get $cells [dict get $stage n]]
        set y_pair [expr {[r pair_gap] - [dict get $n bottom]}]
        set level [dict create pair $y_pair]
        foreach key {rl rg} {
            lassign [dict get $cells [dict get $stage $key] bbox] _ y1 _ y2
            dict set level $key [expr {[r res_gap] - $y1}]
        }
        lassign [dict get $cells [dict get $stage rl] bbox] _ y1 _ y2
        set y_vdd [expr {max($y_vdd, [dict get $level rl] + $y2 + [r vdd] / 2)}]
        lassign [dict get $cells [dict get $stage rg] bbox] _ y1 _ y2
        set y_vcm [expr {max($y_vcm, [dict get $level rg] + $y2 + [r vdd] / 2)}]
        if {[dict get $stage cc] ne ""} {
            lassign [dict get $cells [dict get $stage cc] bbox] _ y1 _ y2
            dict set level cc [expr {[r mim_gap] - $y1}]
            set y_vdd [expr {max($y_vdd, [r mim_gap] + $y2 - $y1 + [r line_gap] + [r vdd] / 2)}]
        }
        lappend levels $level
    }
    lassign [dict get $cells $sense bbox] _ y1 _ y2
    set y_sense [expr {[r res_gap] - $y1}]
    set y_vcm [expr {max($y_vcm, $y_sense + $y2 + [r vdd] / 2, $y_vdd + [r vdd] + [r line_gap])}]

    # heights of the resistors and the MIM after the comparison
    set res_half 0
    set ring_half 0
    foreach name [list [dict get $first_inverter rf] $average] {
        if {$name eq ""} continue
        set resistor [dict get $cells $name]
        lassign [dict get $resistor bbox] x1
        set res_half [expr {max($res_half, -$x1)}]
        lassign [lindex [dict get $resistor sides] 0] x1
        set ring_half [expr {max($ring_half, -$x1)}]
    }
    set y_res [expr {$y_vdd + [r vdd] / 2 + [r ring_gap] + $ring_half}]
    set y_top [expr {max($y_res + $res_half, $y_res + [lindex [dict get $cells $coupling bbox] 3])}]
    set y_line [expr {$y_top + [r end] - [r vdd]}]
    set y_top [expr {max($y_top, $y_vcm + [r vdd] / 2) + [r end]}]

    # the left edge: the tap strip's ground, the VCM riser and the input MIMs,
    # whose bottom plates leave on mirrored metal3 leads for IN and REF
    set left 0
    set x_vss [expr {$left + [r vss_x]}]
    set x_vcm [expr {$x_vss + [r vcm_x]}]
    lassign [dict get $cells $input bbox] bx1 by1 bx2 by2
    lassign [dict get $capm $input] cx1
    set x_in [expr {$x_vcm + $m2 / 2 + [r in_gap] + $bx2}]
    set y_input [expr {[r mim_gap] - $by1}]
    put XCIS $input $x_in $y_input h
    put XCIR $input $x_in [expr {-$y_input}] h
    twin m3 $left [expr {$y_input - $m3 / 2}] [expr {$x_in - $bx2 + $ext}] [expr {$y_input + $m3 / 2}]
    set exits {}

    # stages
    set plate [list $x_in $y_input $input]
    set cap_right [expr {$x_in - $cx1}]
    set vdd_left ""
    set k 0
    foreach stage $stages level $levels {
        incr k
        set n [dict get $cells [dict get $stage n]]
        set y_pair [dict get $level pair]
        set y_load [dict get $level rl]
        set y_bias [dict get $level rg]
        set x_g [expr {$cap_right + [r capm_far] + $grown}]
        set x_n [expr {$x_g + [r gate_gap]}]
        set x_source [expr {$x_n + [dict get $n source]}]
        set x_drain [expr {$x_n + [dict get $n drain]}]
        set x_l [expr {$x_drain + [r load_gap]}]
        set resistors [list [list XRL $x_l $y_load [dict get $stage rl]] [list XRG $x_g $y_bias [dict get $stage rg]]]
        if {$k == 1} {
            lappend resistors [list XRM [expr {$x_l + [r sense_gap]}] $y_sense $sense]
        }
        foreach side {S R} sign {1 -1} orientation {0 v} {
            put XN$k$side [dict get $stage n] $x_n [expr {$sign * $y_pair}] $orientation
            foreach entry $resistors {
                lassign $entry prefix x y resistor
                set name [expr {$prefix eq "XRM" ? "$prefix$side" : "$prefix$k$side"}]
                put $name $resistor $x [expr {$sign * $y}] $orientation
            }
        }
        set last [lindex [lsort -integer -index 1 $resistors] end]
        lassign [dict get $cells [lindex $last 3] bbox] _ _ last_x2
        set last_edge [expr {[lindex $last 1] + $last_x2}]

        # the previous top plate across to the gate head on metal4, down a stack to the head and the gate pad
        lassign $plate plate_x plate_y plate_cell
        lassign [dict get $cells $plate_cell top] tx1 ty1
        lassign [upright [dict get $stage rg] bottom $x_g $y_bias] hx1 hy1 hx2 hy2
        set y_stack [expr {max(($hy1 + $hy2) / 2, $plate_y + $ty1 + [r m4] / 2)}]
        twin m4 [expr {$plate_x - $tx1 - [r m4]}] [expr {$y_stack - [r m4] / 2}] $x_g [expr {$y_stack + [r m4] / 2}]
        twin_stack $x_g $y_stack [r landing] 1 4
        lassign [dict get $n pad] px1 py1 px2 py2
        set pad_lo [expr {$y_pair + $py1}]
        set pad_hi [expr {$y_pair + $py2}]
        twin m1 $hx1 [expr {min($y_stack, $pad_lo, $hy2 - [r wire])}] $hx2 [expr {max($y_stack, $pad_hi)}]
        twin m1 $hx1 $pad_lo [expr {$x_n + $px2}] $pad_hi

        # sources across the axis, and the tail node down to the bottom edge
        # The tail's metal2 rises as far past the signal half's gate wire as
        # it falls past the replica's, so that both gates see one crossing.
        twin m1 [expr {$x_source - $via1 / 2}] 0 [expr {$x_source + $via1 / 2}] $y_pair
        square via1 $x_source 0 $via1
        rect m2 [expr {$x_source - $m2 / 2}] [expr {-$y_top}] [expr {$x_source + $m2 / 2}] [expr {$pad_hi + [r crossing]}]
        lappend exits [list T$k $x_source 0]

        # the load and gate resistors' far heads up to their lines
        foreach entry $resistors {
            lassign $entry prefix x y resistor
            lassign [upright $resistor top $x $y] x1 _ x2 y2
            twin m1 $x1 $y2 $x2 [expr {$prefix eq "XRL" ? $y_vdd : $y_vcm}]
        }
        if {$vdd_left eq ""} {
            lassign [upright [dict get $stage rl] top $x_l $y_load] vdd_left
        }

        # drain bar through the load's head to the next MIM's bottom plate, or to the comparison
        set half [expr {[r wire] / 2}]
        lassign [upright [dict get $stage rl] bottom $x_l $y_load] _ head_lo _ head_hi
        set lo [expr {max($y_pair + [dict get $n bottom], $head_lo) + $half}]
        set hi [expr {min($y_pair + [dict get $n top], $head_hi) - $half}]
        if {$lo > $hi} {
            error "the drain of stage $k misses the head of its load"
        }
        set y_drain [expr {($lo + $hi) / 2}]
        if {[dict get $stage cc] ne ""} {
            set cc [dict get $stage cc]
            lassign [dict get $cells $cc bbox] _ _ cbx2
            lassign [dict get $capm $cc] ccx1 _ ccx2
            lassign [dict get $cells $cc pad] padx1
            set x_cap [expr {$last_edge + [r cap_gap] + $cbx2}]
            set y_cap [dict get $level cc]
            put XCC${k}S $cc $x_cap $y_cap h
            put XCC${k}R $cc $x_cap [expr {-$y_cap}] h
            set site [expr {$x_cap - ($ccx2 + $padx1) / 2}]
            lassign [dict get $cells $cc bbox] _ cby1
            set y_site [expr {max($y_drain, $y_cap + $cby1 + [r stack] / 2 + [dict get $rule surround])}]
            twin m1 [expr {$x_drain - $via1 / 2}] [expr {$y_drain - $half}] $site [expr {$y_drain + $half}]
            set pad [expr {[r stack] / 2 + [dict get $rule surround]}]
            twin m1 [expr {$site - $pad}] $y_drain [expr {$site + $pad}] $y_site
            twin_stack $site $y_site [r stack] 1 3
            set plate [list $x_cap $y_cap $cc]
            set cap_right [expr {$x_cap - $ccx1}]
        } else {
            set last_head [expr {$last_edge + [r across]}]
            twin m1 [expr {$x_drain - $via1 / 2}] [expr {$y_drain - $half}] $last_head [expr {$y_drain + $half}]
            twin_via1 $last_head $y_drain
            wire m2 $last_head [expr {$y_drain - $ext / 2}] $last_head $y_gate $m2
            set strip_right [expr {$x_drain + [r strip_end]}]
        }
    }

    # substrate tap along the axis, on ground through the column at the left edge
    set strip_half [expr {[r strip] / 2}]
    set cut_half [expr {[r contact] / 2}]
    foreach layer {psd li} {
        rect $layer [expr {$x_vss - $strip_half}] -$strip_half $strip_right $strip_half
    }
    rect psc [expr {$x_vss + [r strip_end]}] -$cut_half [expr {$strip_right - [r strip_end]}] $cut_half
    rect mcon [expr {$x_vss - $cut_half}] -$cut_half [expr {$x_vss + $cut_half}] $cut_half
    # The column runs on above the axis as far as below it, so that IN's lead
    # crosses ground metal1 as REF's does.
    rect m1 [expr {$x_vss - $strip_half}] [expr {-$y_top}] [expr {$x_vss + $strip_half}] [expr {$y_top - [r end]}]
    lappend exits [list VSS $x_vss 1]

    # VCM lines over the gate resistors, joined by the riser at the left edge
    set vcm_right [expr {$x_g + $via1 / 2}]
    twin m1 [expr {$x_vcm - $via1 / 2}] [expr {$y_vcm - [r vdd] / 2}] $vcm_right [expr {$y_vcm + [r vdd] / 2}]
    twin_via1 $x_vcm $y_vcm
    rect m2 [expr {$x_vcm - $m2 / 2}] [expr {-$y_top}] [expr {$x_vcm + $m2 / 2}] [expr {$y_vcm + [r bar] / 2}]
    lappend exits [list VCM $x_vcm 0]

    # comparison pair with its loads above and below, and its tail node down to the rows below
    # The trim resistor under the comparison's MIM reaches back past the pair,
    # so the pair moves right as far as its ring must clear the last stage.
    set right_pad [expr {max([dict get $cells $compare pad_xr], [dict get $cells $load pad_xr])}]
    lassign [dict get $capm $coupling] cx1 _ cx2
    lassign [dict get $cells $trim top] _ trim_high
    lassign [dict get $cells $trim bbox] _ trim_low
    set reach [expr {$right_pad + [r column_gap] + [r column] + [r join] + $m2 + [r landing_gap] + [r stack] / 2 \
        + [r capm_via] + $cx2 - $cx1 + [r capm_far] + [r landing] - $trim_high - [r head] + $trim_low}]
    set x [expr {max($last_head + [r compare] + [r tab_via], $last_head + [r ring_space] - $reach)}]
    put XCS $compare $x $y_n 0
    put XCR $compare $x [expr {-$y_n}] v
    put XPC $load $x $y_p 0
    put XPD $load $x [expr {-$y_p}] v
    set cmp [dict get $cells $compare]
    set pc [dict get $cells $load]
    pad_fill [expr {$x + ([dict get $cmp pad_xl] + [dict get $cmp pad_xr]) / 2}] [expr {$y_n + [dict get $cmp bottom_lo]}] \
        [expr {$y_n + [dict get $cmp bottom_hi]}]
    pad_fill [expr {$x + ([dict get $pc pad_xl] + [dict get $pc pad_xr]) / 2}] [expr {$y_p + [dict get $pc top_lo]}] \
        [expr {$y_p + [dict get $pc top_hi]}]
    set y_tab [expr {$y_n + [dict get $cmp top_lo] + [r bar] / 2}]
    if {$y_tab + [r bar] / 2 + [dict get $rule m2_space] > $y_p + [dict get $pc bottom_lo]} {
        error "the comparison's gate tab meets its load's gate"
    }
    twin m1 [expr {$x - [r tab]}] [expr {$y_n + [dict get $cmp top_lo]}] [expr {$x + [dict get $cmp pad_xr]}] \
        [expr {$y_tab + [r bar] / 2}]
    set gate_via [expr {$x - [r tab_via]}]
    twin_via1 $gate_via $y_tab
    set turn [expr {$x - [r tap_x] + [r tap] / 2}]
    wire m2 $last_head $y_gate $turn $y_gate $m2
    wire m2 $turn $y_gate $turn $y_tab $m2
    wire m2 $turn $y_tab [expr {$gate_via + $via1 / 2 + 6}] $y_tab $m2
    set source [expr {$x + [lindex [dict get $cmp stripes] 0]}]
    twin_via1 $source $y_n
    rect m2 [expr {$source - $m2 / 2}] [expr {-$y_n - $ext}] [expr {$source + $m2 / 2}] [expr {$y_n + $ext}]
    square via2 $source 0 $via2
    rect m3 [expr {$source - $m3 / 2}] [expr {-$y_top}] [expr {$source + $m3 / 2}] [expr {$m3 / 2}]
    lappend exits [list TC $source 2]
    set right_pad [expr {max([dict get $cmp pad_xr], [dict get $pc pad_xr])}]
    set column [expr {$x + $right_pad + [r column_gap]}]
    twin m1 $column $y_n [expr {$column + [r column]}] [expr {$y_p + $ext}]
    foreach data [list $cmp $pc] y [list $y_n $y_p] reach [list [dict get $cmp yt] [expr {-[dict get $pc bottom_hi]}]] {
        set stripe [expr {$x + [lindex [dict get $data stripes] 1]}]
        set reach [expr {$reach - [r stripe_end]}]
        twin m1 [expr {$stripe - $via1 / 2}] [expr {$y - $reach}] [expr {$column + [r column]}] [expr {$y + $reach}]
    }
    load_tap $x $y_p $pc $y_vdd

    # each load's gate on D: a bar from either gate pad, joined right of the drains
    set pad_y [expr {$y_p + ([dict get $pc bottom_lo] + [dict get $pc bottom_hi]) / 2}]
    set half_bar [expr {[r bar] / 2}]
    twin m1 [expr {$x - $half_bar}] [expr {$pad_y - $via1 / 2}] [expr {$x + $half_bar}] [expr {$pad_y + $via1 / 2}]
    square via1 $x $pad_y $via1
    square via1 $x [expr {-$pad_y}] $via1
    set join [expr {$column + [r column] + [r join]}]
    wire m2 [expr {$x - $half_bar}] $pad_y $join $pad_y $m2
    rect m2 [expr {$join - $m2 / 2}] [expr {-$pad_y}] [expr {$join + $m2 / 2}] $pad_y
    square via1 [expr {$column + [r column] / 2}] [expr {-$pad_y}] $via1

    # C from the signal half's drains to the bottom plate of its MIM
    set c_via [expr {$column + [r column] / 2}]
    square via1 $c_via $y_p $via1
    lassign [dict get $capm $coupling] cx1 cy1 cx2
    set landing [expr {$join + [r m2] + [r landing_gap]}]
    set x_ct [expr {$landing + [r stack] / 2 + [r capm_via] + $cx2}]
    put XCT $coupling $x_ct $y_res h
    rect m2 [expr {$c_via - $via1 / 2 - 6}] [expr {$y_p - $m2 / 2}] [expr {$landing + $m2 / 2}] [expr {$y_p + $m2 / 2}]
    rect m2 [expr {$landing - $m2 / 2}] [expr {$y_p - $m2 / 2}] [expr {$landing + $m2 / 2}] $y_res
    vias [list [expr {$landing - [r stack] / 2}] [expr {$y_res - [r stack] / 2}] [expr {$landing + [r stack] / 2}] \
        [expr {$y_res + [r stack] / 2}]] 2 3
    set ct_right [expr {$x_ct - $cx1}]

    # the first inverter with its self-bias resistor, E0 on the MIM's top plate
    set gate_head [expr {$ct_right + [r capm_far] + [r landing]}]
    set self_bias [dict get $first_inverter rf]
    if {$self_bias ne ""} {
        set rs [dict get $cells $self_bias]
        lassign [dict get $rs bbox] _ _ _ half_length
        lassign [dict get $rs bottom] _ _ _ head_low
        lassign [dict get $rs top] _ head_high
        set x_rs [expr {$gate_head + [r head] - $head_low}]
        put XRS $self_bias $x_rs $y_res 90
        set out_head [expr {$x_rs + $head_high + [r head]}]
        set x1 [expr {$x_rs + [r inverter]}]
        set chain_end [expr {$x_rs + $half_length}]
    } else {
        set x1 [expr {$gate_head + [r lone]}]
        set chain_end $x1
    }
    lassign [dict get $cells $coupling top] tx1
    rect m4 [expr {$x_ct - $tx1 - [r m4]}] [expr {$y_res - [r m4] / 2}] $gate_head [expr {$y_res + [r m4] / 2}]
    vias [list [expr {$gate_head - [r landing] / 2}] [expr {$y_res - [r landing] / 2}] \
        [expr {$gate_head + [r landing] / 2}] [expr {$y_res + [r landing] / 2}]] 1 4
    # the trim resistor under the MIM, its E0 head below the gate head
    set rb [dict get $cells $trim]
    lassign [dict get $rb bbox] _ _ trim_half
    lassign [dict get $rb bottom] _ _ _ trim_low
    lassign [dict get $rb top] _ trim_high
    set x_rb [expr {$gate_head - $trim_high - [r head]}]
    set y_rb [expr {[r axis] + $trim_half}]
    put XRB $trim $x_rb $y_rb 90
    set vctl [expr {$x_rb + $trim_low - [r head]}]
    foreach head [list $gate_head $vctl] level [list 2 3] {
        vias [list [expr {$head - [r stack] / 2}] [expr {$y_rb - [r stack] / 2}] [expr {$head + [r stack] / 2}] \
            [expr {$y_rb + [r stack] / 2}]] 1 $level
    }
    rect m3 [expr {$vctl - $m3 / 2}] [expr {-$y_top}] [expr {$vctl + $m3 / 2}] $y_rb
    lappend exits [list VCTL $vctl 2]
    set n1 [dict get $cells [dict get $first_inverter n]]
    set p1 [dict get $cells [dict get $first_inverter p]]
    set y_n1 [expr {$y_p + [dict get $p1 yb] - [r poly_gap] - [dict get $n1 yt]}]
    lassign [inverter XI1 1 $x1 [dict get $first_inverter n] [dict get $first_inverter p] $y_n1 $y_p $y_vdd] \
        in_via y_in out_via source
    side 1 m2 [expr {$gate_head - $m2 / 2}] $y_rb [expr {$gate_head + $m2 / 2}] $y_res
    side 1 m2 [expr {$gate_head - $m2 / 2}] [expr {$y_in - $m2 / 2}] [expr {$in_via + $via1 / 2 + 6}] [expr {$y_in + $m2 / 2}]
    if {$self_bias ne ""} {
        side 1 m2 [expr {$out_via - $via1 / 2 - 6}] [expr {$y_in - $m2 / 2}] [expr {$out_head + $m2 / 2}] \
            [expr {$y_in + $m2 / 2}]
        side 1 m2 [expr {$out_head - $m2 / 2}] $y_in [expr {$out_head + $m2 / 2}] $y_res
        vias [list [expr {$out_head - [r stack] / 2}] [expr {$y_res - [r stack] / 2}] [expr {$out_head + [r stack] / 2}] \
            [expr {$y_res + [r stack] / 2}]] 1 2
    } else {
        set out_head [expr {$out_via + [r across]}]
    }
    ground $source $y_n1 1 $y_top
    lappend exits [list VSS $source 2]

    # the second and third inverters in the replica half, with their own supply line at the bottom edge
    set previous_via $out_via
    set previous_y $y_in
    set previous_sign 1
    set ra [dict get $cells $average]
    lassign [dict get $ra bbox] _ _ _ average_half
    lassign [dict get $ra bottom] _ _ _ average_low
    lassign [dict get $ra top] _ average_high
    set x_join [expr {$join + [r m2] + [r landing_gap]}]
    set ra_left [expr {$x_join + [r vdd] + [r landing_gap]}]
    set x_next [expr {max($out_head + [r compare] + [r tab_via], \
        $ra_left + 2 * $average_half + [r ra_gap] - [r inverter_pitch])}]
    set x_ra [expr {$x_next + [r inverter_pitch] - [r ra_gap] - $average_half}]
    set taps {}
    foreach name {XI2 XI3} buffer [list $second_inverter $third_inverter] {
        set n [dict get $cells [dict get $buffer n]]
        set p [dict get $cells [dict get $buffer p]]
        set y_pi [expr {$y_n + [dict get $n yt] + [r poly_gap] - [dict get $p yb]}]
        if {$y_pi + [dict get $p yt] + [r vdd] > $y_line} {
            error "the inverter $name does not fit in the chain's height"
        }
        lassign [inverter $name -1 $x_next [dict get $buffer n] [dict get $buffer p] $y_n $y_pi ""] \
            in_via y_in out_via source
        set across [expr {$previous_via + [r across]}]
        if {$previous_sign > 0} {
            side 1 m2 [expr {$previous_via - $via1 / 2 - 6}] [expr {$previous_y - $m2 / 2}] [expr {$across + $m2 / 2}] \
                [expr {$previous_y + $m2 / 2}]
            rect m2 [expr {$across - $m2 / 2}] [expr {-$y_in}] [expr {$across + $m2 / 2}] $previous_y
            side -1 m2 [expr {$across - $m2 / 2}] [expr {$y_in - $m2 / 2}] [expr {$in_via + $via1 / 2 + 6}] \
                [expr {$y_in + $m2 / 2}]
        } else {
            side -1 m2 [expr {$previous_via - $via1 / 2 - 6}] [expr {$previous_y - $m2 / 2}] [expr {$across + $m2 / 2}] \
                [expr {$previous_y + $m2 / 2}]
            side -1 m2 [expr {$across - $m2 / 2}] [expr {min($y_in, $previous_y)}] [expr {$across + $m2 / 2}] \
                [expr {max($y_in, $previous_y)}]
            side -1 m2 [expr {$across - $m2 / 2}] [expr {$y_in - $m2 / 2}] [expr {$in_via + $via1 / 2 + 6}] \
                [expr {$y_in + $m2 / 2}]
        }
        ground $source $y_n -1 $y_top
        lappend exits [list VSS $source 2]
        lappend taps [list [expr {$x_next - [r tap_x]}] $y_pi]
        set well [list [expr {$y_pi + [dict get $p yb]}] [expr {$y_pi + [dict get $p yt]}]]
        if {[info exists previous_well]} {
            lassign $previous_well px lo hi
            side -1 nwell $px [expr {max($lo, [lindex $well 0])}] $x_next [expr {min($hi, [lindex $well 1])}]
        }
        set previous_well [list $x_next {*}$well]
        set previous_via $out_via
        set previous_y $y_in
        set previous_sign -1
        set x_next [expr {$x_next + [r inverter_pitch]}]
    }
    # the averaging resistor under the second inverter, its output head by the third, and the output to the right edge
    put XRA $average $x_ra [expr {-$y_res}] 90
    set out_head [expr {$x_ra + $average_high + [r head]}]
    set vavg [expr {$x_ra + $average_low - [r head]}]
    set x_out [expr {$previous_via + [r across]}]
    set y_out [expr {-$previous_y}]
    side -1 m2 [expr {$previous_via - $via1 / 2 - 6}] [expr {$previous_y - $m2 / 2}] [expr {$x_out + $m2 / 2}] \
        [expr {$previous_y + $m2 / 2}]
    side -1 m2 [expr {$x_out - $m2 / 2}] $previous_y [expr {$x_out + $m2 / 2}] $y_res
    side -1 m2 [expr {$out_head - $m2 / 2}] [expr {$y_res - $m2 / 2}] [expr {$x_out + $m2 / 2}] [expr {$y_res + $m2 / 2}]
    vias [list [expr {$out_head - [r stack] / 2}] [expr {-$y_res - [r stack] / 2}] [expr {$out_head + [r stack] / 2}] \
        [expr {-$y_res + [r stack] / 2}]] 1 2
    vias [list [expr {$vavg - [r stack] / 2}] [expr {-$y_res - [r stack] / 2}] [expr {$vavg + [r stack] / 2}] \
        [expr {-$y_res + [r stack] / 2}]] 1 3
    rect m3 [expr {$vavg - $m3 / 2}] [expr {-$y_top}] [expr {$vavg + $m3 / 2}] [expr {-$y_res}]
    lappend exits [list VAVG $vavg 2]
    vias [list [expr {$x_out - [r stack] / 2}] [expr {$y_out - [r stack] / 2}] [expr {$x_out + [r stack] / 2}] \
        [expr {$y_out + [r stack] / 2}]] 2 3

    # supply lines, joined at the end and carried to both edges
    set x_vdd [expr {max($x_out, $chain_end) + [r vdd_x]}]
    set half [expr {[r vdd] / 2}]
    rect m1 $vdd_left [expr {$y_vdd - $half}] [expr {$x_vdd + $half}] [expr {$y_vdd + $half}]
    set r_end [expr {$x - [r tap_x] + [r tap] / 2}]
    rect m1 $vdd_left [expr {-$y_vdd - $half}] $r_end [expr {-$y_vdd + $half}]
    rect m1 [expr {$r_end - $half}] [expr {-$y_vdd - $half}] [expr {$x_join + $half}] [expr {-$y_vdd + $half}]
    rect m1 [expr {$x_join - $half}] [expr {-$y_line - $half}] [expr {$x_join + $half}] [expr {-$y_vdd + $half}]
    rect m1 [expr {$x_join - $half}] [expr {-$y_line - $half}] [expr {$x_vdd + $half}] [expr {-$y_line + $half}]
    foreach tap $taps {
        lassign $tap tx ty
        rect m1 [expr {$tx - [r tap] / 2}] [expr {-$y_line}] [expr {$tx + [r tap] / 2}] [expr {-$ty}]
    }
    rect m1 [expr {$x_vdd - $half}] [expr {-$y_top}] [expr {$x_vdd + $half}] $y_top
    lappend exits [list VDD $x_vdd 1]
    set right [expr {$x_vdd + $half + [r end]}]
    rect m3 [expr {$x_out - $m3 / 2}] [expr {$y_out - $m3 / 2}] $right [expr {$y_out + $m3 / 2}]

    # exits on metal2 at the bottom edge
    set result {}
    foreach exit $exits {
        lassign $exit net ex level
        set y [expr {-$y_top + [r pad] / 2 + $ext / 2}]
        rect m2 [expr {$ex - $m2 / 2}] [expr {-$y_top}] [expr {$ex + $m2 / 2}] [expr {-$y_top + [r pad] + $ext}]
        if {$level == 2} {
            square via2 $ex $y $via2
        } elseif {$level == 1} {
            square via1 $ex $y $via1
        }
        lappend result [list $net $ex [expr {-$y_top}]]
    }
    dict set cells $cell [dict create bbox [list $left [expr {-$y_top}] $right $y_top] exits $result \
        in [list $left $y_input] ref [list $left [expr {-$y_input}]] out [list $right $y_out] vdd [list $x_vdd $y_top]]
}
"""


def _transistor_size(path, name, element):
    sizes = {}
    for key in ("w", "l"):
        sizes[key] = library.size(path, name, element, key)
    length_min = TRANSISTOR_LENGTH_MIN[element["model"]]
    if sizes["l"] < length_min or sizes["w"] < TRANSISTOR_WIDTH_MIN:
        raise AndrosError(f"{path}: element {name}: W = {sizes['w']} um and L = {sizes['l']} um must be at least "
                          f"{TRANSISTOR_WIDTH_MIN} and {length_min} um for {element['model']}")
    text = element["parameters"].get("m", "1")
    try:
        fingers = float(text)
    except ValueError:
        raise AndrosError(f"{path}: element {name}: m = {text!r} is not a number") from None
    if fingers != int(fingers) or fingers < 1:
        raise AndrosError(f"{path}: element {name}: m = {text} is not a whole number of fingers")
    fingers = int(fingers)
    if fingers > 1 and sizes["w"] < FINGERS_WIDTH_MIN:
        raise AndrosError(f"{path}: element {name}: W = {sizes['w']} um is below the {FINGERS_WIDTH_MIN} um that "
                          f"a device of several fingers needs")
    return sizes["w"], sizes["l"], fingers


def _resistor_length(path, name, element):
    library.single(path, name, element)
    if "w" in element["parameters"] and library.size(path, name, element, "w") != XHIGH_WIDTH:
        raise AndrosError(f"{path}: element {name}: W = {element['parameters']['w']} differs from the "
                          f"{XHIGH_WIDTH} um of {XHIGH}")
    length = library.size(path, name, element, "l")
    if length < passives.LENGTH_MIN:
        raise AndrosError(f"{path}: element {name}: L = {length} um is below the generator's {passives.LENGTH_MIN} um")
    return length


def stage_count(path, elements):
    """The number of stages in the netlist's chain, refused unless the drawing handles it."""
    count = 0
    while f"N{count + 1}S" in elements:
        count += 1
    if count not in STAGE_COUNTS:
        raise AndrosError(f"{path}: the chain has {count} stages, but the drawing handles "
                          f"{STAGE_COUNTS[0]} to {STAGE_COUNTS[-1]}")
    return count


def _check(path, ports, elements, expected):
    for name in elements:
        if name not in expected:
            raise AndrosError(f"{path}: element {name} is not part of the drawing")
    for name, (model, nodes) in expected.items():
        if name not in elements:
            raise AndrosError(f"{path}: element {name} is missing, and the drawing needs it")
        element = elements[name]
        models = model if isinstance(model, tuple) else (model,)
        if element["model"] not in models:
            raise AndrosError(f"{path}: element {name} is a {element['model']}, an unknown device here, where the "
                              f"drawing needs {' or '.join(models)}")
        if tuple(element["nodes"]) != nodes:
            raise AndrosError(f"{path}: element {name} has nodes {' '.join(element['nodes'])}, but the drawing "
                              f"needs {' '.join(nodes)}")
    if tuple(ports) != PORTS:
        raise AndrosError(f"{path}: the ports are {' '.join(ports)}, but the drawing needs {' '.join(PORTS)}")


def bare_names(count):
    """Chain elements drawn in cells of their own: pair devices with no bottom gate contact, and
    resistors with no guard ring, which keep the capacitance of the stages' nets low."""
    names = {"RMS", "RMR"}
    for stage in range(1, count + 1):
        names |= {f"{prefix}{stage}{side}" for prefix in ("N", "RL", "RG") for side in "SR"}
    return names


def squarer_tcl(spice_path, gds_path, top="squarer"):
    """Return a Magic Tcl script that draws the squarer and writes its GDS."""
    ports, elements = library.read_subcircuit(spice_path, top)
    count = stage_count(spice_path, elements)
    expected = elements_for(count, "RS" in elements)
    _check(spice_path, ports, elements, expected)

    drawn = set()
    body = ["layout::setup_squarer"]
    items = []
    cells = {}
    in_chain = set(chain_names(count)) & set(expected)
    bare = bare_names(count)
    for name, (_, nodes) in expected.items():
        element = elements[name]
        model = element["model"]
        kind = KINDS[model]
        if kind in ("n", "p"):
            width, length, fingers = _transistor_size(spice_path, name, element)
            if name in INVERTERS and length > INVERTER_LENGTH_MAX:
                raise AndrosError(f"{spice_path}: element {name}: L = {length} um is above the "
                                  f"{INVERTER_LENGTH_MAX} um that the inverters' drawing holds")
            short = model[len("sky130_fd_pr__"):]
            size = f"w{library.size_name(width)}_l{library.size_name(length)}"
            if name in bare:
                cell = f"{top}_{short}_{size}_pair"
                command = f"layout::pair_transistor {cell} {model} {width:.3f} {length:.3f}"
            else:
                cell = f"{top}_{short}_{size}_nf{fingers}"
                command = f"layout::transistor {cell} {model} {kind} {width:.3f} {length:.3f} {fingers}"
            nets = f"d {nodes[0]} g {nodes[1]} s {nodes[2]}"
        elif kind == "res":
            length = _resistor_length(spice_path, name, element)
            if name in bare:
                cell = f"{top}_res_l{library.size_name(length)}_bare"
                command = f"layout::bare_resistor {cell} {model} {XHIGH_WIDTH:.3f} {length:.3f}"
            else:
                cell = f"{top}_res_l{library.size_name(length)}"
                command = f"layout::resistor {cell} {model} {XHIGH_WIDTH:.3f} {length:.3f}"
            nets = f"a {nodes[0]} b {nodes[1]}"
        else:
            width, length = library.mim_size(spice_path, name, element)
            cell = f"{top}_mim_w{library.size_name(width)}_l{library.size_name(length)}"
            command = f"layout::capacitor {cell} {model} {width:.3f} {length:.3f}"
            nets = f"top {nodes[0]} bottom {nodes[1]}"
        if cell not in drawn:
            drawn.add(cell)
            body.append(command)
        cells[name] = cell
        if kind in ("n", "p") and name in in_chain and fingers != 1:
            raise AndrosError(f"{spice_path}: element {name} has m = {fingers}, but the chain draws one finger")
        if name not in in_chain:
            items.append(f"layout::item X{name} {cell} {kind} {{{nets}}}")
    twins = [(name, name[:-1] + "R") for name in sorted(in_chain)
             if name.endswith("S") and name[:-1] + "R" in in_chain]
    for signal, replica in twins + [("PC", "PD")]:
        if cells[signal] != cells[replica]:
            raise AndrosError(f"{spice_path}: elements {signal} and {replica} differ in size, but the "
                              f"chain draws its halves as mirror images")
    stages = []
    for stage in range(1, count + 1):
        coupling = cells[f"CC{stage}S"] if stage < count else ""
        stages.append(f"{{n {cells[f'N{stage}S']} rl {cells[f'RL{stage}S']} rg {cells[f'RG{stage}S']} "
                      f"cc {{{coupling}}}}}")
    chain = f"{top}_{CHAIN}"
    front = f"{{input {cells['CIS']} sense {cells['RMS']}}}"
    inverters = [f"{{n {cells['I1N']} p {cells['I1P']} rf {{{cells.get('RS', '')}}}}}",
                 f"{{n {cells['I2N']} p {cells['I2P']}}}", f"{{n {cells['I3N']} p {cells['I3P']}}}"]
    body.append(f"layout::chain {chain} {{{' '.join(stages)}}} {front} {cells['CS']} {cells['PC']} "
                f"{cells['CT']} {' '.join(inverters)} {cells['RB']} {cells['RA']}")
    body += items
    body.append(f"layout::item XCHAIN {chain} block {{}}")

    rows = []
    for row, kind, orientation, groups, covers in rows_for(count):
        rail = {"n": "VSS", "p": "VDD"}.get(kind, "")
        fields = []
        for key, entries in (("names", groups), ("covers", covers)):
            fields.append(f"{key} {{{' '.join('X' + name for _, group in entries for name in group)}}}")
        for key, entries in (("groups", groups), ("overlays", covers)):
            text = " ".join(f"{{{' '.join(map(str, column)) if isinstance(column, tuple) else column}}} "
                            f"{{{' '.join('X' + name for name in group)}}}" for column, group in entries)
            fields.append(f"{key} {{{text}}}")
        rows.append(f"{{name {row} kind {kind} orientation {orientation} rail {{{rail}}} {' '.join(fields)}}}")
    pins = "EN bottom IB bottom VSS ground"
    body.append("layout::draw_squarer [list \\\n    " + " \\\n    ".join(rows) + "] {" + pins + "}")
    return library.assembly_script(top, PROCS, body, Path(gds_path), "squarer")


def build(spice_path, gds_path, script_path, cell="squarer"):
    script = squarer_tcl(spice_path, Path(gds_path).resolve(), cell)
    return library.run_magic(script, gds_path, script_path, "squarer")

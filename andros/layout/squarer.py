from pathlib import Path

from andros import AndrosError, passives
from andros.layout import library

PORTS = ("IN", "OUT", "EN", "IB", "VDD", "VSS")
NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_WIDTH = 0.35
KINDS = {NFET: "n", NFET_LVT: "n", PFET: "p", PFET_LVT: "p", XHIGH: "res", passives.MIM_DEVICE: "mim"}
TRANSISTOR_LENGTH_MIN = {NFET: 0.15, NFET_LVT: 0.15, PFET: 0.15, PFET_LVT: 0.35}
TRANSISTOR_WIDTH_MIN = 0.42
# several fingers share metal2 pieces over their diffusion, one above the other
FINGERS_WIDTH_MIN = 1.0


def _stage_elements():
    elements = {}
    for stage in range(1, 5):
        tail_gate = "IB" if stage == 1 else "IBG"
        elements[f"T{stage}"] = (NFET, (f"T{stage}", tail_gate, "VSS", "VSS"))
        for side in "SR":
            gate, out = f"G{stage}{side}", f"O{stage}{side}"
            elements[f"N{stage}{side}"] = (NFET_LVT, (out, gate, f"T{stage}", "VSS"))
            elements[f"P{stage}{side}"] = (PFET_LVT, (out, gate, "VDD", "VDD"))
            elements[f"RF{stage}{side}"] = (XHIGH, (gate, out, "VSS"))
            if stage < 4:
                elements[f"CC{stage}{side}"] = (passives.MIM_DEVICE, (f"G{stage + 1}{side}", out))
    return elements


# element, model and its nodes in netlist order; a MIM's top plate comes first
ELEMENTS = {
    "MB": (NFET, ("IB", "IB", "VSS", "VSS")),
    "EN": (NFET, ("ENB", "EN", "VSS", "VSS")),
    "EP": (PFET, ("ENB", "EN", "VDD", "VDD")),
    "SW": (NFET, ("IB", "EN", "IBG", "VSS")),
    "SG": (NFET, ("IBG", "ENB", "VSS", "VSS")),
    "SC": (NFET, ("VCTL", "ENB", "VSS", "VSS")),
    "CIS": (passives.MIM_DEVICE, ("G1S", "IN")),
    "CIR": (passives.MIM_DEVICE, ("G1R", "VSS")),
    **_stage_elements(),
    "CS": (NFET, ("C", "O4S", "TC", "VSS")),
    "CR": (NFET, ("D", "O4R", "TC", "VSS")),
    "TC": (NFET, ("TC", "IBG", "VSS", "VSS")),
    "PD": (PFET, ("D", "D", "VDD", "VDD")),
    "PC": (PFET, ("C", "D", "VDD", "VDD")),
    "CT": (passives.MIM_DEVICE, ("E0", "C")),
    "RB": (XHIGH, ("VCTL", "E0", "VSS")),
    "I1N": (NFET, ("E1", "E0", "VSS", "VSS")),
    "I1P": (PFET, ("E1", "E0", "VDD", "VDD")),
    "I2N": (NFET, ("E2", "E1", "VSS", "VSS")),
    "I2P": (PFET, ("E2", "E1", "VDD", "VDD")),
    "I3N": (NFET, ("OUT", "E2", "VSS", "VSS")),
    "I3P": (PFET, ("OUT", "E2", "VDD", "VDD")),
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
    "CI": (passives.MIM_DEVICE, ("VCTL", "VSS")),
}


def _stages(prefix, side="", last=4):
    return [(stage, [f"{prefix}{stage}{side}"]) for stage in range(1, last + 1)]


# Rows from the bottom edge up, each with its elements and the capacitors
# over it, by column. The replica half below the tail row is the signal half
# turned upside down, so each stage keeps one column from its input MIM to
# its coupling MIM. Column 0 holds the input MIMs, 1 to 4 the stages, 5 the
# comparison, 6 the inverters and the enable devices, and 7 the duty loop.
ROWS = (
    ("rR", "res", "v", [*_stages("RF", "R"), (7, ["RH1", "RH2"])],
     [(0, ["CIR"]), *_stages("CC", "R", 3), ((5, 7), ["CI"])]),
    ("pR", "p", "v", [*_stages("P", "R"), (5, ["PD"]), (6, ["EP"]), (7, ["OF", "OC"])], []),
    ("nR", "n", "v", [*_stages("N", "R"), (5, ["CR"]), (7, ["OA", "OB"])], []),
    ("t", "n", "0", [*_stages("T"), (5, ["TC"]), (6, ["MB", "SW", "EN", "SG", "SC"]), (7, ["TO"])], []),
    ("nS", "n", "0", [*_stages("N", "S"), (5, ["CS"]), (6, ["I1N", "I2N", "I3N"])], []),
    ("pS", "p", "0", [*_stages("P", "S"), (5, ["PC"]), (6, ["I1P", "I2P", "I3P"])], []),
    ("rS", "res", "0", [*_stages("RF", "S"), (7, ["RB", "RA"])],
     [(0, ["CIS"]), *_stages("CC", "S", 3), ((5, 7), ["CT", "CA", "CH"])]),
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
        column 0.4 column_space 0.35 item_gap 1.0 column_gap 1.2 edge 3.6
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

    # a group over several columns widens the last of them if it must
    set gap [dict get $rule column_gap]
    foreach span $spans {
        lassign $span column width
        lassign $column first last
        set room [expr {-$gap}]
        for {set index $first} {$index <= $last} {incr index} {
            set room [expr {$room + [dict get $widths $index] + $gap}]
        }
        if {$room < $width} {
            dict set widths $last [expr {[dict get $widths $last] + $width - $room}]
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
        square via1 $head $gy $via1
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

    # supply pins
    dict for {net role} $pins {
        set length [dict get $rule rail_pin]
        if {$role eq "ground"} {mark $net m2 [list 0 0 $length [lindex $rail_bottom 3]] inout ground}
        if {$role eq "power"} {mark $net m2 [list 0 [lindex $rail_top 1] $length $height] inout power}
    }
    puts "squarer size [expr {$width * [cif scale out]}] [expr {$height * [cif scale out]}]"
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


def _check(path, ports, elements):
    for name in elements:
        if name not in ELEMENTS:
            raise AndrosError(f"{path}: element {name} is not part of the drawing")
    for name, (model, nodes) in ELEMENTS.items():
        if name not in elements:
            raise AndrosError(f"{path}: element {name} is missing, and the drawing needs it")
        element = elements[name]
        if element["model"] != model:
            raise AndrosError(f"{path}: element {name} is a {element['model']}, an unknown device here, where the "
                              f"drawing needs {model}")
        if tuple(element["nodes"]) != nodes:
            raise AndrosError(f"{path}: element {name} has nodes {' '.join(element['nodes'])}, but the drawing "
                              f"needs {' '.join(nodes)}")
    if tuple(ports) != PORTS:
        raise AndrosError(f"{path}: the ports are {' '.join(ports)}, but the drawing needs {' '.join(PORTS)}")


def squarer_tcl(spice_path, gds_path, top="squarer"):
    """Return a Magic Tcl script that draws the squarer and writes its GDS."""
    ports, elements = library.read_subcircuit(spice_path, top)
    _check(spice_path, ports, elements)

    drawn = set()
    body = ["layout::setup_squarer"]
    items = []
    for name, (model, nodes) in ELEMENTS.items():
        element = elements[name]
        kind = KINDS[model]
        if kind in ("n", "p"):
            width, length, fingers = _transistor_size(spice_path, name, element)
            short = model[len("sky130_fd_pr__"):]
            cell = f"{top}_{short}_w{library.size_name(width)}_l{library.size_name(length)}_nf{fingers}"
            command = f"layout::transistor {cell} {model} {kind} {width:.3f} {length:.3f} {fingers}"
            nets = f"d {nodes[0]} g {nodes[1]} s {nodes[2]}"
        elif kind == "res":
            length = _resistor_length(spice_path, name, element)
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
        items.append(f"layout::item X{name} {cell} {kind} {{{nets}}}")
    body += items

    rows = []
    for row, kind, orientation, groups, covers in ROWS:
        rail = {"n": "VSS", "p": "VDD"}.get(kind, "")
        fields = []
        for key, entries in (("names", groups), ("covers", covers)):
            fields.append(f"{key} {{{' '.join('X' + name for _, group in entries for name in group)}}}")
        for key, entries in (("groups", groups), ("overlays", covers)):
            text = " ".join(f"{{{' '.join(map(str, column)) if isinstance(column, tuple) else column}}} "
                            f"{{{' '.join('X' + name for name in group)}}}" for column, group in entries)
            fields.append(f"{key} {{{text}}}")
        rows.append(f"{{name {row} kind {kind} orientation {orientation} rail {{{rail}}} {' '.join(fields)}}}")
    pins = "IN left OUT right EN bottom IB bottom VDD power VSS ground"
    body.append("layout::draw_squarer [list \\\n    " + " \\\n    ".join(rows) + "] {" + pins + "}")
    return library.assembly_script(top, PROCS, body, Path(gds_path), "squarer")


def build(spice_path, gds_path, script_path, cell="squarer"):
    script = squarer_tcl(spice_path, Path(gds_path).resolve(), cell)
    return library.run_magic(script, gds_path, script_path, "squarer")

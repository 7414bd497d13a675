import re
from pathlib import Path

from andros import AndrosError
from andros.buffers import SIBUF_PORTS as PORTS, SQUARER_PORTS
from andros.layout import library

LEG = ("VDDF", "VDDB", "VSS")
TILE = ("VDDB", "VSS")
CORE = ("IN", "VSS", "OUT", "VDDB", "IB", "VDDB", "VSS")

# Leads, stacks and channel tracks around placed squarers, shared with the
# detector. A port of a squarer leaves its cell's edge on its own metal and
# turns up to metal4 a lead's length outside the cell, clear of any capm in
# it. Metal4 then runs across the channel to a metal3 track of its net. The
# tracks run the full width of the cell, and metal4 lanes at the sides join
# the tracks of one net in the channels above and below the squarers.
ROUTING = r"""
proc layout::setup_routing {} {
    variable rule
    foreach {name value} {
        lead 2.0 neck 0.4 stack 0.32 track_pitch 1.0 rail 2.0 lane 1.0 clear 1.5 bar 2.0 edge_slack 1.5 walk 0.1
        spine 0.6
    } {
        dict set rule route_$name [um $value]
    }
}

proc layout::metal_level {layer} {
    if {[regexp {^(?:metal|m)([1-5])$} $layer -> level]} {
        return $level
    }
    error "layer $layer is not a metal"
}

# paint types that carry a metal level
proc layout::metal_types {level} {
    return [lindex {{} m1,mcon,via1 m2,via1,via2 m3,via2,via3 m4,via3,via4 m5,via4} $level]
}

# a box given along a side and outward from an edge, in the top cell
proc layout::outward {side edge a1 a2 o1 o2} {
    switch -- $side {
        left {return [list [expr {$edge - $o2}] $a1 [expr {$edge - $o1}] $a2]}
        right {return [list [expr {$edge + $o1}] $a1 [expr {$edge + $o2}] $a2]}
        bottom {return [list $a1 [expr {$edge - $o2}] $a2 [expr {$edge - $o1}]]}
        top {return [list $a1 [expr {$edge + $o1}] $a2 [expr {$edge + $o2}]]}
    }
    error "side $side is not handled"
}

# side, level, edge and extent along that edge of a port of a placed cell
# The label may mark only a corner of a rail, so the port's metal is walked
# out from it. A rail that reaches a corner belongs to the edge that it runs along.
proc layout::port_terminal {name port} {
    variable cells
    variable instances
    variable rule
    set level [metal_level [dict get $cells [dict get $instances $name cell] ports $port layer]]
    set types [metal_types $level]
    lassign [part $name ports $port box] px1 py1 px2 py2
    lassign [part $name bbox] x1 y1 x2 y2
    set cx [expr {($px1 + $px2) / 2}]
    set cy [expr {($py1 + $py2) / 2}]
    set step [dict get $rule route_walk]
    set px1 [expr {min($px1, [lindex [walk $types $cx $cy -$step 0] 0])}]
    set px2 [expr {max($px2, [lindex [walk $types $cx $cy $step 0] 0])}]
    set py1 [expr {min($py1, [lindex [walk $types $cx $cy 0 -$step] 1])}]
    set py2 [expr {max($py2, [lindex [walk $types $cx $cy 0 $step] 1])}]
    set sides {}
    foreach side {left right bottom top} depth [list [expr {$px1 - $x1}] [expr {$x2 - $px2}] \
            [expr {$py1 - $y1}] [expr {$y2 - $py2}]] along [list [list $py1 $py2] [list $py1 $py2] \
            [list $px1 $px2] [list $px1 $px2]] edge [list $x1 $x2 $y1 $y2] {
        if {$depth > [dict get $rule route_edge_slack]} continue
        lappend sides [list [expr {[lindex $along 1] - [lindex $along 0]}] \
            [dict create name $name port $port side $side level $level edge $edge depth [expr {max($depth, 0)}] \
            along $along]]
    }
    if {![llength $sides]} {
        error "port $port of $name does not reach its cell's edge"
    }
    return [lindex [lsort -integer -index 0 -decreasing $sides] 0 1]
}

# the centre of a rail's lead: the point nearest the rail's centre that
# keeps clear of the spans that other leads take along the same edge, looked
# for first towards the cell's own left, so that mirrored cells get mirrored leads
proc layout::rail_centre {terminal blocked} {
    variable rule
    variable instances
    set first [expr {[dict get $instances [dict get $terminal name] orientation] eq "h" ? 1 : -1}]
    lassign [dict get $terminal along] a1 a2
    set middle [expr {($a1 + $a2) / 2}]
    set half [expr {[dict get $rule route_rail] / 2}]
    set reach [expr {$half + [dict get $rule route_clear]}]
    set step [dict get $rule step]
    for {set k 0} {$middle - $k * $step - $half >= $a1} {incr k} {
        foreach centre [list [expr {$middle + $first * $k * $step}] [expr {$middle - $first * $k * $step}]] {
            set free 1
            foreach span $blocked {
                lassign $span lo hi
                if {$centre + $reach > $lo && $centre - $reach < $hi} {
                    set free 0
                }
            }
            if {$free} {
                return $centre
            }
        }
    }
    error "port [dict get $terminal port] of [dict get $terminal name] has no room for a lead"
}

# the port's own metal out to its cell's edge between n1 and n2, and nothing
# else of its level, which a lead would short
proc layout::clear_to_edge {terminal n1 n2} {
    dict with terminal {}
    set types [metal_types $level]
    set middle [expr {($n1 + $n2) / 2}]
    set o -$depth
    while {$o < 0 && [present $types {*}[outward $side $edge $middle [expr {$middle + 1}] $o [expr {$o + 1}]]]} {
        incr o
    }
    if {$o < 0 && [present $types {*}[outward $side $edge $n1 $n2 $o 0]]} {
        error "port $port of $name is walled in by other metal$level before its cell's edge"
    }
}

# half the width of a lead beyond its neck
proc layout::lead_half {terminal} {
    variable rule
    lassign [dict get $terminal along] a1 a2
    return [expr {max([dict get $rule route_stack] / 2 + [dict get $rule surround], \
        min(($a2 - $a1) / 2, [dict get $rule route_rail] / 2))}]
}

# a lead from a port out to reach past the cell's edge, on the port's metal;
# returns the point at its end
proc layout::lead {terminal centre reach} {
    variable rule
    dict with terminal {}
    lassign $along a1 a2
    set half [lead_half $terminal]
    set n1 [expr {max($a1, $centre - $half)}]
    set n2 [expr {min($a2, $centre + $half)}]

    clear_to_edge $terminal $n1 $n2

    set neck [dict get $rule route_neck]
    rect m$level {*}[outward $side $edge $n1 $n2 -$depth $neck]
    rect m$level {*}[outward $side $edge [expr {$centre - $half}] [expr {$centre + $half}] $neck \
        [expr {$reach + $half}]]
    lassign [outward $side $edge $centre $centre $reach $reach] x y
    return [list $x $y]
}

# contacts from metal level "from" to "to", centred on a point, in metal of
# the given width or of a single stack's
proc layout::pile {x y from to {width ""}} {
    variable rule
    if {$width eq ""} {
        set half [expr {[dict get $rule route_stack] / 2}]
    } else {
        set half [expr {$width / 2 - [dict get $rule surround]}]
    }
    set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    vias $box [expr {min($from, $to)}] [expr {max($from, $to)}]
}

# a straight wire between two points on one level, of the given width or a stack's
proc layout::trace {level x1 y1 x2 y2 {width ""}} {
    variable rule
    if {$width eq ""} {
        set half [expr {[dict get $rule route_stack] / 2 + [dict get $rule surround]}]
    } else {
        set half [expr {$width / 2}]
    }
    rect m$level [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Ports closer together than the track pitch fan out: each lead runs out on
# its own metal, jogs along the edge to its place in a row at the track
# pitch and runs on. Leads that move left jog from the leftmost inward, and
# those that move right from the rightmost, so that no jog crosses a lead.
# Returns {terminal net centre target jog} for each port, jog being the
# number of the jog's level or "" for none.
proc layout::fan {entries} {
    variable rule
    set pitch [dict get $rule route_track_pitch]
    set items {}
    foreach entry $entries {
        lassign $entry terminal net
        lassign [dict get $terminal along] a1 a2
        lappend items [list [expr {($a1 + $a2) / 2}] $terminal $net]
    }
    set items [lsort -integer -index 0 $items]
    set clusters {}
    set index 0
    foreach item $items {
        lappend clusters [list $index $index [lindex $item 0]]
        incr index
        while {[llength $clusters] > 1} {
            lassign [lindex $clusters end-1] first1 last1 sum1
            lassign [lindex $clusters end] first2 last2 sum2
            set count1 [expr {$last1 - $first1 + 1}]
            set count2 [expr {$last2 - $first2 + 1}]
            set high1 [expr {double($sum1) / $count1 + ($count1 - 1) * $pitch / 2.0}]
            set low2 [expr {double($sum2) / $count2 - ($count2 - 1) * $pitch / 2.0}]
            if {$low2 - $high1 >= $pitch} break
            set clusters [lreplace $clusters end-1 end [list $first1 $last2 [expr {$sum1 + $sum2}]]]
        }
    }
    set targets {}
    foreach cluster $clusters {
        lassign $cluster first last sum
        set mean [expr {double($sum) / ($last - $first + 1)}]
        for {set k $first} {$k <= $last} {incr k} {
            lappend targets [expr {int(round($mean + ($k - ($first + $last) / 2.0) * $pitch))}]
        }
    }
    set plans {}
    set left 0
    foreach item $items target $targets {
        lassign $item centre terminal net
        set jog ""
        if {$target < $centre} {
            set jog $left
            incr left
        }
        lappend plans [list $terminal $net $centre $target $jog]
    }
    set right 0
    for {set k [expr {[llength $plans] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $plans $k] terminal net centre target
        if {$target > $centre} {
            lset plans $k 4 $right
            incr right
        }
    }
    return $plans
}

# a lead of a port that is no rail, with its jog, up to the point at reach
proc layout::fanned_lead {plan reach} {
    variable rule
    lassign $plan terminal net centre target jog
    dict with terminal {}
    lassign $along a1 a2
    set half [expr {($a2 - $a1) / 2}]
    clear_to_edge $terminal $a1 $a2
    if {$jog eq ""} {
        rect m$level {*}[outward $side $edge $a1 $a2 -$depth $reach]
        return
    }
    set level_out [expr {[dict get $rule route_neck] + $jog * [dict get $rule route_track_pitch] + $half}]
    rect m$level {*}[outward $side $edge $a1 $a2 -$depth [expr {$level_out + $half}]]
    rect m$level {*}[outward $side $edge [expr {min($centre, $target) - $half}] \
        [expr {max($centre, $target) + $half}] [expr {$level_out - $half}] [expr {$level_out + $half}]]
    rect m$level {*}[outward $side $edge [expr {$target - $half}] [expr {$target + $half}] \
        [expr {$level_out - $half}] $reach]
}

# leads and tracks for ports on the top and bottom edges of the placed cells
# between levels low and high; terminals holds {terminal net} pairs, and
# forced names the nets that need a track in a channel though no port is
# there. The supplies' rails, piles and tracks are a rail's width wide.
# Returns the tracks as {net side y width}.
proc layout::route_channels {terminals forced supplies low high} {
    variable rule
    set pitch [dict get $rule route_track_pitch]
    set narrow [expr {[dict get $rule route_stack] + 2 * [dict get $rule surround]}]
    set gap [expr {$pitch - $narrow}]
    set result {}
    foreach side {top bottom} base [list $high $low] {
        set rails {}
        set short {}
        set nets {}
        foreach entry $terminals {
            lassign $entry terminal net
            set where [dict get $terminal side]
            if {$where ni {top bottom}} {
                set port "[dict get $terminal port] of [dict get $terminal name]"
                error "port $port is on its $where edge, not its top or bottom"
            }
            if {$where ne $side} continue
            lassign [dict get $terminal along] a1 a2
            if {$a2 - $a1 > [dict get $rule route_rail]} {
                lappend rails $entry
            } else {
                lappend short $entry
            }
            if {$net ni $nets} {lappend nets $net}
        }
        if {[dict exists $forced $side]} {
            foreach net [dict get $forced $side] {
                if {$net ni $nets} {lappend nets $net}
            }
        }

        # the point where each lead turns up to metal4, past its jogs
        set plans [fan $short]
        set jogs 0
        foreach plan $plans {
            if {[lindex $plan 4] ne ""} {set jogs [expr {max($jogs, [lindex $plan 4] + 1)}]}
        }
        set reach [expr {max([dict get $rule route_lead], [dict get $rule route_neck] + $jogs * $pitch \
            + [dict get $rule route_stack] / 2 + [dict get $rule surround] + [dict get $rule route_clear] / 2)}]
        set tracks [dict create]
        set out [expr {$reach + ([llength $rails] ? [dict get $rule route_rail] : $narrow) / 2 + $gap}]
        foreach net $nets {
            set width [expr {$net in $supplies ? [dict get $rule route_rail] : $narrow}]
            set centre [expr {$out + $width / 2}]
            set y [expr {$side eq "top" ? $base + $centre : $base - $centre}]
            set out [expr {$centre + $width / 2 + $gap}]
            dict set tracks $net $y
            lappend result [list $net $side $y $width]
        }
        set points {}
        set blocked {}
        foreach plan $plans {
            lassign $plan terminal net centre target
            lassign [dict get $terminal along] a1 a2
            set half [expr {max(($a2 - $a1) / 2, [dict get $rule route_stack] / 2 + [dict get $rule surround])}]
            lappend blocked [list [expr {min($centre, $target) - $half}] [expr {max($centre, $target) + $half}]]
            fanned_lead $plan $reach
            lappend points [list $terminal $net $narrow {*}[outward $side [dict get $terminal edge] \
                $target $target $reach $reach]]
        }
        foreach entry $rails {
            lassign $entry terminal net
            lappend points [list $terminal $net [expr {2 * [lead_half $terminal]}] \
                {*}[lead $terminal [rail_centre $terminal $blocked] $reach]]
        }
        foreach point $points {
            lassign $point terminal net width x y
            set level [dict get $terminal level]
            if {$level > 4} {
                error "port [dict get $terminal port] of [dict get $terminal name] is on metal$level, above the routing"
            }
            pile $x $y $level 4 $width
            set track [dict get $tracks $net]
            trace 4 $x $y $x $track $width
            pile $x $track 3 4 $width
        }
    }
    return $result
}

# the tracks across the whole width, each port labelled once at the left end
proc layout::draw_tracks {tracks x1 x2 labels} {
    variable rule
    set done {}
    foreach entry $tracks {
        lassign $entry net side y width
        set half [expr {$width / 2}]
        set box [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        rect m3 {*}$box
        if {[dict exists $labels $net] && $net ni $done} {
            lappend done $net
            lset box 2 [expr {$x1 + [dict get $rule route_lane]}]
            mark $net m3 $box {*}[dict get $labels $net]
        }
    }
}

# a metal4 lane at x that joins the tracks of a net, from its lowest track
# up to its highest, or to level top, where the lane turns down to metal2
proc layout::lane {net x tracks width {top ""}} {
    set lowest ""
    set highest ""
    foreach entry $tracks {
        lassign $entry track_net side y track_width
        if {$track_net ne $net} continue
        pile $x $y 3 4 [expr {min($width, $track_width)}]
        if {$lowest eq "" || $y < $lowest} {set lowest $y}
        if {$highest eq "" || $y > $highest} {set highest $y}
    }
    if {$top ne ""} {
        pile $x $top 2 4 $width
        set highest $top
        if {$lowest eq ""} {set lowest $top}
    }
    trace 4 $x $lowest $x $highest $width
}

# a port carried straight out to the cell's edge on its own metal and labelled there
proc layout::out_to_edge {terminal outer net class} {
    variable rule
    dict with terminal {}
    lassign $along a1 a2
    set centre [expr {($a1 + $a2) / 2}]
    set half [lead_half $terminal]
    set reach [expr {abs($outer - $edge)}]
    lead $terminal $centre [expr {$reach - $half}]
    set end [outward $side $edge [expr {$centre - $half}] [expr {$centre + $half}] \
        [expr {$reach - [dict get $rule route_lane]}] $reach]
    mark $net m$level $end $class signal
}
"""

# The squarer stands at the bottom, its IN and OUT carried out to the cell's
# left and right edges and its REF tied to the ground spine beside it. Its
# other ports reach metal3 tracks in the channels above and below it. The
# decoupling tiles stand in rows above, as many columns as give the least
# area, mirrored row by row so that neighbouring rows share a strap, with
# every row's VDD strap carried left to a metal2 bar of VDDB and every VSS
# strap right to a bar of VSS. The top row keeps VDD on its top edge, where
# the resistor legs' lower heads land, and their upper heads are joined by
# the VDDF strap on the cell's top edge. Metal4 lanes carry the bars down the
# sides to the tracks.
PROCS = ROUTING + r"""
# columns of the tile array that give the cell the least area, beside a
# squarer of the given width and below it height
proc layout::array_columns {count tile_w tile_h margin width height} {
    set best ""
    for {set columns 1} {$columns <= $count} {incr columns} {
        set rows [expr {($count + $columns - 1) / $columns}]
        set area [expr {double(max($width, $columns * $tile_w + $margin)) * ($height + $rows * $tile_h)}]
        if {$best eq "" || $area < [lindex $best 0]} {
            set best [list $area $columns]
        }
    }
    return [lindex $best 1]
}

proc layout::draw_sibuf {squarer tile leg legs count nets} {
    variable cells
    variable rule
    variable top
    variable far
    setup_routing
    set space [dict get $rule space]
    set surround [dict get $rule surround]
    set bar [dict get $rule route_bar]
    set clear [dict get $rule route_clear]
    load $top
    snap internal

    # squarer and its ports
    put XQ $squarer 0 0
    box values -$far -$far $far $far
    expand
    lassign [part XQ bbox] sq_x1 sq_y1 sq_x2 sq_y2
    foreach port {IN OUT EN IB VDD VSS} {
        set terminal($port) [port_terminal XQ $port]
    }
    if {[dict get $terminal(IN) side] ne "left" || [dict get $terminal(OUT) side] ne "right"} {
        error "the squarer needs IN on its left edge and OUT on its right"
    }
    set leads {}
    foreach {port role} {EN VDDB IB IB VDD VDDB VSS VSS} {
        lappend leads [list $terminal($port) [dict get $nets $role]]
    }

    # tracks, with VDDB and VSS in the top channel too, where the bars come down
    set supplies [list [dict get $nets VDDB] [dict get $nets VSS]]
    set tracks [route_channels $leads [dict create top $supplies] $supplies $sq_y1 $sq_y2]
    set highest $sq_y2
    foreach entry $tracks {
        lassign $entry _ _ y width
        set highest [expr {max($highest, $y + $width / 2)}]
    }

    # tile array above the top channel
    lassign [dict get $cells $tile bbox] tile_x1 tile_y1 tile_x2 tile_y2
    set tile_w [expr {$tile_x2 - $tile_x1}]
    set tile_h [expr {$tile_y2 - $tile_y1}]
    set array_y1 [expr {$highest + 2 * $clear + $bar}]
    set columns [array_columns $count $tile_w $tile_h [expr {2 * ($space + $bar)}] \
        [expr {$sq_x2 - $sq_x1 + 2 * ([dict get $rule route_lead] + $clear + $bar)}] [expr {$array_y1 - $sq_y1}]]
    set rows [expr {($count + $columns - 1) / $columns}]
    set array_x1 [expr {($sq_x1 + $sq_x2 - $columns * $tile_w) / 2}]
    set array_x2 [expr {$array_x1 + $columns * $tile_w}]
    set array_y2 [expr {$array_y1 + $rows * $tile_h}]

    # bars and lanes beside the array and the squarer
    set bar_left [expr {min($array_x1 - $space, $sq_x1 - [dict get $rule route_lead] - $clear - $bar)}]
    set bar_right [expr {max($array_x2 + $space, $sq_x2 + [dict get $rule route_lead] + $clear + $bar)}]
    set left_x [expr {$bar_left - $bar / 2}]
    set right_x [expr {$bar_right + $bar / 2}]

    # tiles row by row, each row's straps carried out to its bars
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        set orientation [expr {($rows - 1 - $row) % 2 ? "v" : "0"}]
        set y [origin $tile bbox $orientation bottom [expr {$array_y1 + $row * $tile_h}]]
        for {set column 0} {$column < $columns && $index < $count} {incr column} {
            incr index
            set x [origin $tile bbox $orientation left [expr {$array_x1 + $column * $tile_w}]]
            put XD$index $tile $x $y $orientation
        }
        lassign [part XD$index ports VDD box] _ y1 _ y2
        rect m2 [expr {$bar_left - $bar}] $y1 $array_x2 $y2
        lassign [part XD$index ports VSS box] _ y1 _ y2
        rect m2 $array_x1 $y1 [expr {$bar_right + $bar}] $y2
    }
    set vddb [dict get $nets VDDB]
    set vss [dict get $nets VSS]
    set lane_top [expr {$array_y1 - $clear - $bar / 2}]
    foreach net [list $vddb $vss] x [list $left_x $right_x] {
        rect m2 [expr {$x - $bar / 2}] $lane_top [expr {$x + $bar / 2}] $array_y2
        lane $net $x $tracks $bar $lane_top
    }

    # resistor legs above the array
    lassign [dict get $cells $leg bbox] leg_x1 leg_y1 leg_x2 leg_y2
    set leg_w [expr {$leg_x2 - $leg_x1}]
    set bank_w [expr {$legs * $leg_w + ($legs - 1) * $space}]
    set x [expr {($array_x1 + $array_x2 - $bank_w) / 2}]
    set y [origin $leg bbox 0 bottom [expr {$array_y2 + $space}]]
    for {set k 1} {$k <= $legs} {incr k} {
        put RS$k $leg [origin $leg bbox 0 left $x] $y
        set x [expr {$x + $leg_w + $space}]
    }

    # lower heads down to the top row's VDD strap and across to the VDDB bar,
    # upper heads joined by VDDF
    lassign [part XD$index ports VDD box] _ strap_y1
    set vddf_y1 ""
    for {set k 1} {$k <= $legs} {incr k} {
        foreach head [list [part RS$k bottom] [part RS$k top]] {
            vias [grow $head -$surround] 1 2
        }
        lassign [part RS$k bottom] x1 _ x2 y2
        rect m2 $x1 $strap_y1 $x2 $y2
        lassign [part RS$k top] x1 y1 x2 y2
        if {$vddf_y1 eq ""} {set vddf_y1 $y1}
        set vddf_y2 $y2
    }
    lassign [part RS1 bottom] _ head_y1 _ head_y2
    lassign [part RS$legs bottom] _ _ head_x2
    rect m2 [expr {$left_x - $bar / 2}] $head_y1 $head_x2 $head_y2
    rect m2 [expr {$left_x - $bar / 2}] $array_y2 [expr {$left_x + $bar / 2}] $head_y2
    lassign [part RS1 top] vddf_x1
    lassign [part RS$legs top] _ _ vddf_x2
    set vddf [list $vddf_x1 $vddf_y1 $vddf_x2 $vddf_y2]
    rect m2 {*}$vddf
    mark [dict get $nets VDDF] m2 $vddf inout power

    # guard rings joined and taken to the VSS bar
    for {set k 1} {$k < $legs} {incr k} {
        lassign [side RS$k right] x1 y1
        lassign [side RS[expr {$k + 1}] left] _ _ x2 y2
        rect m1 $x1 $y1 $x2 $y2
    }
    lassign [side RS$legs right] _ y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    rect m1 $x2 [expr {$middle - $bar / 2}] [expr {$right_x + $bar / 2}] [expr {$middle + $bar / 2}]
    rect m2 [expr {$right_x - $bar / 2}] $array_y2 [expr {$right_x + $bar / 2}] [expr {$middle + $bar / 2}]
    rect via1 [expr {$right_x - $bar / 2 + $surround}] [expr {$middle - $bar / 2 + $surround}] \
        [expr {$right_x + $bar / 2 - $surround}] [expr {$middle + $bar / 2 - $surround}]

    # IN and OUT out to the edges, tracks across the whole width
    set outer_left [expr {$left_x - $bar / 2 - $clear}]
    set outer_right [expr {$right_x + $bar / 2 + $clear}]
    out_to_edge $terminal(IN) $outer_left [dict get $nets IN] input
    out_to_edge $terminal(OUT) $outer_right [dict get $nets OUT] output

    # REF down to the squarer's ground spine, where its lead leaves the edge
    set ref [port_terminal XQ REF]
    if {[dict get $ref side] ne "left"} {
        error "the squarer needs REF on its left edge"
    }
    lassign [dict get $ref along] y1 y2
    set x [expr {$sq_x1 + [dict get $rule route_spine] / 2}]
    set y [expr {($y1 + $y2) / 2}]
    if {![present m1 $x $y [expr {$x + 1}] [expr {$y + 1}]]} {
        error "no ground spine of the squarer lies under its REF lead"
    }
    pile $x $y [dict get $ref level] 1
    draw_tracks $tracks $outer_left $outer_right [dict create \
        $vss {inout ground} [dict get $nets IB] {input signal}]
}
"""


def expected_elements(path, elements):
    """The drawing's elements with the roles of their nodes: the legs, the tiles and the squarer."""
    expected = {"XQ": ("squarer", CORE)}
    legs = []
    tiles = []
    for name in elements:
        if re.fullmatch(r"RS\d+", name):
            expected[name] = ("resistor", LEG)
            legs.append(name)
        elif re.fullmatch(r"XD\d+", name):
            expected[name] = ("decap", TILE)
            tiles.append(name)
    if not legs:
        raise AndrosError(f"{path}: the sibuf has no resistor leg XRS1, XRS2 ...")
    if not tiles:
        raise AndrosError(f"{path}: the sibuf has no decoupling tile XD1, XD2 ...")
    return expected, sorted(legs, key=lambda name: int(name[2:])), tiles


def sibuf_tcl(spice_path, gds_path, top="sibuf"):
    """Return a Magic Tcl script that draws the buffer around the squarer's and the tile's own GDS.

    Both cells are read from the GDS folder of the buffer."""
    ports, elements = library.read_subcircuit(spice_path, top)
    expected, legs, tiles = expected_elements(spice_path, elements)
    nets = library.check_elements(spice_path, ports, elements, expected, PORTS)
    sizes = {name: (elements[name]["model"], *library.resistor_size(spice_path, name, elements[name]))
             for name in legs}
    first = sizes[legs[0]]
    for name in legs[1:]:
        if sizes[name] != first:
            raise AndrosError(f"{spice_path}: {name} differs from {legs[0]}, but the legs are drawn alike")

    folder = Path(gds_path).parent
    model, width, length = first
    leg = f"{top}_res_w{library.size_name(width)}_l{library.size_name(length)}"
    pins = " ".join(f"{role} {nets[role]}" for role in (*PORTS, "VDDB"))
    body = [
        f"layout::read_cell squarer {library.tcl_path(folder / 'squarer.gds')} {{{' '.join(SQUARER_PORTS)}}}",
        f"layout::read_cell decap {library.tcl_path(folder / 'decap.gds')} {{VDD VSS}}",
        f"layout::resistor {leg} {model} {width:.3f} {length:.3f}",
        f"layout::draw_sibuf squarer decap {leg} {len(legs)} {len(tiles)} {{{pins}}}",
    ]
    return library.assembly_script(top, PROCS, body, Path(gds_path), "sibuf")


def build(spice_path, gds_path, script_path, cell="sibuf"):
    gds_path = Path(gds_path).resolve()
    for name in ("squarer", "decap"):
        path = gds_path.parent / f"{name}.gds"
        if not path.is_file():
            raise AndrosError(f"{path} does not exist, and the sibuf places it; draw the {name} first")
    script = sibuf_tcl(spice_path, gds_path, cell)
    return library.run_magic(script, gds_path, script_path, "sibuf")

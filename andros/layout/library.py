import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from andros import AndrosError, passives

# the kit's generator centres every finger on its origin, so a width or
# length must halve onto the 5 nm grid
GRID = 0.01

NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

RESISTOR_MODELS = {model: width for width, model in passives.RESISTOR_WIDTHS.items()}

# rows, rings and routing, run inside Magic
# Every coordinate is in Magic's internal units (5 nm) and is taken from the
# cells that the kit's generators draw.
LIBRARY = r"""
namespace eval layout {
    variable cells [dict create]
    variable rows [dict create]
    variable pieces [dict create]
    variable risers {}
    variable bridges {}
    variable rule [dict create]
    variable far 1000000
}

proc layout::um {value} {
    return [expr {int(round($value / [cif scale out]))}]
}

proc layout::setup {} {
    variable rule
    snap internal
    foreach {name value} {
        gap 0.35 clear_x 0.4 clear_y 0.3 ring 0.29 cut 0.17 ring_end 0.5
        well_enclosure 0.3 well_space 0.4 channel 0.6 line_pitch 0.64
        via1 0.26 via2 0.28 track 0.28 margin 0.06 bar 0.32 track_min 0.21 m2_space 0.14
        riser 0.33 riser_space 0.3 via2_pitch 0.4 step 0.05
    } {
        dict set rule $name [um $value]
    }
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc layout::square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $size}] [expr {$y - $half + $size}]
}

proc layout::measure {types x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $types
    set found [select bbox]
    select clear
    return $found
}

# device cells
proc layout::device {cell model kind w l nf} {
    variable cells
    variable far
    load $cell
    # short gates get the pitch of a 0.26 um gate, so that every finger has
    # poly contacts at both ends; below that the generator alternates them
    set parameters [dict merge [sky130::${model}_defaults] [list \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 poverlap 0 doverlap 1 \
        diffcov 100 polycov 100 viasrc 100 viadrn 100 viagate 100 \
        min_allc 0 min_effl 0.26]]
    sky130::${model}_draw $parameters
    snap internal

    select top cell
    set bbox [select bbox]
    select clear
    if {$kind eq "n"} {
        set active ndiff,ndc,nfet,nfetlvt
        set contact ndc
    } else {
        set active pdiff,pdc,pfet,pfetlvt
        set contact pdc
    }
    set diffusion [measure $active -$far -$far $far $far]
    set contacts [measure $contact -$far -$far $far $far]
    set top_poly [measure pc -$far 1 $far $far]
    set bottom_poly [measure pc -$far -$far $far -1]
    set probe [expr {([lindex $contacts 3] + [lindex $top_poly 1]) / 2}]
    set top_pad [measure m1 -$far $probe $far $far]
    set probe [expr {([lindex $contacts 1] + [lindex $bottom_poly 3]) / 2}]
    set bottom_pad [measure m1 -$far -$far $far $probe]

    set cut [um [dict get $sky130::ruleset contact_size]]
    set span [expr {[lindex $contacts 2] - [lindex $contacts 0] - $cut}]
    if {$span % $nf != 0} {
        error "contact columns of $cell are not evenly spaced"
    }
    dict set cells $cell [dict create kind $kind nf $nf \
        pitch [expr {$span / $nf}] \
        first [expr {[lindex $contacts 0] + $cut / 2}] \
        bxl [lindex $bbox 0] byb [lindex $bbox 1] \
        yb [lindex $bbox 1] yt [lindex $bbox 3] \
        xl [lindex $diffusion 0] xr [lindex $diffusion 2] \
        contact [expr {min([lindex $contacts 3], -[lindex $contacts 1])}] \
        pad_xl [lindex $top_pad 0] pad_xr [lindex $top_pad 2] \
        top_lo [lindex $top_pad 1] top_hi [lindex $top_pad 3] \
        bottom_lo [lindex $bottom_pad 1] bottom_hi [lindex $bottom_pad 3]]
}

proc layout::stripes {item} {
    variable cells
    set cell [dict get $cells [dict get $item cell]]
    set result {}
    for {set k 0} {$k <= [dict get $cell nf]} {incr k} {
        lappend result [expr {[dict get $item x] + [dict get $cell first] \
            + $k * [dict get $cell pitch]}]
    }
    return $result
}

proc layout::gates {item} {
    set edges [stripes $item]
    set result {}
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        lappend result [expr {($left + $right) / 2}]
    }
    return $result
}

# rows
proc layout::row {name kind rail items top_net bottom_net} {
    variable rows
    dict set rows $name [dict create kind $kind rail $rail items $items \
        top_net $top_net bottom_net $bottom_net]
}

proc layout::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
        [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

proc layout::shift {box dy} {
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

proc layout::place_row {name} {
    variable rows
    variable cells
    variable rule
    set row [dict get $rows $name]

    set cursor 0
    set placed {}
    foreach item [dict get $row items] {
        set cell [dict get $cells [dict get $item cell]]
        dict set item x [expr {$cursor - [dict get $cell xl]}]
        lappend placed $item
        set cursor [expr {[dict get $item x] + [dict get $cell xr] + [dict get $rule gap]}]
    }
    set first [lindex $placed 0]
    set last [lindex $placed end]
    set left [expr {[dict get $first x] + [dict get $cells [dict get $first cell] xl]}]
    set right [expr {[dict get $last x] + [dict get $cells [dict get $last cell] xr]}]
    set offset [expr {-(($left + $right) / 2)}]
    set items {}
    foreach item $placed {
        dict set item x [expr {[dict get $item x] + $offset}]
        lappend items $item
    }
    set left [expr {$left + $offset}]
    set right [expr {$right + $offset}]

    set bar [dict get $rule bar]
    set yt 0
    set yb 0
    set bar_top 0
    set bar_bottom 0
    set contact ""
    foreach item $items {
        set cell [dict get $cells [dict get $item cell]]
        set yt [expr {max($yt, [dict get $cell yt])}]
        set yb [expr {min($yb, [dict get $cell yb])}]
        if {[dict exists $item dummy]} continue
        set bar_top [expr {max($bar_top, [dict get $cell top_lo] + $bar)}]
        set bar_bottom [expr {min($bar_bottom, [dict get $cell bottom_hi] - $bar)}]
        if {$contact eq "" || [dict get $cell contact] < $contact} {
            set contact [dict get $cell contact]
        }
    }
    set track [expr {max([dict get $rule track_min], $contact / 2)}]

    set inner [list [expr {$left - [dict get $rule clear_x]}] \
        [expr {min($yb, $bar_bottom) - [dict get $rule clear_y]}] \
        [expr {$right + [dict get $rule clear_x]}] \
        [expr {max($yt, $bar_top) + [dict get $rule clear_y]}]]
    set ring [dict get $rule ring]
    set rail_ring [grow $inner $ring]
    if {[dict get $row kind] eq "n"} {
        set rings [list [list p $rail_ring]]
        set well {}
        set outer $rail_ring
    } else {
        set well [grow $rail_ring [dict get $rule well_enclosure]]
        set outer [grow $well [expr {[dict get $rule well_space] + $ring}]]
        set rings [list [list n $rail_ring] [list p $outer]]
    }

    dict set row items $items
    dict set row left $left
    dict set row right $right
    dict set row bar_top $bar_top
    dict set row bar_bottom $bar_bottom
    dict set row track $track
    dict set row inner $inner
    dict set row rail_ring $rail_ring
    dict set row rings $rings
    dict set row well $well
    dict set row outer $outer
    dict set rows $name $row
}

# rows stacked from the bottom, with hub lines in the gaps between them
proc layout::stack {names channels} {
    variable rows
    variable rule
    set y 0
    set index 0
    foreach name $names {
        place_row $name
        set row [dict get $rows $name]
        set centre [expr {$y - [lindex [dict get $row outer] 1]}]
        dict set rows $name centre $centre
        set y [expr {$centre + [lindex [dict get $row outer] 3]}]
        if {$index < [llength $channels]} {
            lassign [lindex $channels $index] channel nets
            set height [expr {max([dict get $rule channel], \
                [llength $nets] * [dict get $rule line_pitch])}]
            set line_y [expr {$y + ($height - ([llength $nets] - 1) * [dict get $rule line_pitch]) / 2}]
            foreach net $nets {
                new_piece $channel hub $net $line_y
                set line_y [expr {$line_y + [dict get $rule line_pitch]}]
            }
            set y [expr {$y + $height}]
        }
        incr index
    }
    variable top
    load $top
    snap internal
    foreach name $names {
        draw_row $name
    }
    foreach lower [lrange $names 0 end-1] upper [lrange $names 1 end] {
        strap $lower $upper
    }
}

proc layout::ring {box kind} {
    variable rule
    set width [dict get $rule ring]
    set cut [dict get $rule cut]
    if {$kind eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
    }
    foreach side [sides $box $width] {
        rect $tap {*}$side
        rect li {*}$side
        rect m1 {*}$side
    }
    # contact strips stop short of the corners, where tap and li would not
    # enclose them by enough
    lassign [grow $box [expr {-($width - $cut) / 2}]] x1 y1 x2 y2
    set end [dict get $rule ring_end]
    foreach side [list \
            [list [expr {$x1 + $end}] $y1 [expr {$x2 - $end}] [expr {$y1 + $cut}]] \
            [list [expr {$x1 + $end}] [expr {$y2 - $cut}] [expr {$x2 - $end}] $y2] \
            [list $x1 [expr {$y1 + $end}] [expr {$x1 + $cut}] [expr {$y2 - $end}]] \
            [list [expr {$x2 - $cut}] [expr {$y1 + $end}] $x2 [expr {$y2 - $end}]]] {
        rect $contact {*}$side
        rect mcon {*}$side
    }
}

proc layout::sides {box width} {
    lassign $box x1 y1 x2 y2
    return [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
}

proc layout::draw_row {name} {
    variable rows
    variable cells
    variable rule
    set row [dict get $rows $name]
    set centre [dict get $row centre]
    set ring [dict get $rule ring]
    set via1 [dict get $rule via1]
    set bar [dict get $rule bar]

    # devices
    foreach item [dict get $row items] {
        set cell [dict get $cells [dict get $item cell]]
        set x [expr {[dict get $item x] + [dict get $cell bxl]}]
        set y [expr {$centre + [dict get $cell byb]}]
        box values $x $y $x $y
        getcell [dict get $item cell]
    }
    select clear

    # wells and rings
    if {[dict get $row well] ne {}} {
        rect nwell {*}[shift [dict get $row well] $centre]
    }
    foreach entry [dict get $row rings] {
        lassign $entry kind box
        ring [shift $box $centre] $kind
    }

    # dummies tied to the rail ring
    lassign [shift [dict get $row inner] $centre] inner_left _ inner_right _
    set items [dict get $row items]
    foreach item $items {
        if {![dict exists $item dummy]} continue
        set cell [dict get $cells [dict get $item cell]]
        set x1 [expr {[dict get $item x] + [dict get $cell xl]}]
        set x2 [expr {[dict get $item x] + [dict get $cell xr]}]
        set y1 [expr {$centre + [dict get $cell bottom_lo]}]
        set y2 [expr {$centre + [dict get $cell top_hi]}]
        rect m1 $x1 $y1 $x2 $y2
        if {$item eq [lindex $items 0]} {
            rect m1 [expr {$inner_left - $ring / 2}] $y1 $x1 $y2
        } else {
            rect m1 $x2 $y1 [expr {$inner_right + $ring / 2}] $y2
        }
    }

    # gate bars, at the row's common height
    set bar_top [expr {$centre + [dict get $row bar_top]}]
    set bar_bottom [expr {$centre + [dict get $row bar_bottom]}]
    foreach item $items {
        if {[dict exists $item dummy]} continue
        set cell [dict get $cells [dict get $item cell]]
        set x1 [expr {[dict get $item x] + [dict get $cell pad_xl]}]
        set x2 [expr {[dict get $item x] + [dict get $cell pad_xr]}]
        set pads [expr {$centre + [dict get $cell top_lo]}]
        bar $item $x1 $x2 $pads [expr {$pads + $bar}] [expr {$bar_top - $bar}] $bar_top
        set pads [expr {$centre + [dict get $cell bottom_hi]}]
        bar $item $x1 $x2 $bar_bottom [expr {$bar_bottom + $bar}] [expr {$pads - $bar}] $pads
    }

    # gate lines
    set segments {}
    foreach item $items {
        if {![dict exists $item dummy]} {lappend segments $item}
    }
    foreach level {tg bg} key {top_net bottom_net} y [list \
            [expr {$bar_top - $bar / 2}] [expr {$bar_bottom + $bar / 2}]] {
        set net [dict get $row $key]
        if {$net eq ""} continue
        set id [new_piece $name $level $net $y]
        foreach item $segments {
            if {[dict get $item g] ne $net} continue
            foreach x [gates $item] {
                square via1 $x $y $via1
                anchor $id $x $via1
            }
        }
    }

    # drain and source tracks
    set track [dict get $row track]
    set rail [dict get $row rail]
    set slack [expr {([dict get $rule gap] - [dict get $rule m2_space]) / 2}]
    foreach level {ut lt} key {d s} parity {1 0} y [list \
            [expr {$centre + $track}] [expr {$centre - $track}]] {
        set groups {}
        foreach item $segments {
            set net [dict get $item $key]
            if {[llength $groups] && [lindex $groups end 0] eq $net} {
                lset groups end 1 [concat [lindex $groups end 1] [list $item]]
            } else {
                lappend groups [list $net [list $item]]
            }
        }
        set count [llength $groups]
        for {set index 0} {$index < $count} {incr index} {
            lassign [lindex $groups $index] net members
            set first_cell [dict get $cells [dict get [lindex $members 0] cell]]
            set last_cell [dict get $cells [dict get [lindex $members end] cell]]
            set home_lo [expr {[dict get [lindex $members 0] x] + [dict get $first_cell xl]}]
            set home_hi [expr {[dict get [lindex $members end] x] + [dict get $last_cell xr]}]
            set lo [expr {$index > 0 ? $home_lo - $slack : "-"}]
            set hi [expr {$index < $count - 1 ? $home_hi + $slack : "+"}]
            set id [new_piece $name $level $net $y $lo $hi $home_lo $home_hi]
            foreach item $members {
                set k 0
                foreach x [stripes $item] {
                    if {$k % 2 == $parity} {
                        # the stripe belongs to the device cell, and Magic checks
                        # the via's metal1 overlap only in the cell of the via
                        rect m1 [expr {$x - $via1 / 2}] [expr {$y - $bar / 2}] \
                            [expr {$x + $via1 / 2}] [expr {$y + $bar / 2}]
                        square via1 $x $y $via1
                        anchor $id $x $via1
                    }
                    incr k
                }
            }
            if {$net eq $rail} {
                foreach x [list [expr {$inner_left - $ring / 2}] [expr {$inner_right + $ring / 2}]] {
                    square via1 $x $y $via1
                    anchor $id $x $via1
                }
            }
        }
    }
}

# A device narrower than its row neighbours reaches the common bar through
# one strap for each gate. A solid plate would count as wide metal1, with a
# larger spacing to the stripes below.
proc layout::bar {item x1 x2 y1 y2 y3 y4} {
    variable rule
    set width [dict get $rule via1]
    if {$y3 - $y2 < [dict get $rule bar]} {
        rect m1 $x1 $y1 $x2 $y4
        return
    }
    rect m1 $x1 $y1 $x2 $y2
    rect m1 $x1 $y3 $x2 $y4
    foreach x [gates $item] {
        rect m1 [expr {$x - $width / 2}] $y2 [expr {$x - $width / 2 + $width}] $y3
    }
}

# ground straps between the outer rings of neighbouring rows
proc layout::strap {lower upper} {
    variable rows
    variable rule
    set ring [dict get $rule ring]
    set below [shift [dict get $rows $lower outer] [dict get $rows $lower centre]]
    set above [shift [dict get $rows $upper outer] [dict get $rows $upper centre]]
    set left [expr {max([lindex $below 0], [lindex $above 0])}]
    set right [expr {min([lindex $below 2], [lindex $above 2])}]
    set y1 [expr {[lindex $below 3] - $ring}]
    set y2 [expr {[lindex $above 1] + $ring}]
    rect m1 $left $y1 [expr {$left + $ring}] $y2
    rect m1 [expr {$right - $ring}] $y1 $right $y2
}

# horizontal metal2 pieces
# lo and hi bound the drawn extent, and "-" or "+" leaves that side open.
proc layout::new_piece {row level net y {lo -} {hi +} {home_lo ""} {home_hi ""}} {
    variable pieces
    set id "$row.$level.[dict size $pieces]"
    dict set pieces $id [dict create row $row level $level net $net y $y \
        lo $lo hi $hi home_lo $home_lo home_hi $home_hi anchors {}]
    return $id
}

proc layout::anchor {id x size} {
    variable pieces
    set half [expr {$size / 2}]
    set anchors [dict get $pieces $id anchors]
    lappend anchors [list [expr {$x - $half}] [expr {$x - $half + $size}]]
    dict set pieces $id anchors $anchors
}

proc layout::find {net row level} {
    variable pieces
    set result {}
    dict for {id piece} $pieces {
        if {[dict get $piece row] eq $row && [dict get $piece level] eq $level \
                && [dict get $piece net] eq $net} {
            lappend result $id
        }
    }
    return $result
}

proc layout::home {piece} {
    if {[dict get $piece home_lo] ne ""} {
        return [list [dict get $piece home_lo] [dict get $piece home_hi]]
    }
    return [extent $piece]
}

proc layout::extent {piece} {
    set lo ""
    set hi ""
    foreach span [dict get $piece anchors] {
        if {$lo eq "" || [lindex $span 0] < $lo} {set lo [lindex $span 0]}
        if {$hi eq "" || [lindex $span 1] > $hi} {set hi [lindex $span 1]}
    }
    if {$lo eq ""} {return {}}
    return [list $lo $hi]
}

# vertical metal3 risers between pieces of one net
proc layout::link {net from to {mode ""}} {
    variable pieces
    set targets [find $net {*}$to]
    set sources [find $net {*}$from]
    if {[llength $targets] != 1} {
        error "net $net has [llength $targets] pieces at $to"
    }
    if {[llength $sources] == 0} {
        error "net $net has no piece at $from"
    }
    foreach source $sources {
        riser $net $source [lindex $targets 0] $mode
    }
}

proc layout::riser {net source target mode} {
    variable pieces
    variable risers
    variable rule
    variable far
    set a [dict get $pieces $source]
    set b [dict get $pieces $target]
    set pad [expr {[dict get $rule via2] / 2 + [dict get $rule margin]}]
    set lo [expr {-$far}]
    set hi $far
    foreach piece [list $a $b] {
        if {[dict get $piece lo] ne "-"} {set lo [expr {max($lo, [dict get $piece lo] + $pad)}]}
        if {[dict get $piece hi] ne "+"} {set hi [expr {min($hi, [dict get $piece hi] - $pad)}]}
    }
    if {$lo > $hi} {
        error "pieces $source and $target of net $net do not overlap"
    }
    # start from the part of the source that lies nearest to the target
    set span [home $a]
    set other [home $b]
    if {$span eq {}} {
        set span $other
        set other {}
    }
    if {$span eq {}} {set span {0 0}}
    set near $span
    if {$other ne {}} {
        lassign $span span_lo span_hi
        lassign $other other_lo other_hi
        if {$other_hi < $span_lo} {
            set near [list $span_lo $span_lo]
        } elseif {$other_lo > $span_hi} {
            set near [list $span_hi $span_hi]
        } else {
            set near [list [expr {max($span_lo, $other_lo)}] [expr {min($span_hi, $other_hi)}]]
        }
    }
    set centre [expr {([lindex $near 0] + [lindex $near 1]) / 2}]
    set centre [expr {min(max($centre, $lo), $hi)}]
    set y1 [expr {min([dict get $a y], [dict get $b y])}]
    set y2 [expr {max([dict get $a y], [dict get $b y])}]

    set candidates {}
    set same {}
    foreach entry $risers {
        lassign $entry other x
        if {$other ne $net || $x < $lo || $x > $hi} continue
        if {$mode ne "merge" && ($x < [lindex $span 0] || $x > [lindex $span 1])} continue
        lappend same [list [expr {abs($x - $centre)}] $x]
    }
    foreach entry [lsort -integer -index 0 $same] {
        lappend candidates [lindex $entry 1]
    }
    set step [dict get $rule step]
    for {set k 0} {$k < 4000} {incr k} {
        set outward 0
        foreach x [list [expr {$centre - $k * $step}] [expr {$centre + $k * $step}]] {
            if {$x >= $lo && $x <= $hi} {
                lappend candidates $x
                set outward 1
            }
        }
        if {!$outward} break
    }
    foreach x $candidates {
        if {[free $net $x $y1 $y2]} {
            bridge $net $x $y1 $y2
            lappend risers [list $net $x $y1 $y2]
            anchor $source $x [dict get $rule via2]
            anchor $target $x [dict get $rule via2]
            return
        }
    }
    error "no room for a riser of net $net between $source and $target"
}

# Risers of one net that meet end to end at one line may sit side by side.
# They are joined across at that line, so no gap too narrow for metal3 is
# left between them.
proc layout::bridge {net x y1 y2} {
    variable risers
    variable bridges
    variable rule
    set reach [expr {[dict get $rule riser] + [dict get $rule riser_space]}]
    foreach entry $risers {
        lassign $entry other ox oy1 oy2
        if {$other ne $net || $ox == $x || abs($ox - $x) >= $reach} continue
        foreach y [list $y1 $y2] {
            if {$y == $oy1 || $y == $oy2} {
                lappend bridges [list [expr {min($x, $ox)}] [expr {max($x, $ox)}] $y]
            }
        }
    }
}

proc layout::free {net x y1 y2} {
    variable risers
    variable rule
    set half [expr {[dict get $rule riser] / 2}]
    set reach [expr {[dict get $rule riser] + [dict get $rule riser_space]}]
    set space [dict get $rule riser_space]
    foreach entry $risers {
        lassign $entry other ox oy1 oy2
        if {$other eq $net && ($ox == $x || $oy2 == $y1 || $oy1 == $y2)} continue
        if {abs($ox - $x) >= $reach} continue
        if {$oy1 - $half >= $y2 + $half + $space} continue
        if {$y1 - $half >= $oy2 + $half + $space} continue
        return 0
    }
    return 1
}

proc layout::finish {} {
    variable pieces
    variable risers
    variable bridges
    variable rule
    set margin [dict get $rule margin]
    set half_track [expr {[dict get $rule track] / 2}]
    dict for {id piece} $pieces {
        set span [extent $piece]
        if {$span eq {}} continue
        set x1 [expr {[lindex $span 0] - $margin}]
        set x2 [expr {[lindex $span 1] + $margin}]
        set lo [dict get $piece lo]
        set hi [dict get $piece hi]
        if {($lo ne "-" && $x1 < $lo) || ($hi ne "+" && $x2 > $hi)} {
            error "piece $id of net [dict get $piece net] runs out of its room"
        }
        set y [dict get $piece y]
        rect m2 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
        dict set pieces $id drawn [list $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]]
    }
    set half [expr {[dict get $rule riser] / 2}]
    set via2 [dict get $rule via2]
    set landed {}
    foreach entry $risers {
        lassign $entry net x y1 y2
        rect m3 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
        foreach y [list $y1 $y2] {
            # a bridged neighbour's via already lands this riser
            set near 0
            foreach spot $landed {
                lassign $spot other_x other_y
                set distance [expr {abs($other_x - $x)}]
                if {$other_y == $y && $distance > 0 && $distance < [dict get $rule via2_pitch]} {
                    set near 1
                }
            }
            if {$near} continue
            square via2 $x $y $via2
            lappend landed [list $x $y]
        }
    }
    foreach entry $bridges {
        lassign $entry x1 x2 y
        rect m3 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
    }
}

proc layout::pin {name where class use} {
    variable pieces
    variable rows
    variable rule
    lassign $where row level
    if {$level eq "ring"} {
        set centre [dict get $rows $row centre]
        set box [shift [dict get $rows $row rail_ring] $centre]
        lassign $box x1 y1 x2 y2
        set layer m1
        set box [list $x1 [expr {$y2 - [dict get $rule ring]}] $x2 $y2]
    } else {
        set found [find $name $row $level]
        if {[llength $found] != 1} {
            error "port $name has no single piece at $where"
        }
        set box [dict get $pieces [lindex $found 0] drawn]
        set layer m2
    }
    box values {*}$box
    label $name c $layer
    port make
    port class $class
    port use $use
}
"""

# Cells assembled from placed cells, kit passives and wiring, run inside
# Magic after LIBRARY. A placed cell keeps its own coordinates, and a box
# of it is carried to the top cell through its origin and orientation.
ASSEMBLY = r"""
namespace eval layout {
    variable instances [dict create]
}

# Neighbouring MIMs keep their bottom plates mim_space apart, because capm.2b
# asks 1.2 um between the plates and capm.11 keeps a capm 1.34 um from the
# other plate's metal3, which the 0.2 um plate margin brings to 1.14 um.
proc layout::setup_assembly {} {
    variable rule
    foreach {name value} {
        via3 0.32 via3_end 0.19 surround 0.1 wire 0.4 pin 0.5 space 1.0 mim_space 1.4
    } {
        dict set rule $name [um $value]
    }
}

# a cell read from its own GDS, which Magic writes back unchanged
proc layout::read_cell {cell path ports} {
    variable cells
    gds readonly true
    gds read $path
    if {[cellname list exists $cell] eq 0} {
        error "$path holds no cell $cell"
    }
    load $cell
    snap internal
    select top cell
    set bbox [select bbox]
    select clear
    set found [dict create]
    foreach port $ports {
        set layer [goto $port]
        if {$layer eq ""} {
            error "cell $cell has no label $port"
        }
        dict set found $port [dict create layer $layer box [box values]]
    }
    dict set cells $cell [dict create bbox $bbox ports $found]
}

# kit resistor with metal1 on every side of its guard ring
# The ring's contact strips are kept to 80 % of each side, since full strips
# meet at the corners closer than mcon.2 allows.
proc layout::resistor {cell model w l} {
    variable cells
    variable far
    load $cell
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list \
        w $w l $l m 1 nx 1 guard 1 viagl 80 viagr 80 viagt 80 viagb 80]]
    snap internal
    select top cell
    set bbox [select bbox]
    select clear
    lassign [measure xpc -$far -$far $far $far] x1 y1 x2 y2
    set metal m1,mcon,via1
    dict set cells $cell [dict create bbox $bbox \
        top [measure $metal $x1 1 $x2 $y2] \
        bottom [measure $metal $x1 $y1 $x2 -1] \
        sides [list \
            [measure $metal -$far -$far [expr {$x1 - 1}] $far] \
            [measure $metal [expr {$x2 + 1}] -$far $far $far] \
            [measure $metal $x1 [expr {$y2 + 1}] $x2 $far] \
            [measure $metal $x1 -$far $x2 [expr {$y1 - 1}]]]]
}

# kit MIM capacitor: top plate on metal4 over the capm, bottom plate on metal3
proc layout::mim {cell model w l} {
    variable cells
    variable far
    load $cell
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] [list \
        w $w l $l nx 1 ny 1]]
    snap internal
    select top cell
    set bbox [select bbox]
    select clear
    set cap [measure mimcap,mimcc -$far -$far $far $far]
    dict set cells $cell [dict create bbox $bbox \
        top [measure m4,mimcc {*}$cap] \
        bottom [measure m3,via3 -$far -$far $far $far]]
}

# placed cells
proc layout::put {name cell x y {orientation 0}} {
    variable instances
    box values $x $y $x $y
    if {$orientation eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
    identify $name
    select clear
    dict set instances $name [dict create cell $cell x $x y $y orientation $orientation]
}

proc layout::turn {orientation x y} {
    switch -- $orientation {
        0 {return [list $x $y]}
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
        90 {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
        90h {return [list [expr {-$y}] [expr {-$x}]]}
    }
    error "orientation $orientation is not handled"
}

proc layout::at {name box} {
    variable instances
    set instance [dict get $instances $name]
    lassign $box x1 y1 x2 y2
    lassign [turn [dict get $instance orientation] $x1 $y1] u1 v1
    lassign [turn [dict get $instance orientation] $x2 $y2] u2 v2
    set x [dict get $instance x]
    set y [dict get $instance y]
    return [list [expr {$x + min($u1, $u2)}] [expr {$y + min($v1, $v2)}] \
        [expr {$x + max($u1, $u2)}] [expr {$y + max($v1, $v2)}]]
}

# a box mirrored about the centre line x = 0
proc layout::flip {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# a stored box of a placed cell, in the top cell's coordinates
proc layout::part {name args} {
    variable cells
    variable instances
    return [at $name [dict get $cells [dict get $instances $name cell] {*}$args]]
}

# an origin that puts a cell's box edge at a given place
proc layout::origin {cell key orientation side value} {
    variable cells
    lassign [dict get $cells $cell $key] x1 y1 x2 y2
    lassign [turn $orientation $x1 $y1] u1 v1
    lassign [turn $orientation $x2 $y2] u2 v2
    switch -- $side {
        left {return [expr {$value - min($u1, $u2)}]}
        right {return [expr {$value - max($u1, $u2)}]}
        bottom {return [expr {$value - min($v1, $v2)}]}
        top {return [expr {$value - max($v1, $v2)}]}
        centre {return [expr {$value - ($u1 + $u2) / 2}]}
    }
    error "side $side is not handled"
}

# the side of a placed resistor's guard ring that faces where
proc layout::side {name where} {
    variable cells
    variable instances
    set best ""
    foreach box [dict get $cells [dict get $instances $name cell] sides] {
        lassign [at $name $box] x1 y1 x2 y2
        switch -- $where {
            left {set key [expr {$x1 + $x2}]}
            right {set key [expr {-($x1 + $x2)}]}
            bottom {set key [expr {$y1 + $y2}]}
            top {set key [expr {-($y1 + $y2)}]}
            default {error "side $where is not handled"}
        }
        if {$best eq "" || $key < [lindex $best 0]} {
            set best [list $key [list $x1 $y1 $x2 $y2]]
        }
    }
    return [lindex $best 1]
}

# probes, which see the paint of every cell below the edit cell once it is expanded
proc layout::present {types x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $types
    set found [llength [lindex [what -list] 0]]
    select clear
    return [expr {$found > 0}]
}

proc layout::walk {types x y dx dy} {
    variable far
    set count 0
    while {[present $types $x $y [expr {$x + 1}] [expr {$y + 1}]]} {
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        if {[incr count] > $far} {
            error "paint of $types runs on without end"
        }
    }
    return [list [expr {$x - $dx}] [expr {$y - $dy}]]
}

# via2 landings on a port's metal2 piece, each as its x and the top of its metal3 riser
proc layout::landings {cell port} {
    variable cells
    load $cell
    snap internal
    lassign [dict get $cells $cell ports $port box] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    set piece m2,via1,via2
    set riser m3,via2,via3
    set lo [lindex [walk $piece $x $y -2 0] 0]
    set hi [lindex [walk $piece $x $y 2 0] 0]
    set result {}
    set start ""
    for {set x $lo} {$x <= $hi + 2} {incr x 2} {
        set hit [expr {$x <= $hi && [present via2 $x $y [expr {$x + 1}] [expr {$y + 1}]]}]
        if {$hit && $start eq ""} {
            set start $x
        } elseif {!$hit && $start ne ""} {
            set centre [expr {($start + $x - 2) / 2}]
            lappend result [list $centre [lindex [walk $riser $centre $y 0 2] 1]]
            set start ""
        }
    }
    if {![llength $result]} {
        error "port $port of $cell has no via2 on its piece"
    }
    return $result
}

# metal3 from a port's metal2 piece of a placed cell down to level bottom, on
# the first free column from the given end of the piece (low, high or centre,
# in the cell's own coordinates), so mirrored cells get mirrored columns
proc layout::column {name port bottom order} {
    variable cells
    variable instances
    variable rule
    set cell [dict get $instances $name cell]
    lassign [dict get $cells $cell ports $port box] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set half [expr {[dict get $rule riser] / 2}]
    set reach [expr {$half + [dict get $rule riser_space]}]
    set edge [expr {[dict get $rule via2] / 2 + [dict get $rule margin]}]
    set lo [expr {$x1 + $edge}]
    set hi [expr {$x2 - $edge}]
    set step [dict get $rule step]
    set candidates {}
    switch -- $order {
        low {
            for {set x $lo} {$x <= $hi} {incr x $step} {lappend candidates $x}
        }
        high {
            for {set x $hi} {$x >= $lo} {incr x -$step} {lappend candidates $x}
        }
        centre {
            set middle [expr {($lo + $hi) / 2}]
            for {set k 0} {$middle - $k * $step >= $lo} {incr k} {
                lappend candidates [expr {$middle - $k * $step}]
                if {$k > 0 && $middle + $k * $step <= $hi} {
                    lappend candidates [expr {$middle + $k * $step}]
                }
            }
        }
        default {error "column order $order is not handled"}
    }
    foreach x $candidates {
        lassign [at $name [list $x $y $x $y]] column level
        if {[present m3,via2,via3 [expr {$column - $reach}] [expr {$bottom - $reach}] \
                [expr {$column + $reach}] [expr {$level + $reach}]]} continue
        square via2 $column $level [dict get $rule via2]
        rect m3 [expr {$column - $half}] $bottom [expr {$column + $half}] [expr {$level + $half}]
        return [list [expr {$column - $half}] $bottom [expr {$column + $half}] \
            [expr {$bottom + [dict get $rule pin]}]]
    }
    error "no free metal3 column from port $port of $name down to the cell edge"
}

# contacts from metal level "from" up to level "to" over box, each metal grown
# by the surround, since a contact alone does not enclose a stacked one
# Magic centres the cuts in a contact and rounds an odd remainder to one side,
# so the box is trimmed to an even size at its edge away from the centre line,
# which keeps the cuts of mirrored contacts mirrored too.
proc layout::vias {box from to} {
    variable rule
    lassign $box x1 y1 x2 y2
    if {($x2 - $x1) % 2} {
        if {abs($x1) > abs($x2)} {incr x1} else {incr x2 -1}
    }
    if {($y2 - $y1) % 2} {incr y2 -1}
    set box [list $x1 $y1 $x2 $y2]
    set grown [grow $box [dict get $rule surround]]
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level {*}$grown
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level {*}$box
    }
}

# a metal4 line from a riser's top, through a via3, to a plate above it
# The cut sits 0.09 um inside the riser's end, so that metal3 encloses it by
# that much at both ends, as via3.5 wants where the riser is narrow at the sides.
proc layout::lift {x top plate} {
    variable rule
    set half [expr {[dict get $rule wire] / 2}]
    set y [expr {$top - [dict get $rule via3_end]}]
    square via3 $x $y [dict get $rule via3]
    set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] \
        [expr {[lindex $plate 1] + [dict get $rule wire]}]]
    rect m4 {*}$box
    return $box
}

# a labelled port on a box of metal
proc layout::mark {name layer box class use} {
    box values {*}$box
    label $name c $layer
    port make
    port class $class
    port use $use
}
"""


def number(value, device, key):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise AndrosError(f"device {device}: {key} = {value!r} is not a number") from None


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def tcl_path(path):
    text = str(path)
    if any(character in text for character in "{}\\"):
        raise AndrosError(f"the path {text} cannot be passed to Magic")
    return "{" + text + "}"


def statements(text):
    """Lines of a SPICE netlist with continuations joined and $ comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuit_lines(path, cell):
    """The port list of one subcircuit and the words of each line inside it; no ports when it is absent."""
    path = Path(path)
    if not path.is_file():
        raise AndrosError(f"the netlist {path} does not exist")
    ports = None
    lines = []
    inside = False
    for line in statements(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if ports is not None:
                    raise AndrosError(f"{path}: subcircuit {cell} is defined twice")
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    return ports, lines


def _parameters(words):
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return parameters


def read_devices(path, cell="gyrator"):
    """Read the transistors of one subcircuit of a SPICE netlist."""
    devices = {}
    _, lines = subcircuit_lines(path, cell)
    for words in lines:
        keyword = words[0].lower()
        if keyword[0] not in "xm":
            continue
        name = words[0][1:] if keyword[0] == "x" else words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 5:
            raise AndrosError(f"{path}: device {words[0]} has too few nodes")
        drain, gate, source, bulk, model = positional[:5]
        model = model.lower()
        if model.startswith("sky130_fd_pr__"):
            model = model[len("sky130_fd_pr__"):]
        parameters = _parameters(words)
        device = {"type": model, "d": drain, "g": gate, "s": source, "b": bulk}
        for key in ("w", "l"):
            if key not in parameters:
                raise AndrosError(f"{path}: device {name} has no {key.upper()}")
            device[key] = number(parameters[key], name, key)
        fingers = number(parameters.get("m", "1"), name, "m")
        if fingers != int(fingers):
            raise AndrosError(f"{path}: device {name} has m = {parameters['m']}, not a whole number")
        device["m"] = int(fingers)
        devices[name] = device
    if not devices:
        raise AndrosError(f"{path}: no transistors found in subcircuit {cell}")
    return devices


def read_subcircuit(path, cell):
    """Ports and elements of one subcircuit: kit devices and placed cells, each an X line.

    A kit device is keyed by its name without the X, as the transistors of read_devices are,
    and a placed cell by its full instance name."""
    ports, lines = subcircuit_lines(path, cell)
    if ports is None:
        raise AndrosError(f"{path}: no subcircuit {cell}")
    elements = {}
    for words in lines:
        if words[0][0].lower() != "x":
            raise AndrosError(f"{path}: element {words[0]} of {cell} is not a kit device or a cell, "
                              f"so it cannot be drawn")
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise AndrosError(f"{path}: element {words[0]} has no nodes")
        model = positional[-1]
        name = words[0]
        if model.lower().startswith("sky130_fd_pr__"):
            model = model.lower()
            name = name[1:]
        if name in elements:
            raise AndrosError(f"{path}: element {name} appears twice in {cell}")
        elements[name] = {"model": model, "nodes": positional[:-1], "parameters": _parameters(words)}
    return ports, elements


def check_elements(path, ports, elements, expected, port_roles):
    """Check a cell's elements against the drawing and return its nets by role.

    expected maps each element to its kind ("resistor", "mim" or the name of a placed cell)
    and the roles of its nodes in order. port_roles gives the order of the subcircuit's ports."""
    for name in elements:
        if name not in expected:
            raise AndrosError(f"{path}: element {name} is not part of the drawing")
    nets = {}
    for name, (kind, roles) in expected.items():
        if name not in elements:
            raise AndrosError(f"{path}: element {name} is missing, and the drawing needs it")
        element = elements[name]
        model = element["model"]
        if kind == "resistor":
            known = model in RESISTOR_MODELS
        elif kind == "mim":
            known = model == passives.MIM_DEVICE
        else:
            known = model == kind
        if not known:
            wanted = {"resistor": "a res_high_po of fixed width", "mim": passives.MIM_DEVICE}.get(kind, kind)
            raise AndrosError(f"{path}: element {name} is a {model}, an unknown device here, where the drawing "
                              f"needs {wanted}")
        if len(element["nodes"]) != len(roles):
            raise AndrosError(f"{path}: element {name} has {len(element['nodes'])} nodes, not {len(roles)}")
        for node, role in zip(element["nodes"], roles):
            if not NET_NAME.match(node):
                raise AndrosError(f"{path}: element {name}: net name {node!r} cannot be used as a label")
            if nets.setdefault(role, node) != node:
                raise AndrosError(f"{path}: element {name} has {node} where the drawing needs {nets[role]} ({role})")
    if len(set(nets.values())) != len(nets):
        raise AndrosError(f"{path}: the nets {' '.join(nets)} must all be different")
    wanted = [nets[role] for role in port_roles]
    if list(ports) != wanted:
        raise AndrosError(f"{path}: the ports are {' '.join(ports)}, but the drawing needs {' '.join(wanted)}")
    return nets


def size(path, name, element, key):
    """One size of a kit device in um, refused unless the generator can draw it."""
    text = element["parameters"].get(key)
    if text is None:
        raise AndrosError(f"{path}: element {name} has no {key.upper()}")
    try:
        value = float(text)
    except ValueError:
        raise AndrosError(f"{path}: element {name}: {key.upper()} = {text!r} is not a number in um") from None
    if not math.isfinite(value) or value <= 0:
        raise AndrosError(f"{path}: element {name}: {key.upper()} = {text} is not a positive size")
    # The generators centre a device on its origin, so a size of an odd number
    # of 5 nm steps would be drawn one step longer than the netlist's.
    if abs(value / passives.GRID - round(value / passives.GRID)) > 1e-6:
        raise AndrosError(f"{path}: element {name}: {key.upper()} = {text} um is off the {passives.GRID} um grid")
    return round(value, 3)


def single(path, name, element):
    for key in ("m", "mult"):
        count = element["parameters"].get(key, "1")
        try:
            whole = float(count) == 1
        except ValueError:
            whole = False
        if not whole:
            raise AndrosError(f"{path}: element {name} has {key} = {count}, but one device is drawn")


def resistor_size(path, name, element):
    """Width and length of a res_high_po leg."""
    single(path, name, element)
    width = RESISTOR_MODELS[element["model"]]
    if "w" in element["parameters"] and size(path, name, element, "w") != width:
        raise AndrosError(f"{path}: element {name}: W = {element['parameters']['w']} differs from the "
                          f"{width} um of {element['model']}")
    length = size(path, name, element, "l")
    if length < passives.LENGTH_MIN:
        raise AndrosError(f"{path}: element {name}: L = {length} um is below the generator's {passives.LENGTH_MIN} um")
    return width, length


def mim_size(path, name, element):
    """Width and length of a MIM capacitor."""
    single(path, name, element)
    sides = []
    for key in ("w", "l"):
        value = size(path, name, element, key)
        if not passives.MIM_SIDE_MIN <= value <= passives.MIM_SIDE_MAX:
            raise AndrosError(f"{path}: element {name}: {key.upper()} = {value} um is outside the generator's "
                              f"{passives.MIM_SIDE_MIN} to {passives.MIM_SIDE_MAX} um")
        sides.append(value)
    return tuple(sides)


def size_name(value):
    return f"{value:.3f}".replace(".", "p")


def assembly_script(top, procs, body, gds_path, what):
    """A Magic Tcl script that defines the cell's own procs, runs body and writes the top cell's GDS."""
    if not NET_NAME.match(top):
        raise AndrosError(f"{top!r} cannot name a cell")
    return "\n".join([
        LIBRARY.strip("\n"), "", ASSEMBLY.strip("\n"), "", procs.strip("\n"), "",
        f"set layout::top {top}", "", "if {[catch {", "layout::setup", "layout::setup_assembly",
        *body,
        "",
        "select top cell",
        f"gds write {tcl_path(gds_path)}",
        "} message]} {",
        f'    puts stderr "{what} layout failed: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
        "",
    ])


def run_magic(script, gds_path, script_path, what):
    """Write a Magic Tcl script, run it in batch mode and return the GDS that it wrote."""
    gds_path = Path(gds_path).resolve()
    script_path = Path(script_path).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AndrosError("PDK_ROOT is not set, so Magic's sky130A setup cannot be found")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise AndrosError(f"{rcfile} does not exist")

    script_path.parent.mkdir(parents=True, exist_ok=True)
    script_path.write_text(script)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.unlink(missing_ok=True)

    # run in an empty folder, so that no stray .mag file is read or written
    with tempfile.TemporaryDirectory() as folder:
        try:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)],
                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
            )
        except FileNotFoundError:
            raise AndrosError("magic is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise AndrosError(f"magic did not finish the {what} layout within 600 s") from None
    log = result.stdout + result.stderr
    script_path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        lines = [line for line in log.splitlines() if f"{what} layout failed" in line or "Error" in line]
        detail = lines[-1] if lines else f"exit status {result.returncode}"
        raise AndrosError(f"magic failed on {script_path}: {detail}")
    if not gds_path.is_file() or gds_path.stat().st_size == 0:
        raise AndrosError(f"magic ran but did not write {gds_path} (its log is {script_path.with_suffix('.log')})")
    return gds_path

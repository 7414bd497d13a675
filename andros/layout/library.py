import os
import re
import subprocess
import tempfile
from pathlib import Path

from andros import AndrosError

# the kit's generator centres every finger on its origin, so a width or
# length must halve onto the 5 nm grid
GRID = 0.01

NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")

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
        set active pdiff,pdc,pfet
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


def read_devices(path, cell="gyrator"):
    """Read the transistors of one subcircuit of a SPICE netlist."""
    text = Path(path).read_text()
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    devices = {}
    inside = False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        name = words[0][1:] if keyword[0] == "x" else words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 5:
            raise AndrosError(f"{path}: device {words[0]} has too few nodes")
        drain, gate, source, bulk, model = positional[:5]
        model = model.lower()
        if model.startswith("sky130_fd_pr__"):
            model = model[len("sky130_fd_pr__"):]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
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

from pathlib import Path

from andros import AndrosError, passives
from andros.buffers import DETECTOR_PORTS as PORTS, SQUARER_PORTS
from andros.layout import library, sibuf, squarer

# element, kind and the roles of its nodes; a MIM's top plate comes first
ELEMENTS = {
    "CA": ("mim", ("AT", "A")),
    "RA": (squarer.XHIGH, ("AT", "VSS", "VSS")),
    "CAR": ("mim", ("AR", "VSS")),
    "RAR": (squarer.XHIGH, ("AR", "VSS", "VSS")),
    "CT": ("mim", ("LT", "L")),
    "CB": ("mim", ("LT", "VSS")),
    "RT": (squarer.XHIGH, ("LT", "VSS", "VSS")),
    "CTR": ("mim", ("LR", "VSS")),
    "CBR": ("mim", ("LR", "VSS")),
    "RTR": (squarer.XHIGH, ("LR", "VSS", "VSS")),
    "XSA": ("squarer", ("AT", "AR", "DA", "CAL", "IB", "VDDF", "VSS")),
    "XSL": ("squarer", ("LT", "LR", "DL", "CAL", "IB", "VDDF", "VSS")),
}

# each squarer's tap: its resistor and its MIMs from the top down, the first
# on the branch node; every replica element is named after its own with an R
TAPS = (("XSA", "RA", ("CA",)), ("XSL", "RT", ("CT", "CB")))

# XSA stands mirrored to the left of XSL, so that both inputs face the gap
# between them and DA and DL leave at the cell's outer edges. Each squarer's
# tap fills its own half of the gap, and its copy on REF is the mirror image
# about the axis between IN and REF. The tap's resistor stands upright along
# the squarer's edge, just above the axis, with its upper head on the tap
# node and its lower head on its guard ring. IN leaves on metal3 to the
# resistor's column and rises there on metal4 past that head to the MIMs,
# which stand in a column beyond the resistor. The first MIM sits right under
# the top channel, so that its bottom plate's strip runs only a short way up
# to A or L on the top edge. The copy's strip runs as far down to a ground
# bar, and the other MIMs' bottom plates go to the guard ring on metal1. A
# bar on the axis joins the guard rings to the squarers' ground spines.
PROCS = sibuf.ROUTING + r"""
# A MIM keeps capm_far from its capm to the tap node's metal3 in the stacks
# of its column, as capm.11 asks of metal3 that is not its bottom plate.
proc layout::setup_detector {} {
    variable rule
    foreach {name value} {ring_edge 0.3 axis_gap 0.4 capm_far 1.34 overlap 0.1} {
        dict set rule detector_$name [um $value]
    }
}

# A copy is placed as the mirror image of its element about the axis in the
# orientation of that element, so every cell of a tap must be symmetric about
# its own x axis.
proc layout::symmetric {cell keys} {
    variable cells
    foreach key $keys {
        lassign [dict get $cells $cell $key] _ y1 _ y2
        if {$y1 != -$y2} {
            error "the $key of $cell is not symmetric about its x axis, so its copy cannot mirror it"
        }
    }
}

proc layout::tap_capacitor {cell} {
    variable cells
    variable far
    load $cell
    snap internal
    lassign [dict get $cells $cell top] _ _ top_x2
    dict set cells $cell capm [measure mimcap,mimcc -$far -$far $far $far]
    dict set cells $cell strip [measure m4 [expr {$top_x2 + 1}] -$far $far $far]
    symmetric $cell {bbox capm top strip}
}

# distances from a squarer's edge to its tap's metal4 column and to the far side of its MIMs
proc layout::tap_reach {tap} {
    variable cells
    variable rule
    lassign $tap _ _ resistor caps
    lassign [dict get $cells $resistor bbox] bx1
    lassign [dict get $cells $resistor top] hx1 _ hx2
    set column [expr {[dict get $rule detector_ring_edge] + ($hx1 + $hx2) / 2 - $bx1}]
    set half [expr {[dict get $rule route_stack] / 2 + [dict get $rule surround]}]
    set reach 0
    foreach {name cell} $caps {
        lassign [dict get $cells $cell bbox] x1 _ x2
        lassign [dict get $cells $cell capm] capm_x1
        set reach [expr {max($reach, $column + $half + [dict get $rule detector_capm_far] - ($capm_x1 - $x1) + $x2 - $x1)}]
    }
    return [list $column $reach]
}

# one squarer's tap and its copy, beside the squarer's edge at x = edge, on
# the side of sign; caps_top is the top of the first MIM and y_top the top
# edge. Returns the x of the branch node's strip.
proc layout::draw_tap {tap edge sign y_axis caps_top y_top} {
    variable cells
    variable rule
    lassign $tap squarer resistor resistor_cell caps
    set orientation [expr {$sign > 0 ? "0" : "h"}]
    set near [expr {$sign > 0 ? "left" : "right"}]
    set away [expr {$sign > 0 ? "right" : "left"}]
    set half [expr {[dict get $rule route_stack] / 2 + [dict get $rule surround]}]
    lassign [tap_reach $tap] column
    set x_tap [expr {$edge + $sign * $column}]

    # resistors on both sides of the axis, lower heads on their rings
    set x [origin $resistor_cell bbox $orientation $near [expr {$edge + $sign * [dict get $rule detector_ring_edge]}]]
    set y [origin $resistor_cell bbox $orientation bottom [expr {$y_axis + [dict get $rule detector_axis_gap] / 2}]]
    put $resistor $resistor_cell $x $y $orientation
    put ${resistor}R $resistor_cell $x [expr {2 * $y_axis - $y}] $orientation
    lassign [part $resistor bottom] x1 _ x2 y2
    lassign [side $resistor bottom] _ y1
    rect m1 $x1 $y1 $x2 $y2
    lassign [part ${resistor}R top] x1 y1 x2
    lassign [side ${resistor}R top] _ _ _ y2
    rect m1 $x1 $y1 $x2 $y2

    # MIMs in a column from caps_top down, their copies mirrored
    set capm_edge [expr {$x_tap + $sign * ($half + [dict get $rule detector_capm_far])}]
    set y2 $caps_top
    set names {}
    foreach {name cell} $caps {
        lassign [dict get $cells $cell bbox] bx1
        lassign [dict get $cells $cell capm] capm_x1
        set x [origin $cell bbox $orientation $near [expr {$capm_edge - $sign * ($capm_x1 - $bx1)}]]
        set y [origin $cell bbox $orientation top $y2]
        put $name $cell $x $y $orientation
        put ${name}R $cell $x [expr {2 * $y_axis - $y}] $orientation
        lassign [part $name bbox] _ y1
        set y2 [expr {$y1 - [dict get $rule mim_space]}]
        lappend names $name
    }

    # IN and REF out to the resistor's column, up and down it on metal4 past
    # the heads and across to the top plates
    foreach port {IN REF} suffix {"" R} head [list top bottom] {
        set terminal [port_terminal $squarer $port]
        if {[dict get $terminal side] ne $away} {
            error "port $port of $squarer is not on the edge that faces its tap"
        }
        lassign [dict get $terminal along] a1 a2
        lassign [lead $terminal [expr {($a1 + $a2) / 2}] $column] x y_port
        pile $x_tap $y_port [dict get $terminal level] 4
        lassign [part $resistor$suffix $head] _ y1 _ y2
        set y_head [expr {$suffix eq "" ? $y2 - $half : $y1 + $half}]
        pile $x_tap $y_head 1 4
        set y_end $y_head
        foreach name $names {
            lassign [part $name$suffix top] x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2}]
            trace 4 $x_tap $y [expr {($x1 + $x2) / 2}] $y
            set y_end [expr {$suffix eq "" ? max($y_end, $y) : min($y_end, $y)}]
        }
        trace 4 $x_tap $y_port $x_tap $y_end
    }

    # bottom plates: the first MIM's strip up to the top edge and its copy's
    # as far down to the ground bar, the others' to the guard rings
    set first ""
    foreach name $names {
        foreach suffix {"" R} sign_y {1 -1} {
            lassign [part $name$suffix strip] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {($y1 + $y2) / 2}]
            if {$name eq [lindex $names 0]} {
                set end [expr {$suffix eq "" ? $y_top : 2 * $y_axis - $y_top}]
                trace 4 $x $y $x $end
                if {$suffix eq "R"} {
                    pile $x $end 1 4
                } else {
                    set first $x
                }
                continue
            }
            lassign [part $name$suffix bbox] _ b1 _ b2
            set end [expr {$sign_y > 0 ? $b1 - [dict get $rule mim_space] - $half : $b2 + [dict get $rule mim_space] + $half}]
            trace 4 $x $y $x $end
            pile $x $end 1 4
            lassign [side $resistor$suffix $away] r1 _ r2
            set ring [expr {$sign > 0 ? $r2 - [dict get $rule detector_overlap] : $r1 + [dict get $rule detector_overlap]}]
            rect m1 [expr {min($x, $ring)}] [expr {$end - $half}] [expr {max($x, $ring)}] [expr {$end + $half}]
        }
    }
    return $first
}

proc layout::draw_detector {squarer a_tap l_tap nets} {
    variable cells
    variable rule
    variable top
    variable far
    setup_routing
    setup_detector
    set clear [dict get $rule route_clear]
    set lead [dict get $rule route_lead]
    set half [expr {[dict get $rule route_stack] / 2 + [dict get $rule surround]}]
    foreach tap [list $a_tap $l_tap] {
        lassign $tap _ _ resistor caps
        symmetric $resistor bbox
        lassign [dict get $cells $resistor top] _ y1 _ y2
        lassign [dict get $cells $resistor bottom] _ y3 _ y4
        if {$y1 != -$y4 || $y2 != -$y3} {
            error "the heads of $resistor are not mirror images, so its copy cannot mirror it"
        }
        foreach {name cell} $caps {
            tap_capacitor $cell
        }
    }
    load $top
    snap internal

    # XSA at the left of the gap, its axis between IN and REF
    put XSA $squarer [origin $squarer bbox h right 0] 0 h
    box values -$far -$far $far $far
    expand
    foreach port {IN REF OUT EN IB VDD VSS} {
        set terminal(XSA,$port) [port_terminal XSA $port]
    }
    if {[dict get $terminal(XSA,IN) side] ne "right" || [dict get $terminal(XSA,OUT) side] ne "left"} {
        error "the squarer needs IN on its left edge and OUT on its right"
    }
    set ends {}
    foreach port {IN REF} {
        lassign [dict get $terminal(XSA,$port) along] y1 y2
        lappend ends [expr {$y1 + $y2}]
    }
    set y_axis [expr {([lindex $ends 0] + [lindex $ends 1]) / 4}]

    # XSL beyond both taps
    set gap [expr {[lindex [tap_reach $a_tap] 1] + [dict get $rule mim_space] + [lindex [tap_reach $l_tap] 1]}]
    put XSL $squarer [origin $squarer bbox 0 left $gap] 0
    box values -$far -$far $far $far
    expand
    foreach port {IN REF OUT EN IB VDD VSS} {
        set terminal(XSL,$port) [port_terminal XSL $port]
    }
    lassign [part XSA bbox] left_x1 low _ high
    lassign [part XSL bbox] _ _ right_x2

    # ports on the top and bottom edges
    set leads {}
    foreach name {XSA XSL} {
        foreach {port role} {EN CAL IB IB VDD VDDF VSS VSS} {
            lappend leads [list $terminal($name,$port) [dict get $nets $role]]
        }
    }
    set vss [dict get $nets VSS]
    set supplies [list [dict get $nets VDDF] $vss]
    set tracks [route_channels $leads [dict create] $supplies $low $high]
    set highest $high
    set channel ""
    foreach entry $tracks {
        lassign $entry _ side y width
        set highest [expr {max($highest, $y + $width / 2)}]
        if {$side eq "top" && ($channel eq "" || $y - $width / 2 < $channel)} {
            set channel [expr {$y - $width / 2}]
        }
    }
    if {$channel eq ""} {
        error "the top channel has no track to keep the MIMs under"
    }
    set cell_y2 [expr {$highest + $clear}]

    # taps, with the branch nodes up to the top edge
    set caps_top [expr {$channel - [dict get $rule mim_space]}]
    foreach tap [list $a_tap $l_tap] edge [list 0 $gap] sign {1 -1} role {A L} {
        set x [draw_tap $tap $edge $sign $y_axis $caps_top $cell_y2]
        mark [dict get $nets $role] m4 [list [expr {$x - $half}] [expr {$cell_y2 - [dict get $rule route_lane]}] \
            [expr {$x + $half}] $cell_y2] input signal
    }

    # ground bars from spine to spine, on the axis over the guard rings and
    # under the copies' strips
    # The squarers' own ground spines run along their edges, so the bars stop on them.
    set spine [expr {[dict get $rule route_spine] / 2}]
    foreach x [list [expr {-$spine}] [expr {$gap + $spine}]] {
        if {![present m1 $x $y_axis [expr {$x + 1}] [expr {$y_axis + 1}]]} {
            error "no ground spine of a squarer lies at its edge"
        }
    }
    set y1 $y_axis
    set y2 $y_axis
    foreach tap [list $a_tap $l_tap] {
        set resistor [lindex $tap 1]
        set y1 [expr {min($y1, [lindex [side ${resistor}R top] 1])}]
        set y2 [expr {max($y2, [lindex [side $resistor bottom] 3])}]
    }
    rect m1 [expr {-$spine}] $y1 [expr {$gap + $spine}] $y2
    set y [expr {2 * $y_axis - $cell_y2}]
    if {$y - $half < $low + $clear} {
        error "the copies' strips run past the squarers' bottom edge"
    }
    rect m1 [expr {-$spine}] [expr {$y - $half}] [expr {$gap + $spine}] [expr {$y + $half}]

    # lanes at the left for nets with tracks in both channels
    set lane_x [expr {$left_x1 - $lead - $clear}]
    set both {}
    foreach entry $tracks {
        lassign $entry net side
        if {$side eq "top"} {
            foreach other $tracks {
                if {[lindex $other 0] eq $net && [lindex $other 1] eq "bottom" && $net ni $both} {
                    lappend both $net
                }
            }
        }
    }
    set width [dict get $rule route_rail]
    foreach net $both {
        lane $net [expr {$lane_x - $width / 2}] $tracks $width
        set lane_x [expr {$lane_x - $width - $clear}]
    }
    set outer_left [expr {$lane_x - $clear}]
    set outer_right [expr {$right_x2 + $lead + 2 * $clear + $half}]

    # DA and DL out to the edges, tracks across the whole width
    out_to_edge $terminal(XSA,OUT) $outer_left [dict get $nets DA] output
    out_to_edge $terminal(XSL,OUT) $outer_right [dict get $nets DL] output
    draw_tracks $tracks $outer_left $outer_right [dict create \
        [dict get $nets CAL] {input signal} [dict get $nets IB] {input signal} \
        [dict get $nets VDDF] {inout power} $vss {inout ground}]
}
"""


def detector_tcl(spice_path, gds_path, top="detector"):
    """Return a Magic Tcl script that draws the detector around the squarer's own GDS.

    The squarer is read from the GDS folder of the detector."""
    ports, elements = library.read_subcircuit(spice_path, top)
    nets = library.check_elements(spice_path, ports, elements, ELEMENTS, PORTS)

    cells = {}
    commands = []
    for name, (kind, _) in ELEMENTS.items():
        if kind == "mim":
            width, length = library.mim_size(spice_path, name, elements[name])
            cell = f"{top}_mim_w{library.size_name(width)}_l{library.size_name(length)}"
            command = f"layout::mim {cell} {passives.MIM_DEVICE} {width:.3f} {length:.3f}"
        elif kind == squarer.XHIGH:
            length = squarer._resistor_length(spice_path, name, elements[name])
            cell = f"{top}_res_l{library.size_name(length)}"
            command = f"layout::resistor {cell} {squarer.XHIGH} {squarer.XHIGH_WIDTH:.3f} {length:.3f}"
        else:
            continue
        cells[name] = cell
        if command not in commands:
            commands.append(command)

    taps = []
    for instance, resistor, capacitors in TAPS:
        for name in (resistor, *capacitors):
            if cells[name + "R"] != cells[name]:
                raise AndrosError(f"{spice_path}: elements {name} and {name}R differ in size, but the copy of "
                                  f"a tap is drawn as its mirror image")
        caps = " ".join(f"{name} {cells[name]}" for name in capacitors)
        taps.append(f"{{{instance} {resistor} {cells[resistor]} {{{caps}}}}}")

    folder = Path(gds_path).parent
    body = [f"layout::read_cell squarer {library.tcl_path(folder / 'squarer.gds')} {{{' '.join(SQUARER_PORTS)}}}",
            *commands]
    pins = " ".join(f"{role} {nets[role]}" for role in PORTS)
    body.append(f"layout::draw_detector squarer {' '.join(taps)} {{{pins}}}")
    return library.assembly_script(top, PROCS, body, Path(gds_path), "detector")


def build(spice_path, gds_path, script_path, cell="detector"):
    gds_path = Path(gds_path).resolve()
    path = gds_path.parent / "squarer.gds"
    if not path.is_file():
        raise AndrosError(f"{path} does not exist, and the detector places it; draw the squarer first")
    script = detector_tcl(spice_path, gds_path, cell)
    return library.run_magic(script, gds_path, script_path, "detector")

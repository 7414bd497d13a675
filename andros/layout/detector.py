from pathlib import Path

from andros import AndrosError, passives
from andros.buffers import DETECTOR_PORTS as PORTS, SQUARER_PORTS
from andros.layout import library, sibuf, squarer

# element, kind and the roles of its nodes; a MIM's top plate comes first
ELEMENTS = {
    "CT": ("mim", ("LT", "L")),
    "CB": ("mim", ("LT", "VSS")),
    "RT": (squarer.XHIGH, ("LT", "VSS", "VSS")),
    "XSA": ("squarer", ("A", "DA", "CAL", "IB", "VDDF", "VSS")),
    "XSL": ("squarer", ("LT", "DL", "CAL", "IB", "VDDF", "VSS")),
}

# XSA stands mirrored to the left of XSL, so that both inputs face the gap
# between them and DA and DL leave at the cell's outer edges. The divider
# stands in the gap below the inputs, XCT over XCB, both mirrored so that
# their top plates lie under XSL's input lead and their bottom plates' metal4
# strips face XSA. A and L leave the gap upward on metal4 to the top edge,
# and XCB's bottom plate goes down on metal4 to the VSS track. XRT stands
# upright under XCB, so that LT runs on straight down to its upper head,
# and its lower head is tied to its own guard ring, which metal1 joins to
# XCB's bottom-plate strip.
PROCS = sibuf.ROUTING + r"""
proc layout::draw_detector {squarer top_cap bottom_cap resistor nets} {
    variable cells
    variable rule
    variable top
    variable far
    setup_routing
    set surround [dict get $rule surround]
    set clear [dict get $rule route_clear]
    set lead [dict get $rule route_lead]
    set half [expr {[dict get $rule route_stack] / 2 + $surround}]
    load $top
    snap internal

    # XSA and the divider, left to right from the gap's left edge at x = 0
    put XSA $squarer [origin $squarer bbox h right 0] 0 h
    box values -$far -$far $far $far
    expand
    foreach port {IN OUT EN IB VDD VSS} {
        set terminal(XSA,$port) [port_terminal XSA $port]
    }
    if {[dict get $terminal(XSA,IN) side] ne "right" || [dict get $terminal(XSA,OUT) side] ne "left"} {
        error "the squarer needs IN on its left edge and OUT on its right"
    }
    lassign [dict get $terminal(XSA,IN) along] in_y1 in_y2
    set in_y [expr {($in_y1 + $in_y2) / 2}]
    set a_x $lead
    set reach 0
    foreach cap [list $top_cap $bottom_cap] {
        lassign [dict get $cells $cap bbox] _ _ bbox_x2
        lassign [dict get $cells $cap top] top_x1 _ top_x2
        set reach [expr {max($reach, $bbox_x2 - $top_x1)}]
        load $cap
        dict set cells $cap strip [measure m4 [expr {$top_x2 + 1}] -$far $far $far]
    }
    load $top
    set plate_x2 [expr {$a_x + $half + $clear + $reach}]
    set lt_x [expr {$plate_x2 - $half}]
    put CT $top_cap [origin $top_cap top h right $plate_x2] \
        [origin $top_cap bbox h top [expr {$in_y - $half - 2 * $clear}]] h
    lassign [part CT bbox] _ ct_y1
    put CB $bottom_cap [origin $bottom_cap top h right $plate_x2] \
        [origin $bottom_cap bbox h top [expr {$ct_y1 - [dict get $rule mim_space]}]] h
    lassign [part CB bbox] _ cb_y1
    put RT $resistor [origin $resistor top 0 centre $lt_x] \
        [origin $resistor bbox 0 top [expr {$cb_y1 - [dict get $rule space]}]]
    set gap [expr {$lt_x + $lead + $clear}]

    # XSL to the right of the gap
    put XSL $squarer [origin $squarer bbox 0 left $gap] 0
    box values -$far -$far $far $far
    expand
    foreach port {IN OUT EN IB VDD VSS} {
        set terminal(XSL,$port) [port_terminal XSL $port]
    }
    lassign [part XSA bbox] left_x1 low _ high
    lassign [part XSL bbox] _ _ right_x2

    # ports on the top and bottom edges, with a VSS track below for XCB
    set leads {}
    foreach name {XSA XSL} {
        foreach {port role} {EN CAL IB IB VDD VDDF VSS VSS} {
            lappend leads [list $terminal($name,$port) [dict get $nets $role]]
        }
    }
    set vss [dict get $nets VSS]
    set supplies [list [dict get $nets VDDF] $vss]
    set tracks [route_channels $leads [dict create bottom [list $vss]] $supplies $low $high]
    set highest $high
    foreach entry $tracks {
        lassign $entry _ _ y width
        set highest [expr {max($highest, $y + $width / 2)}]
    }
    set cell_y2 [expr {$highest + $clear}]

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

    # A up from XSA's input to the top edge
    lassign [lead $terminal(XSA,IN) $in_y $lead] x y
    pile $x $y [dict get $terminal(XSA,IN) level] 4
    trace 4 $x $y $x $cell_y2
    mark [dict get $nets A] m4 [list [expr {$x - $half}] [expr {$cell_y2 - [dict get $rule route_lane]}] \
        [expr {$x + $half}] $cell_y2] input signal

    # LT from XSL's input down over both top plates to XRT's upper head
    lassign [dict get $terminal(XSL,IN) along] in_y1 in_y2
    lassign [lead $terminal(XSL,IN) [expr {($in_y1 + $in_y2) / 2}] [expr {$gap - $lt_x}]] x y
    pile $x $y [dict get $terminal(XSL,IN) level] 4
    lassign [part RT top] _ _ _ head_y2
    set head_y [expr {$head_y2 - $half}]
    pile $x $head_y 1 4
    trace 4 $x $y $x $head_y

    # L up from XCT's bottom plate strip, and XCB's down to the VSS track
    foreach name {CT CB} net [list [dict get $nets L] $vss] {
        lassign [part $name strip] strip_x1 strip_y1 strip_x2 strip_y2
        set x [expr {($strip_x1 + $strip_x2) / 2}]
        if {$name eq "CT"} {
            trace 4 $x [expr {$strip_y2 - $half}] $x $cell_y2
            mark $net m4 [list [expr {$x - $half}] [expr {$cell_y2 - [dict get $rule route_lane]}] \
                [expr {$x + $half}] $cell_y2] input signal
        } else {
            set track ""
            foreach entry $tracks {
                lassign $entry track_net side y
                if {$track_net eq $net && $side eq "bottom"} {set track $y}
            }
            trace 4 $x [expr {$strip_y1 + $half}] $x $track
            pile $x $track 3 4
            set strip_x $x
        }
    }

    # XRT's lower head onto its guard ring and across to XCB's strip
    # The bar runs along the ring's lower side, because the metal1 of the
    # ring's left side stops short of its corners and a bar there would neck.
    lassign [part RT bottom] head_x1 _ head_x2 head_y2
    lassign [side RT bottom] _ ring_y1 _ ring_y2
    rect m1 $head_x1 $ring_y1 $head_x2 $head_y2
    set y [expr {($ring_y1 + $ring_y2) / 2}]
    rect m1 [expr {$strip_x - $half}] [expr {$y - $half}] $head_x2 [expr {$y + $half}]
    pile $strip_x $y 1 4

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
    capacitors = []
    for name in ("CT", "CB"):
        width, length = library.mim_size(spice_path, name, elements[name])
        capacitors.append((f"{top}_mim_w{library.size_name(width)}_l{library.size_name(length)}", width, length))
    resistor_length = squarer._resistor_length(spice_path, "RT", elements["RT"])
    resistor = f"{top}_res_l{library.size_name(resistor_length)}"

    folder = Path(gds_path).parent
    body = [f"layout::read_cell squarer {library.tcl_path(folder / 'squarer.gds')} {{{' '.join(SQUARER_PORTS)}}}"]
    for cell, width, length in dict.fromkeys(capacitors):
        body.append(f"layout::mim {cell} {passives.MIM_DEVICE} {width:.3f} {length:.3f}")
    body.append(f"layout::resistor {resistor} {squarer.XHIGH} {squarer.XHIGH_WIDTH:.3f} {resistor_length:.3f}")
    pins = " ".join(f"{role} {nets[role]}" for role in (*PORTS, "LT"))
    body.append(f"layout::draw_detector squarer {capacitors[0][0]} {capacitors[1][0]} {resistor} {{{pins}}}")
    return library.assembly_script(top, PROCS, body, Path(gds_path), "detector")


def build(spice_path, gds_path, script_path, cell="detector"):
    gds_path = Path(gds_path).resolve()
    path = gds_path.parent / "squarer.gds"
    if not path.is_file():
        raise AndrosError(f"{path} does not exist, and the detector places it; draw the squarer first")
    script = detector_tcl(spice_path, gds_path, cell)
    return library.run_magic(script, gds_path, script_path, "detector")

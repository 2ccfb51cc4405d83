# SIZES
# The sizes come from the schematic at run time: the defaults of the hv_pump
# subcircuit line, the tie resistor and the drive devices.
set schematic cells/hv_pump.spice
set gds_file build/layout/hv_pump.gds

source layout/common.tcl

set handle [open $schematic]
set schematic_lines [split [read $handle] \n]
close $handle
lassign [schematic_values $schematic_lines {^\.subckt\s+hv_pump\s} {wn wp cpump cladder}] wn wp cpump cladder
lassign [schematic_values $schematic_lines {^xra5\s} {w l}] wtie rtie
lassign [schematic_values $schematic_lines {^xmopa1\s} {w l}] wdrive lgate
if {abs($wtie - 0.35) > 1e-6} {
    error "the tie resistor generator draws 0.35 um only, $schematic asks for $wtie"
}
puts "hv_pump: wn $wn wp $wp cpump $cpump cladder $cladder from $schematic"

set stages 6
set series_from 5

# Branch on the upper side of the axis: a in odd stages, b in even ones, so
# that every upper pump capacitor is on PH1 or PH1B and every lower one on PH2
# or PH2B, and the next stage's node that a branch's drive PMOS sit on is the
# lower branch of the next stage.
proc upper {k} { return [expr {$k % 2 ? "a" : "b"}] }
proc lower {k} { return [expr {$k % 2 ? "b" : "a"}] }
proc branch_of {k side} { return [expr {$side > 0 ? [upper $k] : [lower $k]}] }
proc clock_of {k side} {
    if {$k <= 3} {
        return [expr {$side > 0 ? "PH1" : "PH2"}]
    }
    return [expr {$side > 0 ? "PH1B" : "PH2B"}]
}

# HELPERS
# Coordinates are in um. Shapes of a side are drawn once, with y mirrored for
# the lower side, so the two branches of a stage match.
set origin 0.0
set mirror 1

proc rect {layer x1 y1 x2 y2} {
    global origin mirror
    set xa [expr {$origin + min($x1, $x2)}]
    set xb [expr {$origin + max($x1, $x2)}]
    set ya [expr {$mirror * $y1}]
    set yb [expr {$mirror * $y2}]
    box values [um $xa] [um [expr {min($ya, $yb)}]] [um $xb] [um [expr {max($ya, $yb)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y half} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal painted over a contact replaces it, so contacts are painted last.
set contacts {}
proc contact {type x1 y1 x2 y2} {
    global contacts origin mirror
    lappend contacts [list $type $origin $mirror $x1 $y1 $x2 $y2]
}

proc paint_contacts {} {
    global contacts origin mirror
    foreach item $contacts {
        lassign $item type origin mirror x1 y1 x2 y2
        rect $type $x1 $y1 $x2 $y2
    }
    set contacts {}
    set origin 0.0
    set mirror 1
}

proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    pad metal1 $x $y 0.19
    pad metal2 $x $y 0.19
    contact via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    pad metal2 $x $y 0.25
    pad metal3 $x $y 0.25
    contact via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    contact via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# From metal2 up to metal4.
proc stack {x y} {
    via2 $x $y
    via3 $x $y
}

proc place {cell x y {orientation 0}} {
    global origin mirror
    # Orientation seen in the mirror
    if {$mirror < 0} {
        set orientation [dict get {0 v v 0 h 180 180 h 90 90v 90v 90} $orientation]
    }
    box values [um [expr {$origin + $x}]] [um [expr {$mirror * $y}]] [um [expr {$origin + $x}]] [um [expr {$mirror * $y}]]
    getcell $cell $orientation child 0 0
}

proc net_label {name layer x y {port 0}} {
    global origin mirror
    set xa [expr {$origin + $x}]
    set ya [expr {$mirror * $y}]
    box values [um [expr {$xa - 0.1}]] [um [expr {$ya - 0.1}]] [um [expr {$xa + 0.1}]] [um [expr {$ya + 0.1}]]
    label $name c $layer
    if {$port} {
        port make
    }
}

proc generate {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
}

# DEVICE CELLS
# A switch has its gate contact on the far side of the axis, so its drain and
# source run towards the axis. A drive device has its gate on the axis side
# and its drain and source running away from it, except the drive PMOS above
# a deep n-well, whose gates face away from it.
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
generate hv_pump_nswitch $nmos [list w $wn l $lgate topc 1 botc 0]
generate hv_pump_pswitch $pmos [list w $wp l $lgate topc 1 botc 0]
generate hv_pump_ndrive $nmos [list w $wdrive l $lgate topc 0 botc 1]
generate hv_pump_pdrive $pmos [list w $wdrive l $lgate topc 0 botc 1]
generate hv_pump_prail $pmos [list w $wdrive l $lgate topc 1 botc 0]

set mos_cells {hv_pump_nswitch hv_pump_pswitch hv_pump_ndrive hv_pump_pdrive hv_pump_prail}
foreach cell $mos_cells {
    set channel [expr {[string match *_n* $cell] ? "mvnfet" : "mvpfet"}]
    set chan($cell) [extent $cell $channel]
    set gate($cell) [extent $cell pc]
    set tap($cell) [extent $cell "mvpsd,mvpsc,mvnsd,mvnsc"]
    set cellbox($cell) [extent $cell cell]
    if {$channel eq "mvpfet"} {
        set well($cell) [extent $cell nwell]
    }
}

# CAPACITOR CELLS
# Sides from the kit's 2 fF/um2 and 0.15 um edge growth, as in the schematic.
# The generator puts the bottom plate's contact strip on the right.
set mim_side [on_grid [expr {sqrt($cpump / 2e-15) - 0.15}]]
set mim_side2 [on_grid [expr {sqrt(2 * $cpump / 2e-15) - 0.15}]]
set ladder_side [on_grid [expr {sqrt($cladder / 2e-15) - 0.15}]]
set mim sky130_fd_pr__cap_mim_m3_1
generate hv_pump_capacitor $mim [list w $mim_side l $mim_side]
generate hv_pump_half $mim [list w $mim_side2 l $mim_side2]
generate hv_pump_ladder $mim [list w $ladder_side l $ladder_side]
foreach cell {hv_pump_capacitor hv_pump_half hv_pump_ladder} {
    set plate($cell) [extent $cell mimcap]
    set cellbox($cell) [extent $cell cell]
    set strip($cell) [extent $cell via3]
}
# Centre of the via3 column of the bottom plate's strip, from the plate's
# right edge.
proc strip_offset {cell} {
    global plate strip
    return [expr {0.5 * ([lindex $strip($cell) 0] + [lindex $strip($cell) 2]) - [lindex $plate($cell) 2]}]
}

# LOCAL GEOMETRY
# x is from the left edge of the stage's deep n-well, y from the axis.
proc bottom {cell} { global chan; return [lindex $chan($cell) 1] }
proc top {cell} { global chan; return [lindex $chan($cell) 3] }
proc strip {cell} { global chan; return [expr {[lindex $chan($cell) 2] + 0.145}] }
proc gate_y {cell} { global gate; return [expr {([lindex $gate($cell) 1] + [lindex $gate($cell) 3]) / 2.0}] }

set tap_half [lindex $tap(hv_pump_nswitch) 2]
set tap_pitch [expr {2 * $tap_half + 0.4}]
# Inside the deep n-well, left to right: the output switch's on device, the
# input switch and its off device in the p-well, then in the n-well the slot
# of the output switch's off device (used in stage 6 only) and the output
# switch.
set x_mon [on_grid [expr {1.03 + 0.05 + [lindex $cellbox(hv_pump_ndrive) 2]}]]
set x_mn [on_grid [expr {$x_mon + $tap_pitch}]]
set x_mgn [on_grid [expr {$x_mn + $tap_pitch}]]
set x_mop [on_grid [expr {$x_mgn + 2 * $tap_half + 0.8}]]
set x_mp [on_grid [expr {$x_mop + $tap_pitch}]]
set well_width [on_grid [expr {$x_mp + 2.3}]]

# Spines of the stage's two nodes, left of the deep n-well: the upper node's
# and the lower node's. The next-stage rail of the previous stage's drive
# PMOS comes down between them.
set x_up -1.6
set x_lo -3.1
set x_rail -2.35
# The previous stage's output, up to its drive PMOS gates.
set x_out -4.5

set y_ta 0.85
set y_d0 1.6
set width_wide 0.7
set width_track 0.3

# Gate pads and far tracks: the output switch gate, the input switch gate,
# and the partner node.
proc pad_y {cell {y0 ""}} {
    global y_d0
    if {$y0 eq ""} {
        set y0 $y_d0
    }
    return [on_grid [expr {$y0 + [gate_y $cell] - [bottom $cell]}]]
}
set y_fp [on_grid [expr {max([pad_y hv_pump_nswitch], [pad_y hv_pump_pswitch]) + 0.08}]]
set y_fg [on_grid [expr {$y_fp + 0.6}]]
set y_fb [on_grid [expr {$y_fg + 0.6}]]

# Deep n-well half height: the NMOS switch clear of the 1.03 um of n-well
# inside the deep n-well edge, and the PMOS switch's guard ring clear of the
# ring's taps.
proc cell_top {cell} {
    global y_d0 cellbox
    return [expr {$y_d0 + [lindex $cellbox($cell) 3] - [bottom $cell]}]
}
set well_half [on_grid [expr {max([cell_top hv_pump_nswitch] + 1.08, [cell_top hv_pump_pswitch] + 0.6, $y_fb + 0.6)}]]

# Drive PMOS of stages 1 to 4 beyond the deep n-well, their n-well 4.5 um
# clear of it (nwell.7), with their next-stage rail below them and their
# gate track above.
set y_rail [on_grid [expr {$well_half + 1.5}]]
set y_q [on_grid [expr {$well_half + 4.55 - [lindex $well(hv_pump_prail) 1]}]]
set y_pad_q [on_grid [expr {$y_q + [gate_y hv_pump_prail]}]]
set y_gate [on_grid [expr {$y_pad_q + 0.08}]]
# They stand over the empty slot, through which their drains come down to the
# gate tracks.
set x_q1 [on_grid [expr {$x_mop - 0.5 * $tap_pitch + [strip hv_pump_prail]}]]
set x_q2 [on_grid [expr {$x_q1 + $tap_pitch}]]

# Ladder capacitor over the deep n-well, turned so that its strip faces the
# spines, and the stack of its top plate right of it.
set ladder_left 0.8
set x_ladder_stack [on_grid [expr {$ladder_left + $ladder_side + 1.64}]]
# Stage pitch in the device row: the ladder's stack clear of the next stage's
# output riser.
set block_pitch [on_grid [expr {max($well_width + 6.3, $x_ladder_stack + 0.25 + 0.14 + 0.19 - $x_out)}]]

# Drive PMOS of stage 5, in the device row between stages 5 and 6, their two
# n-wells 2 um apart across the axis (nwell.8).
set y_d5 [on_grid [expr {1.0 - [lindex $well(hv_pump_pdrive) 1] + [bottom hv_pump_pdrive]}]]

# DEVICES AND WIRES OF ONE SIDE
# A device placed with its channel from y0 up. Each of its strips and its gate
# runs to the track at the y given, or stays local for "".
proc device {cell x left right gate_track {y0 ""}} {
    global y_d0
    if {$y0 eq ""} {
        set y0 $y_d0
    }
    place $cell $x [expr {$y0 - [bottom $cell]}]
    set top [expr {$y0 + [top $cell] - [bottom $cell]}]
    set offset [strip $cell]
    foreach {x_strip y} [list [expr {$x - $offset}] $left [expr {$x + $offset}] $right] {
        if {$y eq ""} {
            continue
        }
        if {$y < $y0} {
            vwire metal1 $x_strip $y $y0 0.23
        } else {
            vwire metal1 $x_strip $top $y 0.23
        }
        via1 $x_strip $y
    }
    set y_pad [pad_y $cell $y0]
    if {$gate_track > $y_pad} {
        rect metal1 [expr {$x - 0.19}] [expr {$y_pad - 0.115}] [expr {$x + 0.19}] [expr {$gate_track + 0.19}]
    } else {
        rect metal1 [expr {$x - 0.19}] [expr {$gate_track - 0.19}] [expr {$x + 0.19}] [expr {$y_pad + 0.115}]
    }
    via1 $x $gate_track
}

# Source tied to the device's own guard ring, which is its body tap.
proc body_tie {x y_mid direction} {
    set inner [expr {$x + $direction * 0.4}]
    set outer [expr {$x + $direction * 1.05}]
    rect locali $inner [expr {$y_mid - 0.15}] $outer [expr {$y_mid + 0.15}]
}

# One side of stage k's devices, with origin at the deep n-well's left edge.
# The own node's track runs to the own spine, the partner's to the other.
proc side_devices {k} {
    global x_mon x_mn x_mgn x_mop x_mp x_up x_lo x_rail y_ta y_d0 y_fp y_fg y_fb
    global width_track mirror stages wn wp wdrive tap_half
    set last [expr {$k == $stages}]
    set own [expr {$mirror > 0 ? $x_up : $x_lo}]
    set other [expr {$mirror > 0 ? $x_lo : $x_up}]

    # Switches: input from the axis, output to the axis
    device hv_pump_nswitch $x_mn $y_ta 0 [expr {$last ? $y_fb : $y_fg}]
    device hv_pump_pswitch $x_mp $y_ta 0 $y_fp
    # Output switch drive NMOS, source on the partner node
    device hv_pump_ndrive $x_mon $y_fb $y_fp $y_ta
    if {$last} {
        # Output switch drive PMOS, source tied to its guard ring
        device hv_pump_pdrive $x_mop $y_fp "" $y_ta
    } else {
        # Input switch drive NMOS, gate on the stage output
        device hv_pump_ndrive $x_mgn $y_fb $y_fg 0
    }

    # Tracks: own node, partner node, output switch gate, input switch gate.
    # The partner track reaches past the rail riser between the spines.
    set strip_n [strip hv_pump_ndrive]
    set strip_p [strip hv_pump_pswitch]
    hwire metal2 [expr {$own - 0.25}] [expr {$x_mp - $strip_p + 0.19}] $y_ta $width_track
    stack $own $y_ta
    set partner_end [expr {$last ? $x_mn : $x_mgn - $strip_n}]
    hwire metal2 [expr {min($other, $x_rail) - 0.25}] [expr {$partner_end + 0.19}] $y_fb $width_track
    stack $other $y_fb
    hwire metal2 [expr {$x_mon + $strip_n - 0.19}] [expr {$x_mp + 0.19}] $y_fp $width_track
    if {!$last} {
        hwire metal2 [expr {$x_mn - 0.19}] [expr {$x_mgn + $strip_n + 0.19}] $y_fg $width_track
    }

    # Body ties, and guard rings of one body joined
    set mid_n [expr {$y_d0 + 0.5 * $wn}]
    set mid_p [expr {$y_d0 + 0.5 * $wp}]
    set mid_d [expr {$y_d0 + 0.5 * $wdrive}]
    body_tie $x_mp $mid_p 1
    body_tie $x_mn $mid_n 1
    rect locali [expr {$x_mon + 1.0}] [expr {$mid_d - 0.15}] [expr {$x_mn - 1.0}] [expr {$mid_d + 0.15}]
    if {$last} {
        body_tie $x_mop $mid_d 1
        rect locali [expr {$x_mop + 1.0}] [expr {$mid_d - 0.15}] [expr {$x_mp - 1.0}] [expr {$mid_d + 0.15}]
    } else {
        rect locali [expr {$x_mn + 1.0}] [expr {$mid_d - 0.15}] [expr {$x_mgn - 1.0}] [expr {$mid_d + 0.15}]
    }
}

# One side of the drive PMOS of stage k < 5 above its deep n-well: the output
# switch's off device, gate on the own node, and the input switch's on
# device, gate on the stage output. Both sit on the next stage's node, which
# their sources take from the rail track.
proc side_rail_pmos {x_next} {
    global x_q1 x_q2 x_mgn x_up x_lo x_out x_rail y_q y_pad_q y_gate y_rail y_fp y_fg width_track mirror
    set strip_q [strip hv_pump_prail]
    set bottom_q [expr {$y_q + [bottom hv_pump_prail]}]
    set own [expr {$mirror > 0 ? $x_up : $x_lo}]
    foreach x [list $x_q1 $x_q2] y_drain [list $y_fp $y_fg] {
        place hv_pump_prail $x $y_q
        vwire metal1 [expr {$x - $strip_q}] $y_drain $bottom_q 0.23
        via1 [expr {$x - $strip_q}] $y_drain
        vwire metal1 [expr {$x + $strip_q}] $y_rail $bottom_q 0.23
        via1 [expr {$x + $strip_q}] $y_rail
        rect metal1 [expr {$x - 0.19}] [expr {$y_pad_q - 0.115}] [expr {$x + 0.19}] [expr {$y_gate + 0.19}]
        via1 $x $y_gate
        set y_mid [expr {$y_q + 0.5 * ([bottom hv_pump_prail] + [top hv_pump_prail])}]
        body_tie $x $y_mid 1
    }
    # The input switch track runs on to the second drain.
    hwire metal2 $x_mgn [expr {$x_q2 - $strip_q + 0.19}] $y_fg $width_track
    # Rail: both sources, on to the next stage's riser
    hwire metal2 [expr {$x_q1 + $strip_q - 0.19}] [expr {$x_next + 0.15}] $y_rail $width_track
    # Gates: the own node from the own spine, the stage output from the riser
    hwire metal2 [expr {$own - 0.25}] [expr {$x_q1 + 0.19}] $y_gate $width_track
    stack $own $y_gate
    hwire metal2 [expr {$x_q2 - 0.19}] [expr {$x_next + $x_out - $x_rail + 0.19}] $y_gate $width_track
}

# One side of the drive PMOS of stage 5, in the device row right of its deep
# n-well, wired like the devices inside it: gates on the own node and on the
# stage output, drains on the gate tracks, sources on the partner track of
# stage 6, which carries the next stage's node of this side.
proc side_row_pmos {x_p1 x_end} {
    global y_d5 y_ta y_fp y_fg y_fb width_track tap_pitch wdrive
    set x_p2 [on_grid [expr {$x_p1 + $tap_pitch}]]
    set strip_q [strip hv_pump_pdrive]
    device hv_pump_pdrive $x_p1 $y_fp $y_fb $y_ta $y_d5
    device hv_pump_pdrive $x_p2 $y_fg $y_fb 0 $y_d5
    set mid [expr {$y_d5 + 0.5 * $wdrive}]
    body_tie $x_p1 $mid 1
    body_tie $x_p2 $mid 1
    hwire metal2 [expr {$x_p1 + $strip_q - 0.19}] $x_end $y_fb $width_track
}

# FLOOR PLAN
# The six stages stand in a row along the axis. The devices of a stage sit in
# its deep n-well with a ladder capacitor over them. Its pump capacitors lie
# above (upper branch) and below (lower branch), two series halves a branch in
# stages 5 and 6. The spines of a stage's two nodes run down left of its deep
# n-well, under its capacitors.
proc plate_left {cell} { global plate cellbox; return [expr {[lindex $plate($cell) 0] - [lindex $cellbox($cell) 0]}] }
proc plate_width {cell} { global plate; return [expr {[lindex $plate($cell) 2] - [lindex $plate($cell) 0]}] }
proc cell_width {cell} { global cellbox; return [expr {[lindex $cellbox($cell) 2] - [lindex $cellbox($cell) 0]}] }

set cap_gap 1.2
set pair_gap 3.2
set single_pitch [on_grid [expr {max([cell_width hv_pump_capacitor] + $cap_gap, $block_pitch)}]]

# Plate left edges in x: stages 1 to 4, then the node and clock halves of
# stages 5 and 6. Each stage's spines lie 0.3 um inside its plate.
set spine_inset [expr {0.3 - $x_lo + 0.2}]
for {set k 1} {$k < $series_from} {incr k} {
    set cap_x($k) [expr {($k - 1) * $single_pitch}]
    set column($k) [on_grid [expr {$cap_x($k) + $spine_inset}]]
}
set half_pitch [expr {[plate_width hv_pump_half] + $pair_gap}]
set node_x(5) [on_grid [expr {$cap_x(4) + [plate_width hv_pump_capacitor] + ([cell_width hv_pump_capacitor] - [plate_width hv_pump_capacitor] - [plate_left hv_pump_capacitor]) + $cap_gap + [plate_left hv_pump_half]}]]
set column(5) [on_grid [expr {max($node_x(5) + $spine_inset, $column(4) + $block_pitch)}]]
set clock_x(5) [on_grid [expr {$node_x(5) + $half_pitch}]]
# Stage 5's drive PMOS, 4.5 um clear of both deep n-wells
set x_p1 [on_grid [expr {$column(5) + $well_width + 4.55 - [lindex $well(hv_pump_pdrive) 0]}]]
set x_p2 [on_grid [expr {$x_p1 + $tap_pitch}]]
set column6_min [on_grid [expr {max($column(5) + $block_pitch, $x_p2 + [lindex $well(hv_pump_pdrive) 2] + 4.55)}]]
set half_cell_right [expr {[cell_width hv_pump_half] - [plate_left hv_pump_half]}]
# Stage 6's spines under its node half, its deep n-well under its clock half
set node_x(6) [on_grid [expr {max($clock_x(5) + $half_cell_right + $cap_gap + [plate_left hv_pump_half], $column6_min - 1.3 - $mim_side2)}]]
set column(6) [on_grid [expr {$node_x(6) + $mim_side2 + 1.3}]]
set clock_x(6) [on_grid [expr {$node_x(6) + $half_pitch}]]

# Levels in y, upper side. Every plate keeps 1.34 um from the metal3 of the
# stacks and of the ladders below it (capm.11).
set y_h0 [on_grid [expr {max([lindex $cellbox(hv_pump_ladder) 3] + 1.34, $y_fb + 0.25 + 1.34)}]]
set y_s0 [on_grid [expr {max($y_h0, $y_gate + 0.25 + 1.34)}]]

# TIE RESISTORS
# Each series middle node is tied by one snake of the generator, its fingers
# turned to run under the capacitors of stages 5 and 6, two side by side on
# each side of the axis. Every device is an instance of the kit's behavioural
# model, slow to simulate, so each tie is one device and not a chain of
# straight segments.
set resistor sky130_fd_pr__res_xhigh_po_0p35
generate hv_pump_probe $resistor {w 0.35 l 10 nx 3 snake 1 hv_guard 1}
set overhead [expr {[lindex [extent hv_pump_probe cell] 3] * 2 - 10}]
# The snakes' thick oxide marker lies beyond their guard rings, by
# tap_margin along the fingers and side_margin across them, and keeps
# 0.75 um from the markers of the deep n-well rings (hvi.2a).
set tap_margin [expr {[lindex [extent hv_pump_probe cell] 3] - [lindex [extent hv_pump_probe "mvpsd,mvpsc"] 3]}]
set side_margin [expr {[lindex [extent hv_pump_probe cell] 2] - [lindex [extent hv_pump_probe "mvpsd,mvpsc"] 2]}]
set x_tie_left [expr {max($node_x(5) + 0.5, $column(4) + $well_width + 0.55 + 0.75 + $tap_margin)}]
set x_tie_right [expr {$node_x(6) + $mim_side2 - 0.5}]
# The two snakes of a side stand 0.4 um apart, guard ring to guard ring.
set room [expr {0.5 * ($x_tie_right - $x_tie_left + 2 * $tap_margin) - $overhead}]
set fingers [expr {int(ceil($rtie / $room))}]
if {$fingers % 2 == 0} {
    incr fingers
}
# Magic extracts a snake 1.2 um longer than its fingers and 0.13 um longer
# for each bend, so the fingers are shortened to extract rtie. The generator
# centres each finger, so its length is rounded to 10 nm. With an odd number
# of 5 nm steps its ends fell off the grid, and it extracted 1.2 um more.
set finger [expr {round(($rtie - 1.2 - 0.13 * ($fingers - 1)) / $fingers * 100.0) / 100.0}]
generate hv_pump_tie $resistor [list w 0.35 l $finger nx $fingers snake 1 hv_guard 1]
set body(hv_pump_tie) [extent hv_pump_tie xpres]
set head(hv_pump_tie) [extent hv_pump_tie xpc]
set tap(hv_pump_tie) [extent hv_pump_tie "mvpsd,mvpsc"]
set cellbox(hv_pump_tie) [extent hv_pump_tie cell]
# Turned 90, the guard ring's half length lies along x and its half width
# along y.
set tie_length [expr {[lindex $tap(hv_pump_tie) 3]}]
set tie_width [expr {[lindex $tap(hv_pump_tie) 2]}]
set x_tie(5) [on_grid [expr {$x_tie_left + $tie_length}]]
set x_tie(6) [on_grid [expr {$x_tie(5) + 2 * $tie_length + 0.4}]]
set y_tie [on_grid [expr {$well_half + 0.55 + 0.75 + $side_margin + $tie_width}]]
# The shield strip under the clock track, 0.75 um above the snakes' marker.
set y_strip [on_grid [expr {$y_tie + $tie_width + $side_margin + 0.75}]]
set y_head [on_grid [expr {$y_tie + 0.415 * ($fingers - 1)}]]

# Top of the plates: the tallest of the halves, the singles and the
# resistors with the buses and the clock track above them.
set y_top [on_grid [expr {max($y_h0 + $mim_side2, $y_s0 + $mim_side, $y_strip + 0.9)}]]
set y_clock [on_grid [expr {$y_top - 0.5}]]
# The buses of s2 and s3 meet the upper ends of the tie resistors.
set y_bus(s2) $y_head
set y_bus(s3) [on_grid [expr {$y_head - 0.8}]]
set y_ring [on_grid [expr {$y_top + 1.4}]]

proc stage_node {k} {
    global stages
    if {$k == 0} {
        return VDD
    }
    if {$k == $stages} {
        return HV
    }
    return s$k
}

# Place a capacitor cell with its plate's lower left corner at x, y.
proc capacitor {cell x y {orientation 0}} {
    global plate
    if {$orientation eq "h"} {
        place $cell [expr {$x + [lindex $plate($cell) 2]}] [expr {$y - [lindex $plate($cell) 1]}] h
    } else {
        place $cell [expr {$x - [lindex $plate($cell) 0]}] [expr {$y - [lindex $plate($cell) 1]}]
    }
}

# Tie resistor centred at x, y. Turned 90, the snake runs from the left end
# of its highest finger to the right end of its lowest, which are its
# terminals, 0.83 um apart finger to finger. Returns both terminals and a
# point on the top of its guard ring.
proc tie_resistor {x y} {
    global body head tap fingers
    place hv_pump_tie $x $y 90
    set body_end [lindex $body(hv_pump_tie) 3]
    set head_end [lindex $head(hv_pump_tie) 3]
    set x_head [expr {0.5 * ($head_end + $body_end)}]
    set y_outer [expr {0.415 * ($fingers - 1)}]
    set y_guard [expr {$y + [lindex $tap(hv_pump_tie) 2] - 0.085}]
    # The snake's heads have local interconnect only.
    foreach {x_end y_end} [list [expr {$x - $x_head}] [expr {$y + $y_outer}] [expr {$x + $x_head}] [expr {$y - $y_outer}]] {
        rect metal1 [expr {$x_end - 1.0}] [expr {$y_end - 0.175}] [expr {$x_end + 1.0}] [expr {$y_end + 0.175}]
        contact mcon [expr {$x_end - 0.9}] [expr {$y_end - 0.085}] [expr {$x_end + 0.9}] [expr {$y_end + 0.085}]
    }
    return [list [expr {$x - $x_head}] [expr {$y + $y_outer}] [expr {$x + $x_head}] [expr {$y - $y_outer}] $y_guard]
}

# STAGES
load hv_pump -silent
set strip_n [strip hv_pump_ndrive]
set strip_p [strip hv_pump_pswitch]
set strip_s [strip hv_pump_nswitch]
for {set k 1} {$k <= $stages} {incr k} {
    set origin $column($k)
    set last [expr {$k == $stages}]
    foreach side {1 -1} {
        set mirror $side
        side_devices $k
        if {$k < $series_from} {
            set next [expr {$column([expr {$k + 1}]) - $origin}]
            side_rail_pmos [expr {$next + $x_rail}]
        }
        set own [expr {$side > 0 ? $x_up : $x_lo}]
        set node [branch_of $k $side]$k
        if {!$last} {
            net_label g$node metal2 [expr {$x_mgn + $strip_n}] $y_fg
        }
        net_label gp$node metal2 [expr {$x_mon + $strip_n}] $y_fp

        # Spine from the capacitor down to the partner's track
        set y_plate [expr {$k < $series_from ? $y_top - $mim_side : $y_top - $mim_side2}]
        vwire metal4 $own [expr {-$y_fb - 0.25}] [expr {$y_plate + 1.0}] 0.4
        net_label $node metal4 $own [expr {$y_fb + 1.0}]
    }
    set mirror 1

    # Wells: the PMOS n-well joins the deep n-well's ring
    set p_well_left [expr {$x_mop + [lindex $well(hv_pump_pdrive) 0]}]
    rect nwell $p_well_left [expr {-$well_half}] $well_width $well_half
    box values [um $origin] [um [expr {-$well_half}]] [um [expr {$origin + $well_width}]] [um $well_half]
    sky130::mvdeep_nwell_draw
    foreach side {1 -1} {
        set mirror $side
        set y_mid [expr {$y_d0 + 0.5 * $wp}]
        rect locali [expr {$x_mp + 1.0}] [expr {$y_mid - 0.15}] [expr {$well_width + 0.03}] [expr {$y_mid + 0.15}]
    }
    set mirror 1

    # Ladder over the devices: bottom plate on the stage input through its
    # strip, top plate on the stage output through a stack right of it
    capacitor hv_pump_ladder $ladder_left [expr {-0.5 * $ladder_side}] h
    via2 [expr {$ladder_left - [strip_offset hv_pump_ladder]}] 0
    rect metal4 [expr {$ladder_left + $ladder_side - 1.0}] -0.4 [expr {$x_ladder_stack + 0.25}] 0.4
    stack $x_ladder_stack 0

    # Axis: the stage output from the input switch's drive NMOS on, to the
    # next stage's input switch or to the HV port
    set start [expr {($last ? $x_mp - $strip_p : $x_mgn) - 0.19}]
    if {$last} {
        set end [expr {$x_ladder_stack + 3.0}]
    } else {
        set end [expr {$column([expr {$k + 1}]) - $origin + $x_mn + $strip_s + 0.19}]
    }
    hwire metal2 $start $end 0 $width_wide
    if {!$last} {
        net_label [stage_node $k] metal2 [expr {$x_ladder_stack + 1.0}] 0
    }
}
set origin 0.0

# Stage 1's input from the VDD port
set x_edge_left [expr {$cap_x(1) - [plate_left hv_pump_capacitor] - 1.0}]
hwire metal2 [expr {$x_edge_left - 2.0}] [expr {$column(1) + $x_mn + $strip_s + 0.19}] 0 $width_wide

# BETWEEN STAGES
# The drive PMOS of stages 1 to 4 take their gate from the stage output on a
# riser left of the next stage's spines, and their rail from the next
# stage's partner track through the riser between the spines. The risers of
# s2 and s3 go on to the buses of the tie resistors.
for {set k 1} {$k < $series_from} {incr k} {
    set next [expr {$k + 1}]
    set x_riser [expr {$column($next) + $x_out}]
    set x_rail_riser [expr {$column($next) + $x_rail}]
    foreach side {1 -1} {
        set mirror $side
        set node [stage_node $k]
        set y_riser_top [expr {[info exists y_bus($node)] ? $y_bus($node) : $y_gate}]
        vwire metal1 $x_riser 0 [expr {$y_riser_top + 0.19}] 0.3
        via1 $x_riser 0
        via1 $x_riser $y_gate
        if {$y_riser_top != $y_gate} {
            via1 $x_riser $y_riser_top
        }
        vwire metal2 $x_rail_riser [expr {$y_fb - 0.15}] [expr {$y_rail + 0.15}] $width_track
    }
    set mirror 1
}

# Stage 5's drive PMOS
foreach side {1 -1} {
    set mirror $side
    set x_end [expr {$column(6) + ($side > 0 ? $x_lo : $x_up) + 0.25}]
    side_row_pmos $x_p1 $x_end
    # Its drain and gate tracks from stage 5
    set origin $column(5)
    hwire metal2 [expr {$x_mp - $strip_p}] [expr {$x_p1 - $column(5) + 0.19}] $y_ta $width_track
    hwire metal2 [expr {$x_mp}] [expr {$x_p1 - $column(5) - [strip hv_pump_pdrive] + 0.19}] $y_fp $width_track
    hwire metal2 [expr {$x_mgn}] [expr {$x_p2 - $column(5) - [strip hv_pump_pdrive] + 0.19}] $y_fg $width_track
    set origin 0.0
}
set mirror 1
# One n-well a side for stage 5's drive PMOS
foreach side {1 -1} {
    set mirror $side
    rect nwell [expr {$x_p1 + [lindex $well(hv_pump_pdrive) 0]}] [expr {$y_d5 - [bottom hv_pump_pdrive] + [lindex $well(hv_pump_pdrive) 1]}] \
        [expr {$x_p2 + [lindex $well(hv_pump_pdrive) 2]}] [expr {$y_d5 - [bottom hv_pump_pdrive] + [lindex $well(hv_pump_pdrive) 3]}]
}
set mirror 1

# PUMP CAPACITORS
# Each upper plate sits on PH1 or PH1B, each lower one on PH2 or PH2B. The
# clock track runs under the top edge of its row and reaches each plate
# through its strip. In a series pair the node half's strip faces the clock
# half, and a met4 bridge joins it to the clock half's top plate.
set clock_strips {}
foreach side {1 -1} {
    set mirror $side
    for {set k 1} {$k < $series_from} {incr k} {
        capacitor hv_pump_capacitor $cap_x($k) [expr {$y_top - $mim_side}]
        set x_strip [expr {$cap_x($k) + $mim_side + [strip_offset hv_pump_capacitor]}]
        via2 $x_strip $y_clock
        lappend clock_strips [clock_of $k $side] $side $x_strip
    }
    for {set k $series_from} {$k <= $stages} {incr k} {
        set y_plate [expr {$y_top - $mim_side2}]
        capacitor hv_pump_half $node_x($k) $y_plate
        capacitor hv_pump_half $clock_x($k) $y_plate
        set bridge_centre [expr {$node_x($k) + $mim_side2 + 2.7}]
        set y_mid [expr {$y_plate + 0.5 * $mim_side2}]
        rect metal4 [expr {$bridge_centre - 1.5}] [expr {$y_mid - 2.0}] [expr {$bridge_centre + 1.5}] [expr {$y_mid + 2.0}]
        net_label [branch_of $k $side]${k}m metal4 $bridge_centre $y_mid
        set x_strip [expr {$clock_x($k) + $mim_side2 + [strip_offset hv_pump_half]}]
        via2 $x_strip $y_clock
        lappend clock_strips [clock_of $k $side] $side $x_strip
    }
}
set mirror 1

# CLOCKS
# PH1 and PH2 from the left edge to stage 3, PH1B and PH2B from stage 4 to
# the right edge.
set x_edge_right [expr {max($clock_x(6) + $half_cell_right, $column(6) + $x_ladder_stack + 0.5) + 1.0}]
foreach {name side} {PH1 1 PH2 -1 PH1B 1 PH2B -1} {
    set xs {}
    foreach {clock s x} $clock_strips {
        if {$clock eq $name} {
            lappend xs $x
        }
    }
    set xs [lsort -real $xs]
    set mirror $side
    if {[string match *B $name]} {
        set x1 [lindex $xs 0]
        set x2 $x_edge_right
        set x_port [expr {$x2 - 0.3}]
    } else {
        set x1 $x_edge_left
        set x2 [lindex $xs end]
        set x_port [expr {$x1 + 0.3}]
    }
    hwire metal2 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y_clock 0.6
    net_label $name metal2 $x_port $y_clock 1
}
set mirror 1

# TIE RESISTORS OF BOTH SIDES
# Stage 5's resistor runs from the s2 bus at its upper left end to the middle
# node at its lower right end, through the node half's strip, stage 6's from
# the s3 bus to its middle node the same way.
foreach side {1 -1} {
    set mirror $side
    foreach k {5 6} bus {s2 s3} {
        lassign [tie_resistor $x_tie($k) $y_tie] x1 y1 x2 y2 guard
        # Bus end
        via1 $x1 $y1
        vwire metal2 $x1 $y1 [expr {$y_bus($bus) + 0.15}] $width_track
        set x_from($bus,$side) $x1
        # Middle node through the strip of the node half
        set x_strip [expr {$node_x($k) + $mim_side2 + [strip_offset hv_pump_half]}]
        set y_via [expr {max($y2, $y_top - $mim_side2 + 0.5)}]
        via1 $x2 $y2
        vwire metal2 $x2 $y2 $y_via $width_track
        hwire metal2 [expr {min($x2, $x_strip) - 0.15}] [expr {max($x2, $x_strip) + 0.15}] $y_via $width_track
        via2 $x_strip $y_via
        # Guard ring to the substrate ring
        foreach x [list [expr {$x_tie($k) - 2.0}] [expr {$x_tie($k) + 2.0}]] {
            pad metal1 $x $guard 0.15
            contact mcon [expr {$x - 0.085}] [expr {$guard - 0.085}] [expr {$x + 0.085}] [expr {$guard + 0.085}]
            vwire metal1 $x $guard $y_ring 0.3
        }
    }
    # Buses from the risers of s2 and s3
    foreach bus {s2 s3} k {3 4} {
        set x_riser [expr {$column($k) + $x_out}]
        hwire metal2 [expr {$x_riser - 0.19}] [expr {$x_from($bus,$side) + 0.15}] $y_bus($bus) $width_track
    }
}
set mirror 1

# SHIELD
# PH1B and PH2B carry one half more plate and a longer track than PH1 and
# PH2. The clock halves of stage 6 and the track of each second-pair clock
# lie over an n-well on HV, joined to stage 6's deep n-well ring, so that all
# four clocks couple as much to the substrate.
foreach side {1 -1} {
    set mirror $side
    rect nwell [expr {$column(6) - 0.55}] $well_half \
        [expr {max($column(6) + $well_width + 0.55, $clock_x(6) + $mim_side2 + 2.5)}] [expr {$y_top + 0.9}]
    rect nwell [expr {$cap_x(4) + $mim_side}] $y_strip [expr {$column(6)}] [expr {$y_top + 0.9}]
    # A tap bar along the strip: Magic checks a well's taps within a window,
    # and the strip's far end lies beyond it.
    set x1 [expr {$cap_x(4) + $mim_side + 1.0}]
    set x2 [expr {$column(6) - 2.0}]
    set y_tap [expr {$y_top - 0.1}]
    rect mvnsc $x1 [expr {$y_tap - 0.21}] $x2 [expr {$y_tap + 0.21}]
    rect locali [expr {$x1 - 0.08}] [expr {$y_tap - 0.21}] [expr {$x2 + 0.08}] [expr {$y_tap + 0.21}]
    rect mvnsd [expr {$x1 - 0.12}] [expr {$y_tap - 0.21}] [expr {$x2 + 0.12}] [expr {$y_tap + 0.21}]
}
set mirror 1

# SUBSTRATE RING
# VSS is the substrate alone: a guard ring round the block, tied to the tie
# resistors' guard rings.
set x_ring1 [expr {$x_edge_left - 1.0}]
set x_ring2 [expr {$x_edge_right + 1.0}]
# The ring is four bars of the kit's tap, wide enough for the thick oxide
# marker around them (hvi.1).
foreach {x1 y1 x2 y2} [list $x_ring1 [expr {-$y_ring}] $x_ring2 [expr {-$y_ring}] \
        $x_ring1 $y_ring $x_ring2 $y_ring $x_ring1 [expr {-$y_ring}] $x_ring1 $y_ring \
        $x_ring2 [expr {-$y_ring}] $x_ring2 $y_ring] {
    box values [um [expr {$x1 - 0.21}]] [um [expr {$y1 - 0.21}]] [um [expr {$x2 + 0.21}]] [um [expr {$y2 + 0.21}]]
    sky130::mvsubconn_draw
}
foreach side {1 -1} {
    set mirror $side
    hwire metal1 [expr {$x_ring1 - 0.2}] [expr {$x_ring2 + 0.2}] $y_ring 0.4
    contact mcon [expr {$x_ring1 + 0.5}] [expr {$y_ring - 0.085}] [expr {$x_ring2 - 0.5}] [expr {$y_ring + 0.085}]
}
set mirror 1
foreach x [list $x_ring1 $x_ring2] {
    vwire metal1 $x [expr {-$y_ring - 0.2}] [expr {$y_ring + 0.2}] 0.4
    contact mcon [expr {$x - 0.085}] [expr {-$y_ring + 0.5}] [expr {$x + 0.085}] [expr {$y_ring - 0.5}]
}
net_label VSS metal1 $x_ring1 [expr {0.5 * $y_ring}] 1

# SUPPLY AND OUTPUT
hwire metal2 [expr {$x_ring1 - 1.5}] [expr {$x_edge_left - 1.0}] 0 $width_wide
net_label VDD metal2 [expr {$x_ring1 - 1.2}] 0 1
hwire metal2 [expr {$column($stages) + $x_ladder_stack}] [expr {$x_ring2 + 1.5}] 0 $width_wide
net_label HV metal2 [expr {$x_ring2 + 1.2}] 0 1

# OUTPUT
paint_contacts
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
set bbox [lmap value [select bbox] {expr {$value * [cif scale out]}}]
lassign $bbox x1 y1 x2 y2
puts [format "hv_pump: %.2f %.2f %.2f %.2f um, %.2f by %.2f um, %.0f um2" $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

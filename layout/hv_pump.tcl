# SIZES
# Defaults of the hv_pump subcircuit. The sizing may change them.
set wn 4
set wp 4
set cpump 1e-12
set wdrive 1
set lgate 0.5
set rtie 1470
set gds_file build/layout/hv_pump.gds

set stages 6
set series_from 5

# Clock of each branch
set clock(1,a) PH1;  set clock(1,b) PH2
set clock(2,a) PH2;  set clock(2,b) PH1
set clock(3,a) PH1;  set clock(3,b) PH2
set clock(4,a) PH2B; set clock(4,b) PH1B
set clock(5,a) PH1B; set clock(5,b) PH2B
set clock(6,a) PH2B; set clock(6,b) PH1B

# HELPERS
# Coordinates are in um. Shapes of a branch are drawn once, with y mirrored
# for branch b, so the two branches of a stage match.
set origin 0.0
set mirror 1

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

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

# Bounding box in um of some paint types of a cell.
proc extent {cell types} {
    load $cell
    select top cell
    if {$types ne "cell"} {
        select area $types
    }
    set found [lmap value [select bbox] {on_grid [expr {$value * [cif scale out]}]}]
    select clear
    return $found
}

proc generate {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
}

# DEVICE CELLS
# A switch has its gate contact on the far side of the axis, so its drain and
# source run towards the axis. A drive device has its gate on the axis side
# and its drain and source running away from it, except the drive PMOS of the
# input switch, which sits beyond the deep n-well.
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

# Pump capacitors, side from the kit's 2 fF/um2 and 0.15 um edge growth.
set mim_side [on_grid [expr {sqrt($cpump / 2e-15) - 0.15}]]
set mim_side2 [on_grid [expr {sqrt(2 * $cpump / 2e-15) - 0.15}]]
set mim sky130_fd_pr__cap_mim_m3_1
generate hv_pump_capacitor $mim [list w $mim_side l $mim_side]
generate hv_pump_half $mim [list w $mim_side2 l $mim_side2]
foreach cell {hv_pump_capacitor hv_pump_half} {
    set plate($cell) [extent $cell mimcap]
    set cellbox($cell) [extent $cell cell]
}

# LOCAL GEOMETRY
# x is from the left edge of the stage's deep n-well, y from the stage axis.
proc bottom {cell} { global chan; return [lindex $chan($cell) 1] }
proc top {cell} { global chan; return [lindex $chan($cell) 3] }
proc strip {cell} { global chan; return [expr {[lindex $chan($cell) 2] + 0.145}] }
proc gate_y {cell} { global gate; return [expr {([lindex $gate($cell) 1] + [lindex $gate($cell) 3]) / 2.0}] }

set tap_half [lindex $tap(hv_pump_nswitch) 2]
set tap_pitch [expr {2 * $tap_half + 0.4}]
set x_mgn [on_grid [expr {1.03 + 0.05 + [lindex $cellbox(hv_pump_ndrive) 2]}]]
set x_mon [on_grid [expr {$x_mgn + $tap_pitch}]]
set x_mn [on_grid [expr {$x_mon + $tap_pitch}]]
set x_g [on_grid [expr {$x_mn + 1.2}]]
set x_sa [on_grid [expr {$x_g + 0.8}]]
set x_sb [on_grid [expr {$x_sa + 1.0}]]
set x_mop [on_grid [expr {max($x_sb, $x_mn + 2 * $tap_half + 0.8)}]]
set x_mp [on_grid [expr {$x_mop + $tap_pitch}]]
set x_lane [on_grid [expr {$x_mgn - $tap_half - 0.35}]]
set well_width [on_grid [expr {$x_mp + 2.3}]]

set y_ta 0.85
set y_d0 1.6
set width_wide 0.7
set width_track 0.3

# Gate pads and far tracks: the output switch gate, the input switch gate,
# and the partner node.
proc pad_y {cell} {
    global y_d0
    return [on_grid [expr {$y_d0 + [gate_y $cell] - [bottom $cell]}]]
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
set well_half [on_grid [expr {max([cell_top hv_pump_nswitch] + 1.08, [cell_top hv_pump_pswitch] + 0.6)}]]

# Input switch drive PMOS 4.5 um clear of the deep n-well (nwell.7).
set y_in [on_grid [expr {$well_half + 1.5}]]
set y_out [on_grid [expr {$y_in + 0.7}]]
set y_g0 [on_grid [expr {$well_half + 4.55 - [lindex $well(hv_pump_prail) 1]}]]
set y_pad_g [on_grid [expr {$y_g0 + [gate_y hv_pump_prail]}]]
set y_drive_top [on_grid [expr {$y_g0 + [lindex $well(hv_pump_prail) 3]}]]

# MIM 1.34 um clear of the via stack under it (capm.11).
set y_mim [on_grid [expr {$y_pad_g + 0.08 + 0.25 + 1.4}]]

# DEVICES AND WIRES OF ONE BRANCH
# A device placed with its channel from y_d0 up. Each of its strips and its
# gate runs to the track at the y given, or stays local for "".
proc device {cell x left right gate_track} {
    global y_d0
    place $cell $x [expr {$y_d0 - [bottom $cell]}]
    set top [expr {$y_d0 + [top $cell] - [bottom $cell]}]
    set offset [strip $cell]
    foreach {x_strip y} [list [expr {$x - $offset}] $left [expr {$x + $offset}] $right] {
        if {$y eq ""} {
            continue
        }
        if {$y < $y_d0} {
            vwire metal1 $x_strip $y $y_d0 0.23
        } else {
            vwire metal1 $x_strip $top $y 0.23
        }
        via1 $x_strip $y
    }
    set y_pad [pad_y $cell]
    if {$gate_track > $y_pad} {
        rect metal1 [expr {$x - 0.19}] [expr {$y_pad - 0.115}] [expr {$x + 0.19}] [expr {$gate_track + 0.19}]
    } else {
        rect metal1 [expr {$x - 0.19}] [expr {$gate_track - 0.19}] [expr {$x + 0.19}] [expr {$y_pad + 0.115}]
    }
    via1 $x $gate_track
}

proc branch {k} {
    global x_mgn x_mon x_mn x_g x_sa x_sb x_mop x_mp y_ta y_d0 y_fp y_fg y_fb
    global y_in y_out y_g0 y_pad_g y_mim width_track mirror stages

    # Spine of this node and of the partner node
    if {$mirror > 0} {
        set own $x_sa
        set other $x_sb
    } else {
        set own $x_sb
        set other $x_sa
    }
    set last [expr {$k == $stages}]

    # Switches: input from the axis, output to the axis
    device hv_pump_nswitch $x_mn $y_ta 0 [expr {$last ? $y_fb : $y_fg}]
    device hv_pump_pswitch $x_mp $y_ta 0 $y_fp

    # Output switch drive: PMOS source tied to its guard ring, NMOS source on
    # the partner node
    device hv_pump_pdrive $x_mop $y_fp "" $y_ta
    device hv_pump_ndrive $x_mon $y_fb $y_fp $y_ta

    # Node track and the partner node's track
    set strip_p [strip hv_pump_pswitch]
    set left_end [expr {($last ? $x_mon : $x_mgn) - 0.19}]
    hwire metal2 $left_end [expr {$x_mp - $strip_p + 0.19}] $y_ta $width_track
    stack $own $y_ta
    hwire metal2 [expr {$left_end - [strip hv_pump_ndrive]}] [expr {$other + 0.25}] $y_fb $width_track
    stack $other $y_fb
    hwire metal2 [expr {$x_mon + [strip hv_pump_ndrive] - 0.19}] [expr {$x_mp + 0.19}] $y_fp $width_track

    # Spine from the capacitor down to the partner's track
    vwire metal4 $own [expr {-$y_fb - 0.25}] [expr {$y_mim + 1.0}] 0.4

    if {!$last} {
        # Input switch drive NMOS, and its PMOS beyond the deep n-well with
        # its own n-well on the next stage's node
        device hv_pump_ndrive $x_mgn $y_fb $y_fg $y_ta
        set strip_g [strip hv_pump_prail]
        hwire metal2 [expr {$x_mgn + [strip hv_pump_ndrive] - 0.19}] [expr {$x_g - $strip_g + 0.19}] $y_fg $width_track
        place hv_pump_prail $x_g $y_g0
        set bottom_g [expr {$y_g0 + [bottom hv_pump_prail]}]
        vwire metal1 [expr {$x_g - $strip_g}] $y_fg $bottom_g 0.23
        via1 [expr {$x_g - $strip_g}] $y_fg
        vwire metal1 [expr {$x_g + $strip_g}] $y_out $bottom_g 0.23
        via1 [expr {$x_g + $strip_g}] $y_out
        set y_stub [expr {$y_pad_g + 0.08}]
        rect metal1 [expr {$x_g - 0.19}] [expr {$y_pad_g - 0.115}] [expr {$x_g + 0.19}] [expr {$y_stub + 0.19}]
        via1 $x_g $y_stub
        hwire metal2 [expr {$x_g - 0.19}] [expr {$own + 0.25}] $y_stub $width_track
        stack $own $y_stub
    }
}

# Source tied to the device's own guard ring, which is its body tap.
proc body_tie {x y_mid direction} {
    set inner [expr {$x + $direction * 0.4}]
    set outer [expr {$x + $direction * 1.05}]
    rect locali $inner [expr {$y_mid - 0.15}] $outer [expr {$y_mid + 0.15}]
}

# Levels above the capacitors: the tie buses, the clock tracks and the ring.
set y_cap_top [on_grid [expr {$y_mim + $mim_side2 + 0.2}]]
set y_bus(s2) [on_grid [expr {$y_cap_top + 1.2}]]
set y_bus(s3) [on_grid [expr {$y_bus(s2) + 0.8}]]
set y_c1 [on_grid [expr {$y_bus(s3) + 1.3}]]
set y_c2 [on_grid [expr {$y_c1 + 1.6}]]
set y_ring [on_grid [expr {$y_c2 + 1.6}]]
set pair_pitch [on_grid [expr {$mim_side2 + 3.2}]]

# COLUMNS
# Each stage is a column: its deep n-well on the axis, its pump capacitors
# above (branch a) and below (branch b).
set x_cap [on_grid [expr {$well_width / 2.0}]]
proc cap_cell {k} {
    global series_from
    return [expr {$k >= $series_from ? "hv_pump_half" : "hv_pump_capacitor"}]
}

# Side of the clock half in a series pair: right in stage 5, left in stage 6,
# whose cells are flipped, so that each pair's middle node lies at an outer
# end of the two stages' tie resistors.
proc pair_side {k} {
    global series_from stages
    if {$k < $series_from} {
        return 0
    }
    return [expr {$k == $stages ? -1 : 1}]
}

# Left edge of the node capacitor's plate.
proc node_left {k} {
    global x_cap mim_side mim_side2 series_from
    return [expr {$x_cap - 0.5 * ($k >= $series_from ? $mim_side2 : $mim_side)}]
}

# Cell extent of a capacitor whose plate starts at x, flipped or not.
proc cap_extent {cell x flip} {
    global plate cellbox
    lassign $plate($cell) p1 - p2 -
    lassign $cellbox($cell) c1 - c2 -
    if {$flip} {
        return [list [expr {$x + $p2 - $c2}] [expr {$x + $p2 - $c1}]]
    }
    return [list [expr {$x - $p1 + $c1}] [expr {$x - $p1 + $c2}]]
}

proc cap_left {k} {
    global pair_pitch
    set side [pair_side $k]
    set x [node_left $k]
    if {$side < 0} {
        return [lindex [cap_extent [cap_cell $k] [expr {$x - $pair_pitch}] 1] 0]
    }
    return [lindex [cap_extent [cap_cell $k] $x 0] 0]
}

proc cap_right {k} {
    global pair_pitch
    set side [pair_side $k]
    set x [node_left $k]
    if {$side > 0} {
        return [lindex [cap_extent [cap_cell $k] [expr {$x + $pair_pitch}] 0] 1]
    }
    return [lindex [cap_extent [cap_cell $k] $x [expr {$side < 0}]] 1]
}

set column_gap 2.5
set column(1) 0.0
for {set k 2} {$k <= $stages} {incr k} {
    set previous [expr {$k - 1}]
    set column($k) [on_grid [expr {$column($previous) + [cap_right $previous] + $column_gap - [cap_left $k]}]]
}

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

# Place a capacitor cell with its plate's lower left corner at x, y_mim.
proc capacitor {cell x {flip 0}} {
    global plate y_mim
    set y [expr {$y_mim - [lindex $plate($cell) 1]}]
    if {$flip} {
        place $cell [expr {$x + [lindex $plate($cell) 2]}] $y h
    } else {
        place $cell [expr {$x - [lindex $plate($cell) 0]}] $y
    }
}

# TIE RESISTORS
# Each series middle node is tied by one snake of the generator, its fingers
# turned to run under the capacitors of stages 5 and 6. Every device is an
# instance of the kit's behavioural model, slow to simulate, so each tie is
# one device and not a chain of straight segments.
set x_tie_left [expr {$column($series_from) + [cap_left $series_from] + 0.5}]
set x_tie_right [expr {$column($stages) + [cap_right $stages] - 0.5}]
set resistor sky130_fd_pr__res_xhigh_po_0p35
generate hv_pump_probe $resistor {w 0.35 l 10 nx 3 snake 1 hv_guard 1}
set overhead [expr {[lindex [extent hv_pump_probe cell] 3] * 2 - 10}]
set room [expr {$x_tie_right - $x_tie_left - $overhead}]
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
set x_tie [on_grid [expr {0.5 * ($x_tie_left + $x_tie_right)}]]
set tie_half [lindex $cellbox(hv_pump_tie) 2]
set y_tie(5) [on_grid [expr {$y_drive_top + 0.9 + $tie_half}]]
set y_tie(6) [on_grid [expr {$y_tie(5) + 2 * $tie_half + 1.0}]]

# Tie resistor centred at x_tie, y, with its fingers 0.83 um apart. Its
# terminals are the heads at opposite corners: the left end of the lowest
# finger and the right end of the highest, or the left end of the highest
# and the right end of the lowest when downward. Returns both terminals and
# a point on the top of its guard ring.
proc tie_resistor {y downward} {
    global body head tap fingers x_tie
    # Turned 90, the snake runs from the left end of its highest finger to the
    # right end of its lowest. 90v flips it.
    place hv_pump_tie $x_tie $y [expr {$downward ? "90" : "90v"}]
    set body_end [lindex $body(hv_pump_tie) 3]
    set head_end [lindex $head(hv_pump_tie) 3]
    set x_head [expr {0.5 * ($head_end + $body_end)}]
    set y_outer [expr {0.415 * ($fingers - 1)}]
    set y_left [expr {$downward ? $y + $y_outer : $y - $y_outer}]
    set y_right [expr {2 * $y - $y_left}]
    set y_guard [expr {$y + [lindex $tap(hv_pump_tie) 2] - 0.085}]
    # The snake's heads have local interconnect only.
    foreach {x_end y_end} [list [expr {$x_tie - $x_head}] $y_left [expr {$x_tie + $x_head}] $y_right] {
        rect metal1 [expr {$x_end - 1.0}] [expr {$y_end - 0.175}] [expr {$x_end + 1.0}] [expr {$y_end + 0.175}]
        contact mcon [expr {$x_end - 0.9}] [expr {$y_end - 0.085}] [expr {$x_end + 0.9}] [expr {$y_end + 0.085}]
    }
    return [list [expr {$x_tie - $x_head}] $y_left [expr {$x_tie + $x_head}] $y_right $y_guard]
}

# Tab of a node half's met3 plate down to metal2 at x, and on to y_end.
proc plate_tab {x y_end} {
    global y_mim
    set y_tab [expr {$y_mim - 0.85}]
    rect metal3 [expr {$x - 0.4}] [expr {$y_tab - 0.25}] [expr {$x + 0.4}] [expr {$y_mim - 0.1}]
    via2 $x $y_tab
    vwire metal2 $x $y_tab $y_end 0.38
    via1 $x $y_end
}

# STAGES
load hv_pump -silent
set clock_tabs {}
for {set k 1} {$k <= $stages} {incr k} {
    set origin $column($k)
    set output [stage_node $k]
    foreach {side node partner} {1 a b -1 b a} {
        set mirror $side
        branch $k

        # Body ties, and guard rings of one body joined
        set mid_n [expr {$y_d0 + 0.5 * $wn}]
        set mid_p [expr {$y_d0 + 0.5 * $wp}]
        set mid_d [expr {$y_d0 + 0.5 * $wdrive}]
        body_tie $x_mp $mid_p 1
        body_tie $x_mop $mid_d 1
        rect locali [expr {$x_mop + 1.0}] [expr {$mid_d - 0.15}] [expr {$x_mp - 1.0}] [expr {$mid_d + 0.15}]
        body_tie $x_mn $mid_n 1
        rect locali [expr {$x_mon + 1.0}] [expr {$mid_d - 0.15}] [expr {$x_mn - 1.0}] [expr {$mid_d + 0.15}]
        if {$k < $stages} {
            set y_mid_g [expr {$y_g0 + 0.5 * ([bottom hv_pump_prail] + [top hv_pump_prail])}]
            body_tie $x_g $y_mid_g 1
            rect locali [expr {$x_mgn + 1.0}] [expr {$mid_d - 0.15}] [expr {$x_mon - 1.0}] [expr {$mid_d + 0.15}]
        }

        # Pump capacitors and the spine of the node
        set own [expr {$side > 0 ? $x_sa : $x_sb}]
        set left [node_left $k]
        set pair [pair_side $k]
        capacitor [cap_cell $k] $left [expr {$pair < 0}]
        vwire metal4 $own [expr {-$y_fb - 0.25}] [expr {$y_mim + 1.0}] 0.4
        net_label $node$k metal4 $own [expr {$y_mim - 0.5}]
        if {$pair != 0} {
            # The node half's bottom plate contact faces the clock half, and
            # a met4 bridge joins it to the clock half's top plate.
            set clock_left [expr {$left + $pair * $pair_pitch}]
            capacitor hv_pump_half $clock_left [expr {$pair < 0}]
            set bridge_centre [expr {$left + 0.5 * $mim_side2 + $pair * (0.5 * $mim_side2 + 2.7)}]
            rect metal4 [expr {$bridge_centre - 1.5}] [expr {$y_mim + 0.5 * $mim_side2 - 2.0}] [expr {$bridge_centre + 1.5}] [expr {$y_mim + 0.5 * $mim_side2 + 2.0}]
            net_label $node${k}m metal4 $bridge_centre [expr {$y_mim + 0.5 * $mim_side2}]
            set tab_centre [expr {$clock_left + 0.5 * $mim_side2}]
            set tab_bottom [expr {$y_mim + $mim_side2 + 0.1}]
        } else {
            set tab_centre $x_cap
            set tab_bottom [expr {$y_mim + $mim_side + 0.1}]
        }
        lappend clock_tabs $clock($k,$node) [expr {$origin + $tab_centre}] $side $tab_bottom
        if {$k < $stages} {
            net_label g$node$k metal2 [expr {$x_mgn + [strip hv_pump_ndrive]}] $y_fg
            net_label gp$node$k metal2 [expr {$x_mon + [strip hv_pump_ndrive]}] $y_fp
        }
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

    # Axis: stage input on the left, output on the right
    set strip_n [strip hv_pump_nswitch]
    set strip_p [strip hv_pump_pswitch]
    hwire metal2 [expr {$x_lane - 0.19}] [expr {$x_mn + $strip_n + 0.19}] 0 $width_wide
    if {$k < $stages} {
        set next_lane [expr {$column([expr {$k + 1}]) - $origin + $x_lane + 0.19}]
        hwire metal2 [expr {$x_mp + $strip_p - 0.19}] $next_lane 0 $width_wide
        net_label $output metal2 [expr {$well_width + 3.0}] 0
    }
}

# TIE RESISTORS OF BOTH BRANCHES
# Stage 5's resistor runs from its middle node on the left end to the s2 bus,
# stage 6's from the s3 bus on the left end to its middle node on the right.
set origin 0.0
foreach side {1 -1} {
    set mirror $side
    lassign [tie_resistor $y_tie(5) 0] x1 y1 x2 y2 guard5
    plate_tab $x1 $y1
    set x_up [expr {$x2 - 0.5}]
    via1 $x_up $y2
    vwire metal2 $x_up $y2 $y_bus(s2) 0.38
    set end(s2) $x_up

    lassign [tie_resistor $y_tie(6) 1] x1 y1 x2 y2 guard6
    vwire metal1 $x1 $y1 [expr {$y_bus(s3) + 0.19}] 0.25
    via1 $x1 $y_bus(s3)
    set end(s3) $x1
    set x_down [expr {$x2 + 0.5}]
    via1 $x_down $y2
    plate_tab $x_down $y2

    foreach {x y} [list [expr {$x_tie - 2.0}] $guard5 [expr {$x_tie + 2.0}] $guard6] {
        pad metal1 $x $y 0.15
        contact mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        vwire metal1 $x $y $y_ring 0.3
    }
}
set mirror 1

# BETWEEN STAGES
# The drive PMOS of stage k takes its source from node k+1. The wire leaves
# on one track and reaches the next spine on another, jogging between the
# deep n-wells.
set origin 0.0
set strip_g [strip hv_pump_prail]
for {set k 1} {$k < $stages} {incr k} {
    set next [expr {$k + 1}]
    set x_jog [on_grid [expr {$column($k) + $well_width + 0.5 * ($column($next) - $column($k) - $well_width)}]]
    foreach {side own} [list 1 $x_sa -1 $x_sb] {
        set mirror $side
        set x_spine [expr {$column($next) + $own}]
        hwire metal2 [expr {$column($k) + $x_g + $strip_g - 0.19}] [expr {$x_jog + 0.19}] $y_out $width_track
        via1 $x_jog $y_out
        vwire metal1 $x_jog $y_in $y_out 0.3
        via1 $x_jog $y_in
        hwire metal2 [expr {$x_jog - 0.19}] [expr {$x_spine + 0.25}] $y_in $width_track
        stack $x_spine $y_in
    }
}
set mirror 1

# Stage nodes s2 and s3 to the tie resistors of stages 5 and 6.
foreach {k bus} {2 s2 3 s3} {
    set x_rise [on_grid [expr {$column($k) + [cap_right $k] + 0.5 * $column_gap}]]
    set x_end [expr {$end($bus) + 0.2}]
    vwire metal4 $x_rise [expr {-$y_bus($bus) - 0.25}] [expr {$y_bus($bus) + 0.25}] 0.4
    stack $x_rise 0
    foreach side {1 -1} {
        set mirror $side
        stack $x_rise $y_bus($bus)
        hwire metal2 [expr {$x_rise - 0.25}] $x_end $y_bus($bus) 0.4
    }
    set mirror 1
}

# CLOCKS
# Two tracks on each side. Stages 1 to 3 use PH1 and PH2, stages 4 to 6 PH1B
# and PH2B, so each track is split between stage 3 and stage 4. A met3 tab
# from each clock plate lands on its track.
set x_left1 [expr {$column(1) + [cap_left 1] - 2.5}]
set x_left2 [expr {$x_left1 - 1.6}]
set x_right1 [expr {$column($stages) + [cap_right $stages] + 2.5}]
set x_right2 [expr {$x_right1 + 1.6}]
set x_split [expr {$column(4) + [cap_left 4] - 0.5 * $column_gap}]
set track(PH1) [list $y_c1 $x_left1 [expr {$x_split - 1.0}]]
set track(PH2) [list $y_c2 $x_left2 [expr {$x_split - 1.0}]]
set track(PH1B) [list $y_c1 [expr {$x_split + 1.0}] $x_right1]
set track(PH2B) [list $y_c2 [expr {$x_split + 1.0}] $x_right2]
foreach name {PH1 PH2 PH1B PH2B} {
    lassign $track($name) y x1 x2
    foreach side {1 -1} {
        set mirror $side
        hwire metal2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $y 1.0
    }
    set mirror 1
    set x_spine [expr {[string match *B $name] ? $x2 : $x1}]
    vwire metal3 $x_spine [expr {-$y - 0.5}] [expr {$y + 0.5}] 1.0
    foreach side {1 -1} {
        set mirror $side
        contact via2 [expr {$x_spine - 0.36}] [expr {$y - 0.36}] [expr {$x_spine + 0.36}] [expr {$y + 0.36}]
    }
    set mirror 1
    net_label $name metal3 $x_spine [expr {0.5 * $y_mim}] 1
}
foreach {name x side y_bottom} $clock_tabs {
    set mirror $side
    set y [lindex $track($name) 0]
    rect metal3 [expr {$x - 2.0}] $y_bottom [expr {$x + 2.0}] [expr {$y + 0.5}]
    contact via2 [expr {$x - 1.8}] [expr {$y - 0.36}] [expr {$x + 1.8}] [expr {$y + 0.36}]
}
set mirror 1

# SUBSTRATE RING
# VSS is the substrate alone: a guard ring round the block, tied to the tie
# resistors' guard rings.
set x_ring1 [expr {$x_left2 - 2.0}]
set x_ring2 [expr {$x_right2 + 2.0}]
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
net_label VSS metal1 $x_ring1 [expr {0.5 * $y_mim}] 1

# SUPPLY AND OUTPUT
hwire metal2 [expr {$x_ring1 - 1.5}] [expr {$column(1) + $x_lane}] 0 $width_wide
net_label VDD metal2 [expr {$x_ring1 - 1.2}] 0 1
hwire metal2 [expr {$column($stages) + $x_mp + $strip_p - 0.19}] [expr {$x_ring2 + 1.5}] 0 $width_wide
net_label HV metal2 [expr {$x_ring2 + 1.2}] 0 1

# OUTPUT
paint_contacts
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "hv_pump: [join [lmap value [select bbox] {format %.2f [expr {$value * [cif scale out]}]}]] um"

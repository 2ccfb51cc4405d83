# SIZES
# W and L of every device come from the schematic at run time.
set schematic cells/hv_comp.spice
set gds_file build/layout/hv_comp.gds

source layout/common.tcl

set handle [open $schematic]
set schematic_lines [split [read $handle] \n]
close $handle
foreach name {input_tap input_ref tail_a bias_diode inverter_n enable_n bias_clamp cmp_clamp
        load_diode_top load_out_top load_out_bottom load_diode_bottom inverter_p
        enable_p bias_switch out_clamp} {
    set size($name) [schematic_values $schematic_lines "^x${name}\\s" {w l}]
}
lassign [schematic_values $schematic_lines {^xbias_resistor\s} {w l}] resistor_width resistor_length
puts "hv_comp: input pair $size(input_tap), resistor $resistor_width by $resistor_length from $schematic"

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal painted over a contact replaces it, so contacts are painted last.
set contacts {}
proc contact {type x y half} {
    global contacts
    lappend contacts [list $type $x $y $half]
}

proc via {cut lower upper half x y} {
    pad $lower $x $y $half
    pad $upper $x $y $half
    contact $cut $x $y [dict get {via1 0.13 via2 0.14} $cut]
}

proc net_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# A tap bar of the kit's kind, as sky130::subconn_draw paints it.
proc tap_bar {contact_type diffusion x1 y1 x2 y2} {
    set half 0.085
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        rect $contact_type $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
        rect locali [expr {$x1 - 0.08}] [expr {$y1 - $half}] [expr {$x2 + 0.08}] [expr {$y1 + $half}]
        rect $diffusion [expr {$x1 - 0.12}] [expr {$y1 - $half}] [expr {$x2 + 0.12}] [expr {$y1 + $half}]
    } else {
        rect $contact_type [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
        rect locali [expr {$x1 - $half}] [expr {$y1 - 0.08}] [expr {$x1 + $half}] [expr {$y2 + 0.08}]
        rect $diffusion [expr {$x1 - $half}] [expr {$y1 - 0.12}] [expr {$x1 + $half}] [expr {$y2 + 0.12}]
    }
}

proc ring {contact_type diffusion x1 y1 x2 y2} {
    tap_bar $contact_type $diffusion $x1 $y1 $x2 $y1
    tap_bar $contact_type $diffusion $x1 $y2 $x2 $y2
    tap_bar $contact_type $diffusion $x1 $y1 $x1 $y2
    tap_bar $contact_type $diffusion $x2 $y1 $x2 $y2
}

# DEVICE CELLS
# One cell for each kind, size and gate side, drawn once by the kit's
# generator with no guard ring of its own.
proc device_cell {kind width length {gate_side bottom}} {
    global chan gate cellbox gate_up
    set cell [string map {. p} "hv_comp_${kind}_w${width}_l${length}_${gate_side}"]
    if {[info exists cellbox($cell)]} { return $cell }
    load $cell -silent
    box values 0 0 0 0
    set model [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 lvt sky130_fd_pr__pfet_01v8_lvt} $kind]
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $width l $length nf 1 guard 0 topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}]]]
    set gate_up($cell) [expr {$gate_side eq "top"}]
    set channel [dict get {n nfet p pfet lvt pfetlvt} $kind]
    set chan($cell) [extent $cell $channel]
    set gate($cell) [extent $cell pc]
    set cellbox($cell) [extent $cell cell]
    return $cell
}

# ROUTING
# Every terminal is a metal1 stub, straight up or down to a metal2 track of
# its net in the channel beside its row. Nets in more than one channel are
# joined by metal3 spines.
set terminals {}
proc terminal {channel side net x y offset} {
    global terminals
    lappend terminals [list $channel $side $net $x $y $offset]
}

# A row of devices left to right. Each item is a cell and the nets of its
# gate, left and right terminals. The gate goes to the channel on its
# contact's side, the left and right terminals to the other.
set gap 0.8
proc row {items x y below above} {
    global chan gate cellbox gap gate_up
    foreach {cell gate_net left_net right_net} $items {
        lassign $cellbox($cell) cx1 cy1 cx2 cy2
        set x0 [expr {$x - $cx1}]
        box values [um $x0] [um $y] [um $x0] [um $y]
        getcell $cell child 0 0
        lassign $chan($cell) x1 y1 x2 y2
        lassign $gate($cell) gx1 gy1 gx2 gy2
        set y_mid [expr {$y + ($y1 + $y2) / 2.0}]
        if {$gate_up($cell)} {
            lassign [list $above below $below above] gate_channel gate_side channel side
        } else {
            lassign [list $below above $above below] gate_channel gate_side channel side
        }
        terminal $gate_channel $gate_side $gate_net [expr {$x0 + ($gx1 + $gx2) / 2.0}] [expr {$y + ($gy1 + $gy2) / 2.0}] 0
        terminal $channel $side $left_net [expr {$x0 + $x1 - 0.145}] $y_mid -0.08
        terminal $channel $side $right_net [expr {$x0 + $x2 + 0.145}] $y_mid 0.08
        set x [expr {$x0 + $cx2 + $gap}]
    }
    return $x
}

# A point of a tap bar or a resistor head, which has local interconnect only.
proc tap_terminal {channel side net x y} {
    pad metal1 $x $y 0.145
    contact mcon $x $y 0.085
    terminal $channel $side $net $x $y 0
}

# DEVICES
set n_long [device_cell n {*}$size(tail_a)]
foreach name {bias_diode inverter_n} {
    if {[device_cell n {*}$size($name)] ne $n_long} {
        error "$schematic: $name differs from the tail unit"
    }
}
set n_input [device_cell n [expr {[lindex $size(input_tap) 0] / 2.0}] [lindex $size(input_tap) 1]]
if {$size(input_ref) ne $size(input_tap)} {
    error "$schematic: the input pair differs"
}
set n_enable [device_cell n {*}$size(enable_n)]
set n_bias_clamp [device_cell n {*}$size(bias_clamp)]
set n_cmp_clamp [device_cell n {*}$size(cmp_clamp)]

# The PMOS row's drains meet the input row's in one channel, and only the
# inverter's gate, on the output node, faces it too.
set p_load [device_cell lvt {*}$size(load_diode_top) top]
foreach name {load_out_top load_out_bottom load_diode_bottom} {
    if {[device_cell lvt {*}$size($name) top] ne $p_load} {
        error "$schematic: $name differs from the load unit"
    }
}
set p_inverter [device_cell lvt {*}$size(inverter_p) bottom]
set p_enable [device_cell p {*}$size(enable_p) top]
set p_switch [device_cell p {*}$size(bias_switch) top]
set p_clamp [device_cell p {*}$size(out_clamp) top]
load hv_comp -silent

# NMOS ROWS
# Bias row: the four tail units and the output inverter's bias unit round the
# diode, dummies at both ends, then the small switches.
set track 0.6
set y_ring_bottom 0.0
# Channel 0 holds the gates of the bias row, the resistor and the ring tie.
set y_bias_row 5.9
set x_bias_end [row [list $n_long VSS VSS VSS  $n_long bias VSS tail  $n_long bias VSS tail \
    $n_long bias VSS bias  $n_long bias tail VSS  $n_long bias tail VSS  $n_long bias CMP VSS \
    $n_long VSS VSS VSS  $n_enable CMP_EN VSS enable_bar  $n_bias_clamp enable_bar VSS bias \
    $n_cmp_clamp enable_bar VSS CMP] 0.0 $y_bias_row 0 1]

# Input row: each input device is two halves in parallel, in the order
# ref, tap, tap, ref, so that the pair shares one centroid. The tap side's
# drains face each other in the middle, which keeps the output node short.
set y_input_row [expr {$y_bias_row + 7.6}]
set input_pitch [expr {[lindex $cellbox($n_input) 2] - [lindex $cellbox($n_input) 0] + $gap}]
set x_input [expr {($x_bias_end - 6 * $input_pitch) / 2.0}]
row [list $n_input VSS VSS VSS  $n_input VREF mirror tail  $n_input VTAP tail out \
    $n_input VTAP out tail  $n_input VREF tail mirror  $n_input VSS VSS VSS] \
    $x_input $y_input_row 1 2

# PMOS ROW
# Load array: the output side's two series units outside the diode side's,
# so that both sides share one centroid, and dummies at both ends. The output
# unit's drain, the clamp and the inverter sit together over the middle of
# the input row.
set y_load_row [expr {$y_input_row + 10.6}]
set load_pitch [expr {[lindex $cellbox($p_load) 2] - [lindex $cellbox($p_load) 0] + $gap}]
set x_load [expr {$x_input + 3 * $input_pitch - 5 * $load_pitch}]
set x_load_end [row [list $p_load VDD VDD VDD  $p_load mirror VDD out_stack  $p_load mirror VDD mirror_stack \
    $p_load mirror mirror_stack mirror  $p_load mirror out_stack out  $p_load VDD VDD VDD \
    $p_clamp CMP_EN out VDD  $p_inverter out VDD CMP  $p_enable CMP_EN VDD enable_bar \
    $p_switch enable_bar VDD bias_top] $x_load $y_load_row 2 3]

# GUARD RINGS
# NMOS: substrate taps round both rows. PMOS: n-well taps round the load row.
load hv_comp -silent
set x_ring_left -1.2
set x_ring_right [expr {$x_bias_end + 0.4}]
set y_n_top [expr {$y_input_row + 1.8}]
ring psc psd $x_ring_left $y_ring_bottom $x_ring_right $y_n_top
tap_terminal 0 below VSS [expr {$x_ring_left + 1.0}] $y_ring_bottom

set y_p_bottom [expr {$y_load_row + [lindex $chan($p_load) 1] - 0.8}]
set y_p_top [expr {$y_load_row + 4.6}]
set x_p_left [expr {$x_load - 1.2}]
set x_p_right [expr {$x_load_end + 0.4}]
ring nsc nsd $x_p_left $y_p_bottom $x_p_right $y_p_top
rect nwell [expr {$x_p_left - 0.5}] [expr {$y_p_bottom - 0.5}] [expr {$x_p_right + 0.5}] [expr {$y_p_top + 0.5}]
tap_terminal 3 above VDD [expr {$x_p_left + 1.0}] $y_p_top

# BIAS RESISTOR
# A snake of even finger count beside the bias row, both heads at the bottom,
# in the generator's own substrate ring.
set fingers 40
set finger_length [on_grid [expr {$resistor_length / $fingers}]]
load hv_comp_resistor -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
    [list w $resistor_width l $finger_length nx $fingers snake 1 guard 1]]
set resistor_box [extent hv_comp_resistor cell]
set resistor_heads [extent hv_comp_resistor xpolycontact]
set resistor_ring [extent hv_comp_resistor psd]
load hv_comp -silent
set x_resistor [expr {$x_ring_right + 1.5 - [lindex $resistor_box 0]}]
set y_resistor [expr {$y_bias_row - 2.1 - [lindex $resistor_box 1]}]
box values [um $x_resistor] [um $y_resistor] [um $x_resistor] [um $y_resistor]
getcell hv_comp_resistor child 0 0
lassign $resistor_heads hx1 hy1 hx2 hy2
set y_head [expr {$y_resistor + ($hy1 + $hy2) / 2.0}]
tap_terminal 0 above bias [expr {$x_resistor + $hx1 + 0.175}] $y_head
tap_terminal 0 above bias_top [expr {$x_resistor + $hx2 - 0.175}] $y_head
tap_terminal 0 above VSS [expr {$x_resistor + ([lindex $resistor_ring 0] + [lindex $resistor_ring 2]) / 2.0}] \
    [expr {$y_resistor + [lindex $resistor_ring 1] + 0.085}]

# CHANNELS
# Tracks from the bottom of each channel: nets reached from below only, a
# spare pitch, nets reached from both sides on one track each with a spare
# pitch after it, then nets reached from above only. The spare pitches keep
# the output node's track off its neighbours.
set channel_floor [list 0.8 [expr {$y_bias_row + 1.3}] [expr {$y_input_row + 2.3}] [expr {$y_load_row + 1.4}]]
set spine_nets {}
foreach channel {0 1 2 3} {
    foreach side {below above} {
        set nets($side) {}
        foreach item $terminals {
            lassign $item c s net
            if {$c == $channel && $s eq $side && [lsearch -exact $nets($side) $net] < 0} {
                lappend nets($side) $net
            }
        }
    }
    set keys {}
    foreach net $nets(below) {
        if {[lsearch -exact $nets(above) $net] < 0} {
            lappend keys below/$net
        }
    }
    lappend keys spare
    foreach net $nets(below) {
        if {[lsearch -exact $nets(above) $net] >= 0} {
            lappend keys both/$net spare
            set both($channel,$net) 1
        }
    }
    foreach net $nets(above) {
        if {![info exists both($channel,$net)]} {
            lappend keys above/$net
        }
    }
    set y [lindex $channel_floor $channel]
    foreach key $keys {
        if {$key ne "spare"} {
            set track_y($channel,$key) $y
            dict lappend channels_of [lindex [split $key /] 1] $channel
        }
        set y [expr {$y + $track}]
    }
    puts "hv_comp: channel $channel from [lindex $channel_floor $channel] to $y um"
}
proc track_key {channel side net} {
    global both
    if {[info exists both($channel,$net)]} {
        return $channel,both/$net
    }
    return $channel,$side/$net
}

# Stubs from opposite sides must not meet.
foreach first $terminals {
    lassign $first channel side net x y offset
    if {$side ne "below"} continue
    set top [expr {$track_y([track_key $channel $side $net]) + 0.19}]
    foreach second $terminals {
        lassign $second channel2 side2 net2 x2 y2 offset2
        if {$channel2 != $channel || $side2 ne "above" || $net2 eq $net} continue
        set bottom [expr {$track_y([track_key $channel2 $side2 $net2]) - 0.19}]
        if {abs($x2 - $x) < 0.75 && $bottom < $top + 0.14} {
            error "stubs of $net and $net2 meet in channel $channel at x $x"
        }
    }
}

foreach {net channel_list} $channels_of {
    if {[llength $channel_list] > 1} {
        lappend spine_nets $net
    }
}
# Each spine stands at the median of its net's terminals, moved sideways by
# whole steps until it clears the spines already placed.
set spine_step 0.8
set placed {}
foreach net $spine_nets {
    set xs {}
    foreach item $terminals {
        if {[lindex $item 2] eq $net} {
            lappend xs [expr {[lindex $item 3] + [lindex $item 5]}]
        }
    }
    set xs [lsort -real $xs]
    set x_median [on_grid [lindex $xs [expr {[llength $xs] / 2}]]]
    set ys {}
    foreach key [array names track_y "*/$net"] {
        lappend ys $track_y($key)
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
        set x [expr {$x_median + $step * $spine_step}]
        set clear 1
        # Pads of a via1 and a via2 close on one track leave a notch.
        foreach xv $xs {
            if {abs($x - $xv) > 0.001 && abs($x - $xv) < 0.7} {
                set clear 0
            }
        }
        foreach {other_x other_y1 other_y2} $placed {
            if {abs($x - $other_x) < $spine_step - 0.001 && $y1 < $other_y2 && $other_y1 < $y2} {
                set clear 0
            }
        }
        if {$clear} break
    }
    if {!$clear} {
        error "no room for the spine of $net"
    }
    set x_spine($net) $x
    lappend placed $x $y1 $y2
}

# Stubs and vias
foreach item $terminals {
    lassign $item channel side net x y offset
    set key [track_key $channel $side $net]
    set ty $track_y($key)
    set xv [expr {$x + $offset}]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
    via via1 metal1 metal2 0.19 $xv $ty
    lappend track_x($key) $xv
}

# Tracks, spines and port labels
foreach key [array names track_x] {
    lassign [split $key ,] channel side_net
    set net [lindex [split $side_net /] 1]
    set xs $track_x($key)
    if {[info exists x_spine($net)]} {
        lappend xs $x_spine($net)
        via via2 metal2 metal3 0.25 $x_spine($net) $track_y($key)
        lappend spine_y($net) $track_y($key)
    }
    set ty $track_y($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$ty + 0.15}]
}
foreach net $spine_nets {
    set ys $spine_y($net)
    rect metal3 [expr {$x_spine($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {$x_spine($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

foreach item $contacts {
    lassign $item type x y half
    pad $type $x $y $half
}

# PORTS
foreach net {VTAP VREF CMP_EN CMP VDD VSS} {
    if {[info exists x_spine($net)]} {
        net_label $net metal3 $x_spine($net) [lindex $spine_y($net) 0]
    } else {
        set key [lindex [lsort [array names track_x "*/$net"]] 0]
        net_label $net metal2 [tcl::mathfunc::min {*}$track_x($key)] $track_y($key)
    }
}

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
set bbox [lmap value [select bbox] {expr {$value * [cif scale out]}}]
lassign $bbox x1 y1 x2 y2
puts [format "hv_comp: %.2f by %.2f um, %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

# SIZES
# W and L come from the schematic's switch at run time.
set schematic cells/hv_discharge.spice
set gds_file build/layout/hv_discharge.gds

source layout/common.tcl

set handle [open $schematic]
set schematic_lines [split [read $handle] \n]
close $handle
lassign [schematic_values $schematic_lines {^xswitch\s} {w l}] width length
puts "hv_discharge: w $width l $length from $schematic"

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc net_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# SWITCH
# One finger with the generator's own guard ring round it, which is its body
# tap and VSS. The drain on HV keeps the generator's thick-oxide spacings to
# the gate and the ring.
load hv_discharge -silent
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw [dict merge [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults] \
    [list w $width l $length nf 1 guard 1 topc 1 botc 0 full_metal 1]]

lassign [extent hv_discharge mvnfet] channel_x1 channel_y1 channel_x2 channel_y2
lassign [extent hv_discharge mvpsc] ring_x1 ring_y1 ring_x2 ring_y2
lassign [extent hv_discharge pc] gate_x1 gate_y1 gate_x2 gate_y2
set y_mid [expr {($channel_y1 + $channel_y2) / 2.0}]
set x_source [expr {$channel_x1 - 0.145}]
set x_drain [expr {$channel_x2 + 0.145}]

# SOURCE TO RING
# Local interconnect from the source's contact strip to the ring's left bar.
rect locali [expr {$ring_x1 + 0.1}] [expr {$y_mid - 0.15}] [expr {$x_source + 0.05}] [expr {$y_mid + 0.15}]

# PORTS
net_label VSS metal1 $x_source $y_mid
net_label HV metal1 $x_drain $y_mid
net_label DISCH metal1 [expr {($gate_x1 + $gate_x2) / 2.0}] [expr {($gate_y1 + $gate_y2) / 2.0}]

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
set bbox [lmap value [select bbox] {expr {$value * [cif scale out]}}]
lassign $bbox x1 y1 x2 y2
puts [format "hv_discharge: %.2f by %.2f um, %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

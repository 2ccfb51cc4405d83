# SIZES
# W, L and device type of every transistor come from the schematic at run time.
set schematic cells/hv_clkgen.spice
set gds_file build/layout/hv_clkgen.gds

source layout/common.tcl

set handle [open $schematic]
set schematic_lines [split [read $handle] \n]
close $handle

proc device_model {name} {
    foreach line $::schematic_lines {
        if {[regexp -nocase "^${name}\\s" $line]} {
            return [lindex $line 5]
        }
    }
    error "$::schematic has no device $name"
}

# GEOMETRY
# Phase 1 is drawn above the axis and phase 2 below it as its mirror image.
# Coordinates are in um, y from the axis outward, and rect mirrors them.
set origin 0.0
set mirror 1

proc rect {layer x1 y1 x2 y2} {
    global mirror
    set ya [expr {$mirror * $y1}]
    set yb [expr {$mirror * $y2}]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($ya, $yb)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($ya, $yb)}]]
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
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal painted over a contact replaces it, so contacts are painted last.
set contacts {}
proc contact {type x y half} {
    global contacts mirror
    lappend contacts [list $type $mirror [on_grid $x] [on_grid $y] $half]
}

proc paint_contacts {} {
    global contacts mirror
    foreach item $contacts {
        lassign $item type mirror x y half
        pad $type $x $y $half
    }
    set contacts {}
    set mirror 1
}

proc via1 {x y} {
    pad metal1 $x $y 0.19
    pad metal2 $x $y 0.19
    contact via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.25
    pad metal3 $x $y 0.25
    contact via2 $x $y 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25
    pad metal4 $x $y 0.25
    contact via3 $x $y 0.16
}

# Local interconnect of a guard ring up to metal1.
proc ring_contact {x y} {
    pad metal1 $x $y 0.15
    contact mcon $x $y 0.085
}

proc place {cell x y} {
    global mirror
    set orientation [expr {$mirror < 0 ? "v" : "0"}]
    box values [um $x] [um [expr {$mirror * $y}]] [um $x] [um [expr {$mirror * $y}]]
    getcell $cell $orientation child 0 0
}

proc net_label {name layer x y} {
    global mirror
    set ya [expr {$mirror * $y}]
    box values [um [expr {$x - 0.1}]] [um [expr {$ya - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ya + 0.1}]]
    label $name c $layer
    port make
}

# DEVICE CELLS
# One cell a transistor, each in the generator's guard ring. NMOS have their
# gate contact towards the axis and PMOS away from it, so that drains and
# sources face the channel between the rows. Neighbouring rings share their
# side bars, which carry no contacts, since the contacts of two rings of
# different heights fall closer than licon.2 allows.
proc device_cell {name} {
    global chan gate ring cellbox
    set model [device_model $name]
    lassign [schematic_values $::schematic_lines "^${name}\\s" {w l}] width length
    set cell hv_clkgen_$name
    set nmos [string match *nfet* $model]
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $width l $length nf 1 topc [expr {!$nmos}] botc $nmos glc 0 grc 0]]
    set chan($name) [extent $cell [expr {$nmos ? "ndiff" : "pdiff"}]]
    set gate($name) [extent $cell pc]
    set ring($name) [extent $cell locali]
    set cellbox($name) [extent $cell cell]
    return $cell
}

# COLUMNS
# Each column holds one NMOS and the PMOS above it, their rings overlapping
# the next column's. Left to right: the input inverter (phase 1 only), the
# three feedback inverters, the NAND's two pairs, the two taper stages and
# the two output inverters. The outputs end at the right edge.
set columns {in fa fb fc nanda nandb da db out outb}
proc column_devices {k column} {
    switch $column {
        in { return {xinn xinp} }
        fa { return [list xf${k}an xf${k}ap] }
        fb { return [list xf${k}bn xf${k}bp] }
        fc { return [list xf${k}cn xf${k}cp] }
        nanda { return [list xnand${k}n1 xnand${k}p1] }
        nandb { return [list xnand${k}n2 xnand${k}p2] }
        da { return [list xd${k}an xd${k}ap] }
        db { return [list xd${k}bn xd${k}bp] }
        out { return [list xd${k}n xd${k}p] }
        outb { return [list xd${k}bn2 xd${k}bp2] }
    }
}

foreach k {1 2} {
    foreach column $columns {
        foreach name [column_devices $k $column] {
            device_cell $name
        }
    }
}

# Ring half width from the local interconnect, same for both devices of a
# column.
set x_column(in) 0.0
set previous ""
foreach column $columns {
    lassign [column_devices 1 $column] n p
    set half [lindex $ring($n) 2]
    if {abs($half - [lindex $ring($p) 2]) > 0.001} {
        error "rings of $n and $p differ in width"
    }
    set ring_half($column) $half
    if {$previous ne ""} {
        set x_column($column) [on_grid [expr {$x_column($previous) + $ring_half($previous) + $half - 0.17}]]
        set x_middle($previous) [on_grid [expr {($x_column($previous) + $x_column($column)) / 2.0}]]
    }
    set previous $column
}
set x_middle(outb) [on_grid [expr {$x_column(outb) + $ring_half(outb) - 0.085}]]

# Strip centres from the channel's sides.
proc strip_offset {name} {
    global chan
    return [expr {[lindex $chan($name) 2] - 0.145}]
}

# ROWS
# Tallest cells of each row, the channel between the rows and its levels.
set n_height 0.0
set p_height 0.0
foreach column $columns {
    lassign [column_devices 1 $column] n p
    set n_height [expr {max($n_height, [lindex $cellbox($n) 3] - [lindex $cellbox($n) 1])}]
    set p_height [expr {max($p_height, [lindex $cellbox($p) 3] - [lindex $cellbox($p) 1])}]
}
set y_channel [on_grid [expr {0.95 + $n_height}]]
set pitch 0.85
set levels {stack stub back in clock phase phaseb clockb set}
set index 1
foreach level $levels {
    set y_level($level) [on_grid [expr {$y_channel + $index * $pitch}]]
    incr index
}
set y_pmos [on_grid [expr {$y_channel + ($index + 0.2) * $pitch}]]

# Left of the columns, the two feedback crossings and the clock input.
set x_back(1) [on_grid [expr {$x_column(in) - $ring_half(in) - 0.75}]]
set x_back(2) [on_grid [expr {$x_back(1) - 0.8}]]
set x_left [on_grid [expr {$x_back(2) - 0.8}]]
set x_vdd [on_grid [expr {$x_column(outb) + $ring_half(outb) + 0.55}]]
set x_right [on_grid [expr {$x_vdd + 0.8}]]

# DEVICE PLACEMENT
# NMOS cell tops on the channel's lower edge, PMOS cell bottoms on its upper
# edge. Each gate reaches its via below or above the row through metal1, and
# one metal2 line joins the two vias of a column.
proc place_column {k column} {
    global x_column chan gate cellbox y_channel y_pmos
    lassign [column_devices $k $column] n p
    set x $x_column($column)
    set y_n [expr {$y_channel - [lindex $cellbox($n) 3]}]
    set y_p [expr {$y_pmos - [lindex $cellbox($p) 1]}]
    place hv_clkgen_$n $x $y_n
    place hv_clkgen_$p $x $y_p
    # Gate vias just beyond the column's own rings keep the gate line short.
    set y_via_n [on_grid [expr {$y_n + [lindex $cellbox($n) 1] - 0.45}]]
    set y_via_p [on_grid [expr {$y_p + [lindex $cellbox($p) 3] + 0.45}]]
    vwire metal1 $x $y_via_n [expr {$y_n + [lindex $gate($n) 3]}] 0.23
    vwire metal1 $x [expr {$y_p + [lindex $gate($p) 1]}] $y_via_p 0.23
    via1 $x $y_via_n
    via1 $x $y_via_p
    vwire metal2 $x $y_via_n $y_via_p 0.2
}

# A strip of a device (side -1 left, 1 right) carried into the channel up to
# a level.
proc strip_to {k column row side y} {
    global x_column chan cellbox y_channel y_pmos
    lassign [column_devices $k $column] n p
    set x [expr {$x_column($column) + $side * [strip_offset $n]}]
    if {$row eq "n"} {
        set y_end [expr {$y_channel - [lindex $cellbox($n) 3] + [lindex $chan($n) 3] - 0.1}]
        vwire metal1 $x $y_end [expr {$y + 0.115}] 0.23
    } else {
        set y_end [expr {$y_pmos - [lindex $cellbox($p) 1] + [lindex $chan($p) 1] + 0.1}]
        vwire metal1 $x [expr {$y - 0.115}] $y_end 0.23
    }
    return $x
}

# A source tied to its own guard ring by local interconnect.
proc tie {k column row side} {
    global x_column chan cellbox ring y_channel y_pmos
    lassign [column_devices $k $column] n p
    set name [expr {$row eq "n" ? $n : $p}]
    set x [expr {$x_column($column) + $side * [strip_offset $name]}]
    set x_bar [expr {$x_column($column) + $side * ([lindex $ring($name) 2] - 0.085)}]
    if {$row eq "n"} {
        set y_cell [expr {$y_channel - [lindex $cellbox($n) 3]}]
    } else {
        set y_cell [expr {$y_pmos - [lindex $cellbox($p) 1]}]
    }
    set y_mid [expr {$y_cell + 0.5 * ([lindex $chan($name) 1] + [lindex $chan($name) 3])}]
    rect locali $x [expr {$y_mid - 0.15}] $x_bar [expr {$y_mid + 0.15}]
}

# An inverter column: sources on the left, drains joined across the channel.
proc inverter {k column} {
    global y_channel y_pmos
    place_column $k $column
    tie $k $column n -1
    tie $k $column p -1
    strip_to $k $column n 1 $y_pmos
    return [strip_to $k $column p 1 $y_channel]
}

# Output of a column to the gate of the next one, through a via at the
# column's middle.
proc stub {k column next {last ""}} {
    global x_column x_middle y_level
    set x_drain [expr {$x_column($column) + [strip_offset [lindex [column_devices $k $column] 0]]}]
    set y $y_level(stub)
    hwire metal1 $x_drain $x_middle($column) $y 0.23
    via1 $x_middle($column) $y
    if {$last eq ""} {
        set last $next
    }
    hwire metal2 $x_middle($column) $x_column($last) $y 0.2
}

# A drain up to metal3 or metal4 at the column's middle.
proc riser {k column level {top 3}} {
    global x_column x_middle y_level
    set x_drain [expr {$x_column($column) + [strip_offset [lindex [column_devices $k $column] 0]]}]
    set x $x_middle($column)
    set y $y_level($level)
    hwire metal1 $x_drain $x $y 0.23
    via1 $x $y
    via2 $x $y
    if {$top == 4} {
        via3 $x $y
    }
    return $x
}

# ONE PHASE
proc phase {k} {
    global mirror x_column x_middle y_level y_channel y_pmos x_back x_left x_right
    set mirror [expr {$k == 1 ? 1 : -1}]
    set other [expr {3 - $k}]

    # FEEDBACK DELAY
    foreach column {fa fb fc} {
        inverter $k $column
    }
    stub $k fa fb
    stub $k fb fc
    # back_k leaves to the left and crosses the axis on metal4.
    set x [riser $k fc back]
    hwire metal3 $x $x_back($k) $y_level(back) 0.3
    via3 $x_back($k) $y_level(back)
    # back of the other phase arrives on the NAND's second pair.
    hwire metal3 $x_back($other) $x_column(nandb) $y_level(in) 0.3
    via3 $x_back($other) $y_level(in)
    via2 $x_column(nandb) $y_level(in)

    # NAND
    # First pair: both drains on the left, the NMOS source (stack) right.
    # Second pair: NMOS drain (stack) left, PMOS drain right.
    place_column $k nanda
    place_column $k nandb
    tie $k nanda p 1
    tie $k nandb n 1
    tie $k nandb p -1
    set x_set [strip_to $k nanda n -1 $y_pmos]
    strip_to $k nanda p -1 $y_channel
    set x_stack [strip_to $k nanda n 1 $y_level(stack)]
    set x_stack2 [strip_to $k nandb n -1 $y_level(stack)]
    hwire metal1 $x_stack $x_stack2 $y_level(stack) 0.23
    strip_to $k nandb p 1 $y_level(set)
    hwire metal1 $x_set $x_middle(nandb) $y_level(set) 0.23
    via1 $x_middle(nandb) $y_level(set)
    hwire metal2 $x_middle(nandb) $x_column(da) $y_level(set) 0.2

    # TAPER AND OUTPUTS
    foreach column {da db out outb} {
        inverter $k $column
    }
    stub $k da db
    stub $k db out outb
    set x [riser $k out phase]
    hwire metal3 $x_column(fa) $x_right $y_level(phase) 0.3
    via2 $x_column(fa) $y_level(phase)
    set x [riser $k outb phaseb]
    hwire metal3 $x $x_right $y_level(phaseb) 0.3
}

load hv_clkgen -silent
phase 1
# INPUT
# CLKP enters on metal3 from the left edge to the input inverter and the
# NAND of phase 1. The inverted clock crosses the axis on metal4 to the NAND
# of phase 2.
set mirror 1
inverter 1 in
hwire metal3 $x_left $x_column(nanda) $y_level(clock) 0.3
via2 $x_column(in) $y_level(clock)
via2 $x_column(nanda) $y_level(clock)
set x_inverted [riser 1 in clockb 4]
phase 2
set mirror -1
via3 $x_inverted $y_level(clock)
hwire metal3 $x_inverted $x_column(nanda) $y_level(clock) 0.3
via2 $x_column(nanda) $y_level(clock)

# CROSSINGS
set mirror 1
vwire metal4 $x_back(1) [expr {-$y_level(in)}] $y_level(back) 0.3
vwire metal4 $x_back(2) [expr {-$y_level(back)}] $y_level(in) 0.3
vwire metal4 $x_inverted [expr {-$y_level(clock)}] $y_level(clockb) 0.3

# SUPPLIES
# The NMOS rings of the two phases meet in metal1 across the axis at the
# first feedback column, the PMOS rings in one metal1 line right of the
# outputs.
set name [lindex [column_devices 1 fa] 0]
set x_vss [on_grid [expr {$x_column(fa) - $ring_half(fa) + 0.085}]]
set y_vss [on_grid [expr {$y_channel - ([lindex $cellbox($name) 3] - [lindex $cellbox($name) 1]) + 0.265}]]
foreach mirror {1 -1} {
    ring_contact $x_vss $y_vss
}
set mirror 1
vwire metal1 $x_vss [expr {-$y_vss}] $y_vss 0.29
set name [lindex [column_devices 1 outb] 1]
set y_vdd [on_grid [expr {$y_pmos + 0.5 * ([lindex $cellbox($name) 3] - [lindex $cellbox($name) 1])}]]
foreach mirror {1 -1} {
    ring_contact $x_middle(outb) $y_vdd
    hwire metal1 $x_middle(outb) $x_vdd $y_vdd 0.29
}
set mirror 1
vwire metal1 $x_vdd [expr {-$y_vdd - 0.145}] [expr {$y_vdd + 0.145}] 0.3
paint_contacts

# PORTS
# The four phases on metal3 at the right edge, which faces the pump.
set mirror 1
net_label CLKP metal3 [expr {$x_left + 0.2}] $y_level(clock)
net_label PH1 metal3 [expr {$x_right - 0.2}] $y_level(phase)
net_label PH1B metal3 [expr {$x_right - 0.2}] $y_level(phaseb)
net_label VDD metal1 $x_vdd 0
net_label VSS metal1 $x_vss 0
set mirror -1
net_label PH2 metal3 [expr {$x_right - 0.2}] $y_level(phase)
net_label PH2B metal3 [expr {$x_right - 0.2}] $y_level(phaseb)
set mirror 1

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
set bbox [lmap value [select bbox] {expr {$value * [cif scale out]}}]
lassign $bbox x1 y1 x2 y2
puts [format "hv_clkgen: %.2f by %.2f um, %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

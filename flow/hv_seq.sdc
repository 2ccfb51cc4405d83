# CLOCK
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The flow reads this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Each output drives a buf_2 of the macro top through about 10 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.012 [all_outputs]

# ASYNCHRONOUS INPUTS
# RST_N, EN, CMP and TRIM have no clock of their own. A zero input delay on
# clk gives their paths a start, and the bounds below replace the clock's
# check.
set_input_delay -clock clk 0.0 [get_ports {rst_n en cmp trim*}]

# CLEAR
# RST_N and EN clear every register asynchronously. Release needs no check,
# since every register's next value in OFF is its reset value and EN enters
# through a two-flop synchroniser. The bound makes the clear reach every
# register within a tenth of a period.
set_max_delay 25.0 -ignore_clock_latency -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# COMPARATOR
# CMP is asynchronous to the clock and enters a synchroniser whose first stage
# samples on the falling edge. The bound keeps the wire short against the
# comparator's own delay of up to 100 ns.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# LEVEL CODE
# TRIM is a static setting. It must be steady from EN's rise until the
# synchroniser has passed it, and the bound keeps its wire short.
set_max_delay 25.0 -ignore_clock_latency -from [get_ports trim*]
set_false_path -hold -from [get_ports trim*]

# CLOCK GATE ENABLE
# PUMP_ENABLE leaves a flop on the falling edge and passes a buf_2 and an
# and2b_1 to the latch of the dlclkp clock gate, which closes at the next
# rising edge of the same clock pin. The budget holds both cells and the
# latch's setup at the slow corner. The latch's hold is under 10 ps and the
# two cells cover it.
set_output_delay -clock clk -max 2.0 [get_ports pump_enable]
set_output_delay -clock clk -min 0.0 [get_ports pump_enable]

# ANALOG CONTROLS
# The analog blocks and pins see each level within 20 ns of the clock edge.
set analog_outputs [get_ports {cmp_enable discharge hv_ok timeout raise*}]
set_output_delay -clock clk -max [expr {$period - 20.0}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

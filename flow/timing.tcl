# One corner a session, as sign-off times it, so that no latency mixes two
# libraries.
foreach name {HV_SEQ_CORNER HV_SEQ_LIB HV_SEQ_ODB HV_SEQ_SPEF HV_SEQ_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "ERROR: $name is not set"
    exit 1
  }
}

read_liberty $::env(HV_SEQ_LIB)
read_db $::env(HV_SEQ_ODB)
set ::clock_tree_built 1
source $::env(HV_SEQ_SDC)
read_spef $::env(HV_SEQ_SPEF)

puts "== CORNER =="
puts "corner $::env(HV_SEQ_CORNER)"
puts "liberty [file tail $::env(HV_SEQ_LIB)]"

puts "== UNITS =="
report_units

# PARASITICS
# Unused outputs (a half adder's sum, tie and dummy load pins) have no net
# in the SPEF. Only a driver with a load counts.
puts "== PARASITICS =="
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set loaded {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "" || $net eq "NULL"} {
    continue
  }
  if {[llength [get_pins -quiet -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0} {
    lappend loaded $name
  }
}
puts "unannotated loaded drivers [llength $loaded] $loaded"

# Every endpoint and input constrained.
puts "== CHECKS =="
check_setup -verbose

puts "== SETUP =="
report_worst_slack -max -digits 4
report_checks -path_delay max -group_path_count 5 -digits 4

puts "== HOLD =="
report_worst_slack -min -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4

puts "== END =="

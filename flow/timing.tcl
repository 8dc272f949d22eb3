# One corner of the routed block, read in a session of its own.
read_liberty $::env(SEGNULL_LIB)
read_db $::env(SEGNULL_ODB)

# The SDC measures the tree, so the wires are read ahead of it. They are read again after it
# because a load set after the SPEF is timed wrongly until then.
read_spef $::env(SEGNULL_SPEF)
set ::clock_tree_built 1
source $::env(SEGNULL_SDC)
read_spef $::env(SEGNULL_SPEF)

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PATHS
report_units
report_clock_properties
report_clock_skew
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
check_setup -verbose

# FIGURES
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "no $name slack at the $::env(SEGNULL_CORNER) corner ($value)"
  }
}
set out [open $::env(SEGNULL_FIGURES) w]
puts $out [format "setup_slack_%s_ns = %.3f" $::env(SEGNULL_CORNER) $setup]
puts $out [format "hold_slack_%s_ns = %.3f" $::env(SEGNULL_CORNER) $hold]
close $out

# routed design at one liberty corner, named by TIMING_CORNER
set libraries [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set report $::env(TIMING_REPORT)

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef

set setup [worst_slack -max]
set hold [worst_slack -min]
# An unconstrained design reports an infinite slack, which must never read as met.
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path at the $corner corner"
  }
}

set out [open $report w]
puts $out "corner $corner"
puts $out [format "setup_slack_ns %.4f" $setup]
puts $out [format "hold_slack_ns %.4f" $hold]
close $out

report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report

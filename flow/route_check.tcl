# detailed router's own check of the final design, its count ahead of its markers
set results $::env(TIMING_RESULTS)
set report $::env(ROUTE_REPORT)

read_db $results/6_final.odb
drt::check_drc -output_file $report.markers

set count 0
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category ne "NULL"} {
  set count [$category getMarkerCount]
}
set markers [open $report.markers]
set out [open $report w]
puts $out "route_violations $count"
puts -nonewline $out [read $markers]
close $markers
close $out
file delete $report.markers

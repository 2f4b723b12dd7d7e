# Final routing and antenna checks

read_db $::env(FINAL_ODB)

# Check the routed layout as a whole
drt::check_drc -output_file $::env(CHECKS_DIR)/drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
set markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
puts "checks: $markers routing markers"
check_antennas -report_file $::env(CHECKS_DIR)/antenna.rpt
puts "checks: done"

# Final routing and antenna checks

read_db $::env(FINAL_ODB)

# Check the routed layout as a whole
drt::check_drc -output_file $::env(CHECKS_DIR)/drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
set markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]
puts "checks: $markers routing markers"
check_antennas -report_file $::env(CHECKS_DIR)/antenna.rpt

# Count the logic cells and their area
# Masters of class CORE alone are counted, so fill, decap, tap and antenna
# diode cells are left out, while clock and repair buffers are kept.
set block [ord::get_db_block]
set per_micron [[[$block getDb] getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $per_micron / $per_micron}]
}
puts [format "checks: %d logic cells, %.1f um2" $cells $area]
puts "checks: done"

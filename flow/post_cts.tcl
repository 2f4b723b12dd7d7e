# Sequencer clock and timing repair after the tree

# Feed the registers behind the mux, swap and cal ports from their own buffer
# These controls must settle 1.8 ns after the strobe fall, and the balanced
# tree's latency alone takes 1.2 ns of that at the slow corner. They are
# falling-edge registers, which meet the rising-edge ones only across half a
# period, so they need no balance with the tree.
set block [ord::get_db_block]
set root [[$block findBTerm strobe] getNet]

proc fall_register {net} {
    foreach pin [$net getITerms] {
        if {![$pin isOutputSignal]} continue
        set inst [$pin getInst]
        if {[$inst findITerm CLK_N] ne "NULL"} { return $inst }
        set input [$inst findITerm A]
        if {$input ne "NULL" && [$input getNet] ne "NULL"} {
            foreach source [[$input getNet] getITerms] {
                if {[$source isOutputSignal] && [[$source getInst] findITerm CLK_N] ne "NULL"} {
                    return [$source getInst]
                }
            }
        }
    }
    return ""
}

set sinks {}
set x 0
set y 0
foreach port [$block getBTerms] {
    if {![regexp {^(sel\[[0-9]+\]|swap|cal)$} [$port getName]]} continue
    set inst [fall_register [$port getNet]]
    if {$inst eq ""} {
        error "post_cts: [$port getName] is not driven by a register of the strobe fall"
    }
    set pin [$inst findITerm CLK_N]
    if {[lsearch -exact $sinks $pin] >= 0} continue
    lappend sinks $pin
    lassign [$inst getLocation] left bottom
    set x [expr {$x + $left}]
    set y [expr {$y + $bottom}]
}
set net [odb::dbNet_create $block strobe_fall]
$net setSigType CLOCK
set buffer [odb::dbInst_create $block \
    [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_16] strobe_fall_buffer]
[$buffer findITerm A] connect $root
[$buffer findITerm X] connect $net
set leaves {}
foreach pin $sinks {
    set old [$pin getNet]
    $pin disconnect
    $pin connect $net
    if {[lsearch -exact $leaves $old] < 0} { lappend leaves $old }
}
$buffer setLocation [expr {$x / [llength $sinks]}] [expr {$y / [llength $sinks]}]
$buffer setPlacementStatus PLACED
puts "post_cts: [llength $sinks] control registers moved to strobe_fall_buffer"

# Remove tree buffers left without a load
foreach old $leaves {
    if {[llength [$old getITerms]] != 1} continue
    set driver [[lindex [$old getITerms] 0] getInst]
    puts "post_cts: removing [$driver getName], which now drives nothing"
    odb::dbInst_destroy $driver
    odb::dbNet_destroy $old
}

# Legalise, then repair setup and hold with the tree in place
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

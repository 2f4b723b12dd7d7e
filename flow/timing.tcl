# Final timing at one corner

# Load the routed layout with the corner's cells
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)

# Extract parasitics with the corner's rules
define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
write_spef $::env(TIMING_DIR)/$::env(CORNER).spef
read_spef $::env(TIMING_DIR)/$::env(CORNER).spef

# Constrain with the flow's own SDC and a propagated tree
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Report constraint gaps, setup and hold
proc report_to {name body} {
    sta::redirect_file_begin $::env(TIMING_DIR)/$::env(CORNER)_$name.rpt
    uplevel 1 $body
    sta::redirect_file_end
}
report_to check {
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
report_to setup {
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
        -fields {slew cap input_pins} -digits 3
}
report_to hold {
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
        -fields {slew cap input_pins} -digits 3
}
puts "timing: $::env(CORNER) reports written"

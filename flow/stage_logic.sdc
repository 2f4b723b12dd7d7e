# Calibration logic timing

# Strobe
# Time 0 is the strobe rise, 48.5 ns into the 50 ns period of the stage, and
# the pulse is 0.7 ns high. The period stays at 20 MS/s, because the stage
# fixes every port's window within it. The margin is what those windows leave.
create_clock -name strobe -period 50.0 -waveform {0.0 0.7} [get_ports strobe]
set_clock_uncertainty -setup 0.2 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# Drive and load
# The phase generator drives the strobe with 100 ps edges through 50 ohm.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_drive 0.05 [get_ports strobe]
set_input_transition 0.1 [get_ports strobe]
set_load 0.02 [all_outputs]

# Derate cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port windows count from the strobe at its port, not from the mean arrival at
# the registers. The stage times code and decisions against the strobe that it
# sends, and the clock tree delays the capture.

# Decisions valid from 24.5 ns until pc falls at 49.0 ns
set_input_delay -clock strobe -max 26.0 [get_ports {decisions[*]}]
set_input_delay -clock strobe -min 0.5 [get_ports {decisions[*]}]

# Residue code, settled 2 ns before the strobe and stable until 51.0 ns
# The code follows the residue up to the strobe, so only the capture register
# may see it.
set_input_delay -clock strobe -max 48.0 [get_ports {code[*]}]
set_input_delay -clock strobe -min 2.5 [get_ports {code[*]}]

# Reset released between 2 and 25 ns after a strobe fall, clear of both edges
set_input_delay -clock strobe -clock_fall -max 25.0 [get_ports rst_n]
set_input_delay -clock strobe -clock_fall -min 2.0 [get_ports rst_n]

# Leave the reset out of the control outputs
# The reset forces the controls of count 0, which the cleared registers
# already hold, so releasing it never moves a control, and asserting it is
# asynchronous and lasts whole periods.
set_false_path -from [get_ports rst_n] -to [get_ports {sel[*] swap cal force_val[*] force_en}]

# Controls of the next conversion, launched by the strobe fall
# The mux, swap and cal must settle before p1 rises at 51.0 ns, 1.8 ns after
# the fall. The forced decisions are used from 74 ns. Every control holds
# until the fall that changes it, later than p2 and pc fall at 49.0 ns.
set_output_delay -clock strobe -clock_fall -max 48.2 [get_ports {sel[*] swap cal}]
set_output_delay -clock strobe -clock_fall -max 25.2 [get_ports {force_val[*] force_en}]
set_output_delay -clock strobe -clock_fall -min 0.0 \
    [get_ports {sel[*] swap cal force_val[*] force_en}]

# Results, registered by the next stage at the following strobe rise
set_output_delay -clock strobe -max 2.0 [get_ports {corrected[*] valid cal_done}]
set_output_delay -clock strobe -min 0.0 [get_ports {corrected[*] valid cal_done}]

# Strobe waveform after global routing

# Restore the strobe's 0.7 ns pulse
# The flow's reference-clock step creates the clock again with its period
# alone, which moves the fall to half the period for every later step.
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# Add diodes where a net is within half its antenna ratio
# A few nets came out of detailed routing over the ratio that their global
# routes had met, and the diodes then added cost a second detailed route.
repair_antennas -diode_only -ratio_margin 50 -iterations 5
check_antennas

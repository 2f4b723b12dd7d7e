# Strobe waveform after global routing

# Restore the strobe's 0.7 ns pulse
# The flow's reference-clock step creates the clock again with its period
# alone, which moves the fall to half the period for every later step.
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

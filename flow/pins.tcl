# Port placement

# Keep the strobe and the controls of the next conversion together
# The mux, swap and cal must follow the strobe fall within 1.8 ns, so their
# ports, their registers and the strobe's port share one stretch of the top
# edge, with the strobe in the middle.
set controls {}
for {set k 1} {$k <= 8} {incr k} { lappend controls "sel\[$k\]" }
lappend controls strobe swap cal
for {set k 9} {$k <= 15} {incr k} { lappend controls "sel\[$k\]" }
for {set k 1} {$k <= 15} {incr k} { lappend controls "force_val\[$k\]" }
lappend controls force_en
set_io_pin_constraint -region top:* -pin_names $controls
set_io_pin_constraint -group -order -pin_names $controls

Design review
=============

The plan of lynstage was reviewed before any circuit existed, again in a second round on the plan
and the specification, and in two more rounds on the drawn core, the model, the drawn sampling
network and the CPU budget. Each finding below was worked as a concrete failing case, and the plan
was changed for it. No limit of the specification was eased. The last column names the test or
run in this project that fails if the fault comes back.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The digitizer sampled at strobe and the logic registered on the same edge, so each code was
       paired with the decisions of the next conversion. Every jump read about -1640 codes and
       Newton-Raphson diverged.
     - serious
     - The bench digitizer is a continuous quantizer, and the logic's input register is the only
       sampler. At strobe n it takes the code and the decisions of conversion n.
     - ``tests/test_records.py`` (a one-conversion lag must be detected); the logic bench, whose
       case with a one-conversion lag must fail (``tests/test_logic_bench.py``); the stage bench
       at tt, which checks the engine's output against the reference arithmetic.
   * - R2
     - Widening the ladder feeds by 11.4 mV moved no level across a threshold, so ``shift_lsb``
       compared two calibrations and tested nothing.
     - serious
     - The shifted run moves ladp and ladn 11.4 mV towards each other, so the outer thresholds move
       inwards by 20 mV and about eight levels change region.
     - The stage bench counts the levels whose thermometer code changes in the inward run and
       exits non-zero below six. It also shifts the taps outwards and takes the worse shift.
   * - R3
     - A best-fit line through the reconstructed levels hid any error in alpha (a lost unit 16, a
       factor of two, too few Newton-Raphson steps).
     - serious
     - ``error_lsb`` holds the slope at 1 and removes only the mean offset.
     - ``tests/test_figures.py`` (a 1% gain error fails the 1 LSB bound at full scale); the stage
       bench.
   * - R4
     - In calibration the bus settles slowly through a ladder tap, so the last state of the
       measured unit leaked into each jump and bent the prefix sums by about 1 LSB.
     - serious
     - Phase pr shorts the two bottom plates of every MDAC unit and comparator capacitor before
       each sample, and each step runs in the order A B B A.
     - The stage bench at every corner; ``tests/test_calibration.py`` checks the A B B A
       averaging; ``make pr-low`` runs the stage at ss_hot with pr held low, and the datasheet
       records its result.
   * - R5
     - At ss_cold a standard transmission gate is off from about 0.89 V to 1.02 V, so mid-rail
       switches (summing-node reset, output short, bottom-plate shorts, calibration mux, tap
       switches) left about 5 LSB of the last residue.
     - serious
     - Every mid-rail switch uses lvt devices or a boosted gate, with at least 0.15 V of overdrive
       at ss_cold.
     - The settle bench and the ladder on-resistance deck print each switch's on-resistance at
       every corner.
   * - R6
     - Two stage transients in parallel, four corners and a fault aimed at the stage row did not
       fit the CI time.
     - serious
     - hd3 runs without decisions or logic, and every planted fault aims at a short bench. The
       stage command first ran its two transients one after the other. Finding T1 restated the
       budget in CPU minutes, and the two runs now start together.
     - The CPU minutes of every bench from the CI run, recorded in the design notes.
   * - R7
     - The noise budget left out the summing-node share of kT/C and the bus.
     - minor
     - The budget carries both terms, and the amplify phase is held to 120 uV at ss_hot.
     - The noise bench prints the kT/C and amplify terms apart.
   * - R8
     - An offset-binary code would shift the corrected output by 2048/alpha codes, and the
       headroom gain gives alpha near 1.39, outside the range first stated.
     - minor
     - The code is two's complement with 0 at zero residue, and alpha is stated as 1.35 to 1.70.
     - ``tests/test_records.py`` decodes a known code sequence.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 16 equal capacitors a logic that assigned the jumps to the wrong units, or used
       j x beta_16 / 16, still passed. With units 1 to 8 1% large and 9 to 16 1% small, the error
       would be about 2.5 LSB.
     - serious
     - The stage runs give the 16 units fixed, unequal errors near +/-1% (unit 16 included). The
       stage bench scales each unit's kit capacitor with ``alter`` (finding T2), so the product
       cells carry no error parameter.
     - The stage bench at every corner (nominal and shifted runs).
   * - S2
     - No bench measured the sampling skew between the MDAC and the comparators, which the model
       and the residue range depend on. A 1 ns skew at 9.7 MHz full scale would push the residue
       past the digitizer's 200 mV.
     - serious
     - A short transistor bench with live decisions and a full-scale 9.7 MHz input at every
       corner, whose skew the model takes, and a model back end that clips at 200 mV.
     - The skew deck, which the model bench runs at every corner for the model's skew, with the
       project row skew (within 100 ps).
   * - S3
     - The logic changed the forcing at strobe, 0.5 ns before p2 fell, so a real next stage would
       sample a residue already moving.
     - serious
     - The logic captures at the strobe's rising edge (48.5 ns) and changes every control at its
       falling edge (49.2 ns), after p2 and pc fall.
     - ``tests/test_logic_cosim.py`` checks that every control moves between the fall of p2 and
       the rise of p1.

Third round: the drawn core, the model and the CPU budget
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each stage transient took 24 to 32 minutes, so four corners cost 190 to 256 CPU minutes
       before extraction and the model, and a fault aimed at a stage figure would rerun all four.
     - serious
     - The budget is 40 CPU minutes a corner for the stage and 200 for every bench. The two stage
       runs start together, the stage deck uses a relative tolerance of 3e-4 and a 1 ns step limit
       (a third fewer iterations, error_lsb moved by 0.012 LSB at tt), and every fault aims at a
       short bench.
     - The stage bench prints its CPU minutes at every corner, and the design notes record every
       bench's CPU minutes from the CI run. The model's sndr row comes from the short model
       bench, and the planted model fault aims at it. The final CI run took 156.2 CPU minutes
       in all (finding U3).
   * - T2
     - Unit errors written as 50 fF x (1 + e_k) erased the capacitor corner of the sampling units
       and left it on the feedback units, so alpha fell to about 1.25 at ss_hot.
     - serious
     - The stage bench reads the value of every kit MIM element on each unit's bottom-plate nets
       and scales it by (1 + e_k) with ``alter``, on the schematic and the extracted core alike.
     - The stage bench prints alpha for both runs at every corner.
   * - T3
     - Each side calibrated its own codes, so a model with alpha 10% off still matched the
       transistors within 0.05 LSB.
     - serious
     - model_lsb reconstructs both sides with the transistors' calibration, with the model's
       noise off.
     - ``tests/test_model.py`` (a model with alpha 10% off fails the 0.5 LSB bound, and one that
       lost the unit errors fails too); the stage bench prints model_lsb and the differences in
       alpha and each beta_j at every corner.
   * - T4
     - The noise bench named a device inside the core, which the flat extracted netlist renames,
       so the noise row would fail on the drawn core.
     - serious
     - The noise bench reads only the total output noise. A short deck on the opamp cell checks
       that res_high_po makes noise.
     - The noise bench on the extracted core at tt and ss_hot, and the opamp_noise bench.
   * - T5
     - The gate line sits 2.8 to 2.9 V above the bulk of every sampling switch in the track
       phase, against a rule written for any two terminals, and the gate-line cascode saw 2.06 to
       2.19 V at the fall of p1.
     - serious
     - The 1.98 V rule applies to gate-source, gate-drain and drain-source. The bootstrap was
       mended so every device stays within it.
     - The bootsw bench (project row bootsw_voltage) at every corner.

Fourth round: the drawn sampling network and the CPU budget
-----------------------------------------------------------

This round read the plan for drawing bootsw and mdac_switches and the restated CPU budget, with
short simulations of the bootstrap cell at ff_cold. Both blocks are now drawn and every bench
simulates their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ff_cold the enable inverter's pfet in bootsw had 8 mV of margin to 1.98 V, because fen
       dipped below ground at the rise of p1. About 0.6 fF of wiring from fen to bot2 or pg2 in a
       drawn cell would take it over.
     - serious
     - The schematic is brought to at most 1.95 V at every corner before the cell is drawn. In
       the layout the clock and enable nets stay off the boosted nets behind a grounded track and
       never under a bootstrap plate, and their couplings are read from the extraction.
     - The bootsw bench (project row bootsw_voltage) at every corner on the extracted cell and the
       drawn network, at most 1.943 V in the final CI run. The couplings between the clock and
       enable nets and the boosted nets in the extracted cell are at most 0.23 fF each, listed in
       the design notes.
   * - U2
     - No netlist gave the sampling bus any resistance, and the sub-ADC put all 15 comparators on
       one bus node. A 0.5 um metal-2 bus along 15 comparators would make the far one sample about
       29 ps after the near one, past the 200 ps skew window.
     - serious
     - The wiring between blocks becomes one include of metal-resistor segments, one a comparator
       pitch, at the floorplan's widths, and the bus along the comparators is at least 3 um of
       metal 2. The skew is closed again with these segments.
     - The skew deck at every corner with the segmented bus of ``cells/wiring.sp`` (project row
       skew, -92.3 to +92.1 ps in the final CI run), which prints the bus delay from the feed at
       comparator 8 to comparators 1 and 15 (at most 1.31 ps).
   * - U3
     - Eight stage transients and the other benches already took more than 200 CPU minutes, and
       every drawn block adds MOSFETs, one for each finger, and checks in two configurations.
     - serious
     - The budget is closed before the drawing by named cuts, each measured in Newton iterations,
       time points and MOSFET counts, and every drawn block uses the fewest fingers that fit.
     - ``.ci/run`` prints its own CPU minutes at its end, and the design notes record them with
       every bench's minutes, the stage's iterations and time points, the MOSFET counts and the
       logic's cells for each CI run. The cuts: the logic from 5,405 to 2,580 cells, the comparator
       from 44 to 36 devices, and signoff on half the cores (a third since the stage runs three
       transients). CI took 156.2 CPU minutes before the drawing, 182.2 with the drawn network and
       161.9 with three stage transients. The drawn blocks'
       extracted MOSFET counts (bootsw 37 against 37, mdac_switches 294 against 286) are in the
       design notes.
   * - U4
     - A slice that holds both sides of a unit cannot reach the core's bottom-plate ports, which
       lie 67.7 um apart for unit 1 and 1.7 um for unit 16, with wires of equal length.
     - minor
     - mdac_switches is two mirrored half-rows of single-side slices, each in the order of its
       side's ports.
     - The layout picture in the datasheet, the LVS match of the drawn block, and the skew deck on
       the extracted slices.
   * - U5
     - settle, loop, noise, bootsw and offset instantiate the leaf cells directly, so once the wire
       loads leave the drawn leaves these decks would run with a lighter bus than the stage.
     - minor
     - The estimated wiring between blocks is one include, used by the levels and by every deck
       that instantiates leaves.
     - ``cells/wiring.sp``, used by mdac, subadc and stage and by the settle, loop, noise, hd3,
       bootsw, offset and skew decks and the model's block simulations. The settle bench (project
       rows settling and core_settling) and the bootsw bench run on the drawn network with it.

Found on the built stage
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At ss_hot the first calibration conversion after a tap change read 16 codes low, leaving
       jumps 7 codes short.
     - minor
     - Ladder segments of 203 ohm, 25 ohm shorter at the ends.
     - Stage bench: both shift directions, first_sample_codes.

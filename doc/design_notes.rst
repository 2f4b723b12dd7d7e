Design notes
============

Each design failure met while bringing up lynstage is kept here with its cause and its fix. The
figures come from schematic runs with ``signoff sim`` unless a note says otherwise.

Residue amplifier
-----------------

Amplify-phase noise too high
   The first cut gave 183 uVrms input-referred for the amplify phase alone at tt, because the
   pair's thermal noise was integrated over about 130 MHz with only 0.75 pF of load. A 0.7 pF
   capacitor across the outputs (two 350 fF MIM units turned opposite ways) brings it to 89 uV at
   tt and 95 uV at ss_hot. The settling error at ss_hot rises to 0.22 mV, well inside 1.5 mV.

Summing-node capacitance 1.76 pF in p1
   A 0.9 kohm output short let the opamp's outputs follow its inputs with a gain near 1, which
   Miller-multiplied C_F onto the summing nodes and raised the kT/C term. A 24/0.35 lvt pfet in
   parallel with a 6/0.15 lvt nfet (about 300 ohm) brings the capacitance to 1.49 pF and the
   summing-node term from 151 to 139 uV.

pr and unit-16 shorts too slow at ss_cold
   A 2/0.35 pfet gave 9.4 kohm, only five time constants in the 1.4 ns pr window. A 4/0.35 lvt
   pfet with a 2/0.15 lvt nfet gives 4.2 kohm.

Decisions held through p1 shorted the bus
   A bench that held a decision high through p1 joined busp to busn through the reference lines.
   Decisions must be low outside p2, as the comparator makes them, and the benches drive them so.

One shared bootstrap capacitor overstressed a pfet
   Holding the front switch off in cal mode with the gate-line capacitor put 2.6 V across a pfet.
   bootsw has a 1 pF capacitor for the gate line and a separate 250 fF capacitor that drives the
   front switch only while p1 is high and cal is low.

Bootstrap cascode overshoot (open)
   At the fall of p1 the gate-line cascode sees 2.06 to 2.19 V drain to source for under 0.2 ns.
   The static level stays at or below 1.7 V. This is open for the drawn design.

No place to break the loop
   The opamp sits inside mdac_core, so the core brings the opamp outputs (ampp, ampn) out apart
   from the outputs that carry C_F. The mdac level joins them, and the loop bench puts its
   zero-valued probe there.

Drawn MDAC core
---------------

Dummy column on the axis
   LVS reported bp11p to bp16p shorted to the n side, because the dummy ring's loop also ran over
   the inner column of the array. Dummies now sit on the outer ring alone.

outp shorted to outn
   Magic's nfet generator at l = 0.15 with nf = 2 alternates the gate contacts top and bottom even
   with ``botc 0``, and the gate bar joined them across the drain. The output-short nfet is drawn
   as one 6 um finger of the same size.

First DRC run with ten rule failures
   MIM bottom plates need 1.2 um between them (capm.2b), a MIM needs 1.34 um to unrelated metal 3
   (capm.11), and some metal 3 and metal 5 corners were too narrow. The array uses a 10 x 6.5 um
   pitch, a wider gap on the axis, and square-ended wires.

Off-grid vias
   The resistor pad centres fell off the 5 nm grid (x.1b). The script snaps every coordinate.

Reference resistor in three pieces
   Three 22 um pieces passed LVS, but the kit model adds an end resistance to each piece, about 3%
   more in all. The reference is one 66 um device standing beside the rows.

Opamp fault no longer reached the stage
   The planted fault that drew the tail as a 1:1 mirror patched cells/opamp.sp, which the
   extracted core no longer uses, so settle at tt stayed at 0.019 mV with it applied. The fault
   now patches the layout's device list (one finger instead of four) and gives 2.39 mV at tt.

Extraction at ss_hot
   The extracted core settles to 0.357 mV at ss_hot against 0.204 mV for the schematic, with
   635 fF of wiring in all (about 103 fF on each summing node). The other corners stay below
   0.14 mV (``signoff run signoff/mdac_core.toml``).

Sub-ADC and ladder
------------------

lvt switches miss the mid-rail rule
   At ss_cold an lvt nfet has a threshold of 0.77 V with its source at 0.9 V (0.03 V of
   overdrive), and between 0.81 and 0.86 V neither lvt device of a transmission gate reaches
   0.15 V. An lvt gate of 10/10 um was 0.9 to 1.3 kohm at the middle taps. Every mid-rail switch
   of the ladder mux and the comparators is a native 3.3 V nfet (nfet_03v3_nvt), whose threshold
   stays near 0 V with body effect, so each transmission gate becomes one device and the ladder
   needs no select inverters. Leakage is at most 11 nA (ss_hot).

Latch kickback through the shared taps
   With a bare StrongARM the kick of 15 latches moved the outer trip points by 16 to 41 mV,
   against a 5 mV budget. A wider tap switch, a balanced transmission gate with neutralisation,
   floating bottom plates and series gate switches all failed (15 to 43 mV, or a stalled latch).
   An always-on preamplifier with two 25 kohm res_high_po loads (gain 3 to 5) isolates the taps,
   at about 0.7 mW for the sub-ADC. It was first switched off in p1, but then turned on too slowly
   at ss_hot.

Taps not settled when the latch fired
   The bottom plates leave the bus at 22.5 ns, and at ss_hot comparator 4 was 6.2 mV off when pc
   rose at 24.0 ns. The sub-ADC buffers pc through four inverters, so the latches fire about
   0.33 ns later.

Smaller comparator fixes
   The latch took 0.84 ns at 100 mV and was resized. Force devices on the internal nodes lost to a
   full-scale input at the ss corners and moved to the latch outputs. ``d`` took about 1 ns to
   clear after pc fell, so the reset pfets were widened (about 0.33 ns at tt). Buffering p1e moved
   the sampling instant by 190 ps, so the comparators take p1e unbuffered.

Comparators need no pr short
   The comparators' bottom plates go back to their own taps after every sample and stay there
   until the next p1, so the charge they bring to the bus never depends on a decision. The
   comparator therefore leaves its pr port unused, unlike the MDAC, whose unit j + 1 would carry
   the last decision.

Sampling lag not matched (open)
   A comparator's top plate tracks through its 7 kohm reset switch, so it samples about 0.52 ns
   (tt) to 0.63 ns (ss_cold) before p1e falls. The MDAC's summing node tracks through about
   1 kohm on 1.5 pF and lags differently. The static levels of the stage bench do not see this, but
   a full-scale 9.7 MHz input would turn a skew of 0.5 ns into about 25 mV of decision error. The
   skew bench and the matching are open and listed in signoff/pending.

Ladder shift at ss_hot (open)
   In the first CI run the shifted stage run at ss_hot moved the reconstructed levels by up to
   0.3125 LSB (5 digitizer codes) against 0.3 LSB, while tt moved by at most 0.06 LSB. The
   largest moves are at the levels that change region, whose residue then sits near 90 mV, and
   they grow from -687.5 mV to -387.5 mV at the input. The jumps of the two calibrations agree
   within one code. The cause is not analysed yet, and the row stays in signoff/pending.

Logic
-----

A 51-bit output vector read wrong
   ngspice's Verilator shim reads output bit i with a 32-bit shift, so with one 51-bit output
   the bits 32 to 50 came back wrong in a cosimulation test. The output is split into two ports
   of under 32 bits each. Verilator keeps them in declaration order, so the d_cosim node list is
   still the planned order, and the Makefile checks that order after every build.

Reciprocal solved after calibration
   The only clock is the strobe, high for 0.7 ns, so the engine does one Newton-Raphson step per
   conversion. Conversions 64 to 67 run with valid low while 1/alpha is solved, and corrected
   levels start at conversion 68. The stage bench places level V_k on conversion 68 + k.

vlnggen took Verilator flags as its own
   ``ngspice vlnggen`` needs ``--`` before the Verilator flags, and it names its output after the
   first .v file, so the Makefile renames the library.

Command decks ran on two threads
   The stage deck first ran without ``set num_threads=1`` and took two cores. The stage bench's
   deck now sets it, because signoff reserves one core for a command bench.

Simulation
----------

Digitizer bits stalled Newton
   The residue digitizer first made its bits with floor() in B sources. As the residue swept
   through 97.66 uV codes, the bits jumped between Newton iterations, and the stage needed 2.6
   times the iterations (18,058 against 6,943 for four periods). Each bit is now read by a
   threshold bridge from a smooth 1 uV sine, because bit k of floor(x) is 1 exactly where
   sin(pi x / 2^k) is negative. The codes are unchanged.

Code and strobe tied at slow corners
   At ss_hot and ff_cold a code bit sometimes changed at the very time step of the strobe's rise,
   because the residue still crept by about one code and the strobe forces a time step. Both
   bridges had a 10 ps delay, so the logic and the records could take different codes, and the
   stage bench saw the engine differ from the reference arithmetic by one digitizer LSB. The code
   bridges now have a 1 ps delay and the strobe bridge 10 ps, so a code that changes at the strobe
   reaches the logic first. The stage bench fails if a code still changes at a strobe.

XSPICE tightens the transient
   ngspice sets trtol to 1 when an XSPICE device is present, which roughly doubles the stage's
   time steps. The stage decks set ``xtrtol=7``, the analog default, because the logic's events are
   timed by the bridges and not by the truncation error.

Time step capped by the print step
   ``tran 50p`` capped every step at 50 ps, and the power bench took 16 minutes for 18 periods.
   The transient decks use a 0.5 ns print step and the KLU solver, which gives about 11 s a
   period for the whole stage at tt on one thread.

meas lines read as figures
   Every ``meas`` prints ``name = value``, which signoff reads as a figure. The benches echo only
   the figures they mean, after ``linearize`` and vector indexing.

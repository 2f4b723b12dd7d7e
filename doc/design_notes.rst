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

Bootstrap devices above 1.98 V
   The bootsw bench found three causes. The gate-line cascode reached 2.19 V drain to source
   because gx1 fell faster than the gate line. The long-channel delay inverters kicked their
   outputs 0.26 to 0.36 V past the rails. At the rise of p1 the boost plate dipped to -0.27 V
   while xma1 was still on, so xma1 saw 2.31 V gate to drain at ff_cold. The cascodes were
   widened (xmcas1 4 to 16 um, xmcas2 2 to 6 um), the delay inverters are minimum length with a
   33 fF MIM load to keep their delay, xma1 and xma2 were widened to 10 and 4 um, and the p1b
   pull-up of the enable NOR moved to the supply side. The worst device now sees 1.88 V (tt),
   1.89 V (ss_hot), 1.93 V (ss_cold) and 1.97 V (ff_cold) (``signoff sim signoff/lynstage.toml
   bootsw --corner X``, schematic). At ff_cold the 1.9 V supply leaves only 80 mV for ordinary
   logic overshoot, so the margin there is 8 mV.

Bootstrap margin before the drawing
   At ff_cold the worst bootstrap device had 8 mV of margin, and about 0.6 fF of wiring from fen
   to bot2 or pg2 would have used it up. The cause was not the kick through xmk2's gate. p1b fell
   through the gate-drain capacitance of xmf1n while the cal pull-down was off, so fen dipped to
   -66 mV, then rose in about 40 ps and lifted fenb to 1.972 V. p1d overshot the supply by
   71 mV through xmi2 in the same way, the falling gate lines pulled the floating bottom plates
   to -0.3 V and with them the gates of xma1 and xma2, and the gate-line charging current held
   the bottom plates 50 mV below ground through xma1 and xma2. The fixes are a 30 fF MIM load on
   fen with xmf1n widened to 2 um to keep its fall time, 10 fF on p1d, xmi4 and xmi7 at
   1.5/3 um, and xma1 and xma2 at 16 and 8 um. The cal pfet of the enable gate went back to the
   supply side, because with cal high the node between the two pfets floated at the supply and
   the rise of p1b lifted it to 2.11 V at ff_cold (a scratch run in cal mode, now 1.94 V).

   The worst device now sees 1.840 V (tt), 1.879 V (ss_hot), 1.917 V (ss_cold) and 1.941 V
   (ff_cold) (``signoff sim signoff/lynstage.toml bootsw --corner X``, schematic), and at the
   crossings at most 1.917 V. Scratch runs of the bench with 1 fF from fen, fenb or p1b to each of
   top1, top2, gate, gf, pg1, pg2, bot1 and bot2 gave at most 1.958 V at ff_cold (fen to pg1),
   against 2.035 V before (fen to pg2). p1d is now the sensitive net: 1 fF from p1d to pg1 or
   pg2 gives 1.995 and 1.991 V at ff_cold, so the layout must keep p1d off those nets too. The
   bootstrap edges start later (the gate line rises 330 ps after p1 at ff_cold instead of
   247 ps), and the skew moved from -97.7 to -92.1 ps at ff_cold and from -61.7 to -70.8 ps at
   ss_hot (model bench, extracted core). Other figures moved by under 0.02 mW or 0.2 dB. Other
   trials at ff_cold: 5 fF on fen gave 1.972 V, 20 fF 1.950 V, a wider xmi2p 1.965 V, wider
   xma1 and xma2 with the old drivers 2.000 V, and wider enable pull-ups made the gate line fall
   26 ps later.

   The bootsw bench lists its devices once, each with its gate, drain and source, and a loop
   forms the three voltages. A node missing from the run withholds the figure.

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
   now patches the layout's device list (one finger instead of four) and gives 2.39 mV at tt
   (``signoff sim signoff/lynstage.toml settle --corner tt`` on a patched copy, extracted core).

Extraction at ss_hot
   The extracted core settles to 0.357 mV at ss_hot against 0.204 mV for the schematic, with
   635 fF of wiring in all (about 103 fF on each summing node). The other corners stay below
   0.14 mV (``signoff run signoff/mdac_core.toml``).

Drawn sampling network
----------------------

bootsw and mdac_switches are drawn like the core. ``layout/bootsw.py`` and
``layout/mdac_switches.py`` place Magic's device cells and draw the wires with klayout.db, and
``layout/lef.tcl`` writes a LEF view of each of the three drawn blocks from its GDS. Every bench
of both configurations simulates their extracted netlists.

Floorplan
   The blocks are placed as below, in the core's coordinates (x = 0 on the core's axis, the
   core's top edge at y = 42.5 um). ``cells/wiring.sp`` models every wire between blocks from
   these distances, as metal-2 segments of the kit's resistor (sky130_fd_pr__res_generic_m2)
   with Magic's area and edge capacitance (17.5 aF/um2 and 37.76 aF/um) split between their ends.

   .. list-table::
      :header-rows: 1

      * - Block
        - Place
        - Size
      * - mdac_core
        - x from -49.3 to 49.3 um, y from -105.8 to 42.5 um
        - 98.5 x 148.3 um
      * - mdac_switches
        - above the core after a 10 um channel for the bottom-plate fan-out, centred on the axis
        - 115.8 x 121.0 um
      * - bootsw, two
        - beside the outer ends of the switch row, the negative one mirrored, with bus and gate
          line 10 um from the row
        - 45.0 x 117.5 um
      * - comparator row
        - above the switch row, 15 comparators at a 20 um pitch, comparator 8 on the axis
        - about 300 um wide

   .. list-table:: Wires between blocks
      :header-rows: 1

      * - Wire
        - Metal 2
        - Segments
      * - bus, each side
        - 3 um wide
        - 10 um from bootsw to the switch row, 100 um from the row's axis end to comparator 8,
          then one 20 um segment a comparator both ways along the row
      * - gate line, each side
        - 1 um wide
        - as the bus
      * - bottom-plate fan-out, 32
        - 0.28 um wide
        - 17 to 29 um from each slice's pin to its core port

   The bus reaches the comparator row in its middle, so the far comparators are seven pitches
   from the feed. The skew deck prints the delay of the bus from comparator 8 to comparators 1
   and 15: 0.82, 1.31, 0.81 and 0.52 ps at tt, ss_hot, ss_cold and ff_cold in the CI run (the
   model bench, extracted blocks), against 5 ps allowed.

Slices
   mdac_switches is two half-rows of 16 single-side slices at a 3.0 um pitch, mirrored about the
   axis, each in the order of its side's core ports (unit 1 outermost). A slice holds the
   sampling switch, the two reference switches, the inverter of its up decision and its half of
   the bottom-plate short. Slices 15 and 16 are a second cell of the same outline that gates the
   references with the swap enable. The p2 reference switches, the clock buffers of p2, pr and
   swap, and the short gating of units 15 and 16 sit in a column on the axis, so the two 1 um
   reference straps are fed from the middle. The decisions d1 to d15 and db1 to db15 are pins in
   two pieces, one at each slice that they feed, which the level above joins, because it brings
   them from the comparators anyway.

bootsw bench on the drawn network
   The bootsw bench drove one bootstrap switch into 31 lumped unit switches and 30 fF. It now
   drives both switches through the wiring include into the drawn switch row with its units
   idle, the extracted core and the comparators' sampling networks (``benches/bus_load.sp`` on
   the comparator row's segments), so the gate line carries what it carries in the stage. It
   reads the positive side's devices with its input at 1.3 V. The bench took 4.4 CPU minutes
   over the four corners in the CI run, against 0.2 before.

Bottom plates coupled through the crossing tracks
   The first drawing split the short into two parallel halves, one in each slice, so each unit
   needed two crossing tracks, one from each plate to the other side's slice. The two ran side by
   side and coupled bp1p to bp1n by 16 fF (5 fF for unit 16). A capacitance between the two
   plates counts twice for the differential signal, and the skew at tt went from +93 to +139 ps
   (``signoff sim signoff/lynstage.toml model --corner tt``, the deck's trtol then at its default). The short is now two series halves,
   each a 2/0.15 lvt nfet and a 4/0.35 lvt pfet from the plate to a node that one crossing track
   a unit joins. Each plate carries about 14 fF of wiring and no coupling to its partner, and the
   skew at tt read +87 ps with the same deck (+92.1 ps with trtol = 1, below).

Series halves double the short's resistance
   Two 2/4 um halves in series act as one 1/2 um gate, so settle.ron_prshort_ohm rose from 4.19 to
   8.41 kohm at ss_cold, within its 10 kohm. Wider halves would add junction capacitance to every
   plate and gate load to prb, so they were not taken.

pr buffers too weak
   prb drove 32 short pfets of 4/0.35 from a 1 um pfet and a 0.5 um nfet. In a transient of the
   extracted block at ss_cold prb reached 10% 1.42 ns after pr rose and prd never reached 90%
   within the 1.3 ns pulse, so the short hardly closed. The buffers are now 4/8 um (prb) and 3/6
   um (prd). prb falls in 0.2 ns and prd rises in 0.5 ns, and prb is back at mid-rail 0.17 ns
   after pr falls, before p1 rises.

Gate-line bootstrap left its bottom plate early
   With the drawn switch row and the comparator row's gate line, the gate line carries more than
   the bench's old load of 30 fF and 31 lumped unit switches, and it rose after xma1 had already
   let go of bot1. bot1 then dipped below ground and xmk1 saw 1.920 V gate to source at tt and 1.955 V at
   ff_cold. The delay load on p1x is now 62 fF (5.5 um MIM) instead of 33 fF, which holds the
   bottom plate until the gate line is up, and vmax_v is back at 1.840 V at tt and 1.943 V at
   ff_cold (``signoff sim signoff/lynstage.toml bootsw --corner X``, extracted).

First bootsw floorplan overstressed xmk1
   With every row aligned to its top edge, pg1 had 20.4 fF of wiring and p1d 11.7 fF, the gate
   line rose 340 ps after p1 and xmk1 saw 1.947 V at tt and 1.976 V at ff_cold. The switch drivers
   are now aligned to their bottom edge and four devices are turned over, so pg1 and pg2 lie in
   one channel and pg1 has 6.7 fF.

DRC and LVS on the new blocks
   The bootsw delay loads stood 0.84 um apart, under the 1.34 um MIM-to-metal-3 spacing (capm.11,
   24 marks in Magic), and now stand 2 um apart. The first switch extraction put the whole block
   on one net, because terminal positions were read from the device cell at its origin, not at
   its row. Hops and columns narrower than the via landings left 372 m2.2 and 62 m3.2 notches,
   and the supply spines at a 0.8 um pitch broke m3.2. Every hop, column and strap is now drawn
   at the 0.4 um landing width, and the spines at a 1.2 um pitch. LVS refused the ideal wire
   capacitors of the schematics, which left with the drawing. Magic's generator alternates the
   gate contacts of l = 0.15 fingers top and bottom, so the wide reference and pr-buffer devices
   are parallel single fingers.

LEF ports from Magic
   ``layout/lef.tcl`` first looped over ``port list``, which Magic does not have, and then over
   ``port next``, which stopped after the first port, so only bp1p got its direction. The script
   now walks the port indices from ``port first`` to ``port last`` and sets each port's class and
   use by its name.

Couplings in the extracted bootsw
   Every coupling between a clock or enable net and a boosted net in
   ``build/extracted/bootsw.spice`` (``signoff extract signoff/lynstage.toml bootsw``) is below.
   Each other pair reads zero. The two largest are each device's own gate wire beside its drain.

   .. list-table::
      :header-rows: 1

      * - Clock or enable net
        - Boosted net
        - Coupling (fF)
      * - p1bl
        - bot1
        - 0.226
      * - fenbl
        - bot2
        - 0.117
      * - fen
        - bot2
        - 0.031
      * - p1d
        - bot1
        - 0.025
      * - p1d
        - pg1
        - 0.025
      * - fen
        - pg2
        - 0.025

   The boosted nets carry 20.9 fF (gate, gf), 6.7 and 6.0 fF (pg1, pg2) and 67.2 and 33.5 fF (top1,
   top2) of wiring in all. Of the last, 44.1 and 12.1 fF lie between each plate's top and bottom
   nets beside the MIM device, which looks like the metal-4 over metal-3 area counted a second
   time, as on the core's units. It raises the boost by about 4%, so vmax_v reads high, not low.

MOSFET counts
   Counted in the schematics and in the netlists of ``signoff extract signoff/lynstage.toml``.

   .. list-table::
      :header-rows: 1

      * - Block
        - Schematic
        - Extracted
        - Fingers
      * - bootsw
        - 37
        - 37
        - one finger a device, 16 um at most
      * - mdac_switches
        - 286 (238 before the slices)
        - 294
        - the 16 um and 8 um reference switches and the 8 um and 6 um pr-buffer pfets as 4 um
          and 3 um pieces
      * - mdac_core
        - 18
        - 40
        - as drawn before

   A stage transient now holds 1,002 MOSFETs: 15 comparators of 36 (540), the sub-ADC's clock
   buffers (14), mdac_switches (294), two bootsw (74), the core (40), the ladder (30) and the
   next-stage load (10).

Skew deck truncation error
   The skew deck fits each plate through the simulator's own time points in a 0.2 ns window, so
   its figure followed the integration error of the whole track phase. With the default trtol of
   7 and the 0.5 ns step the tt skew read 108.8 ps, and moved by about 11 ps when an unrelated
   change moved the time points. With a step limit of 50, 25 and 10 ps it read 103.6, 95.4 and
   93.5 ps, and with trtol of 2, 1 and 0.5 it read 90.3, 92.4 and 89.0 ps at the default cost.
   The deck now sets trtol = 1 (scratch copies of the tt deck, extracted blocks).

Skew not brought to 50 ps
   The skew is +92.1, -79.5, +3.9 and -92.3 ps at tt, ss_hot, ss_cold and ff_cold (``signoff sim
   signoff/lynstage.toml model --corner X``, extracted blocks). Its spread over the corners, 184
   ps, comes from the MDAC's summing-node reset and the comparators' top-plate reset changing
   differently with the corner, so it is centred within the 200 ps window but not within 100 ps.
   Three attempts on the comparator's reset moved the spread the wrong way, each run at tt and
   ff_cold on the drawn network:

   .. list-table::
      :header-rows: 1

      * - Change
        - tt
        - ff_cold
      * - none (release inverter l = 0.65, lvt pfet w = 0.45, chain 0.87/0.5/0.5)
        - +139.4
        - -60.2
      * - release inverter l = 0.4, 0.5, 0.9, 1.2
        - +155.0, +161.0, +149.0, +253.0
        - -68.7, -56.1, -68.7, +29.9
      * - lvt pfet w = 0.55, 0.7
        - +174.5, +261.1
        - -54.8, -20.6
      * - lvt pfet w = 0.42 with the chain at 0.9/0.9/0.9 or 0.87/0.7/0.7
        - -437.1, -176.2
        - -420.1, -257.7

   These ran before the crossing tracks left the bottom plates and with the deck's default trtol,
   so the first row is today's design at that time. The native chain cannot be made longer, because
   the kit's nfet_03v3_nvt bins end at l = 0.908 um, and a wider lvt pfet adds its n-well to the
   top plate. A closer match would need the comparators' reset built like the MDAC's, a
   transmission gate of lvt devices on buffered phases.

First level after calibration
   error_lsb rose at the slow corners with the drawn network, and it is now 0.45 LSB at ss_hot and
   0.30 LSB at ss_cold (``signoff sim signoff/lynstage.toml stage --corner X``). The worst level
   is the first one, -787.5 mV, which follows the zero input of the conversions before it by a
   full step, and at ss_hot its neighbours read 0.14 LSB and no other level more than 0.18 LSB. The MDAC's sampled input lags the bus by 2.4 to 2.8 ns at ss_hot (the
   skew deck), so 21 ns of tracking leave 4e-4 to 6e-4 of the step, 0.3 to 0.5 mV. The stage read
   0.241 LSB at ss_hot before the drawing. The levels of that run were not kept, so whether its
   worst level was also the first one is not known.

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
   clear after pc fell, so the reset pfets were widened (about 0.33 ns at tt). The top-plate reset
   takes p1e directly on its native devices and through one local inverter on its pfet.

Comparators need no pr short
   The comparators' bottom plates go back to their own taps after every sample and stay there
   until the next p1, so the charge they bring to the bus never depends on a decision. The
   comparator therefore leaves its pr port unused, unlike the MDAC, whose unit j + 1 would carry
   the last decision.

Sampling skew had the opposite sign
   The plan had the comparators sampling about 0.5 ns before the MDAC. The skew bench showed the
   reverse. The MDAC's summing nodes follow the bus through about 1 kohm on 1.4 pF and hold the
   input 1.0 to 2.3 ns before p1e falls, while a comparator's 7 kohm reset on 71 fF lagged only
   0.5 to 1.2 ns, so the comparators sampled 0.45 to 1.3 ns late (+891 ps at tt, +1305 ps at
   ss_cold, ``signoff sim signoff/lynstage.toml skew --corner X`` on the schematic core). Each top plate now resets through an lvt pfet with its body on the plate, in
   parallel with a chain of three native nfets. Neither device alone tracks the MDAC's lvt reset
   over the corners, so the two were tuned together. The extracted core's summing nodes carry
   about 103 fF of wiring each and track later, which moved the skew to +164 ps at tt and
   +206 ps at ss_cold. A uniform change of the reset could not close a 283 ps spread over the
   corners, so the inverter that drives the pfet was lengthened to 0.65 um, which sets when the
   pfet lets go against the chain. The CI run gives +86, -62, 0 and -98 ps at tt, ss_hot, ss_cold
   and ff_cold, so the margin at ff_cold is 2 ps. Drawing the comparator will move these again.

First sample after a tap change
   In calibration the bus is fed through the ladder and the mux, so the reset currents that
   remove the previous sample from the MDAC's summing nodes and the comparators' top plates flow
   through the string's differential resistance and reach the sample. After a tap change they
   carry the 50 mV step of each tap, so the first A conversion of a step reads low against the
   second. A B B A removes a linear drift but only half of a step that decays within one
   conversion, so each jump came out low by half of that difference, and the levels that change
   region in the shifted run moved by it. The stage bench prints the worst difference as
   first_sample_codes.

   The first string, 500 ohm segments behind a 10 um mux, missed ladder_shift at ss_hot with
   0.3125 LSB. A 410 ohm string behind the 30 um mux met it with 0.25 LSB, but its first
   conversions still read 16 codes low at ss_hot and 13 at ss_cold, and the jumps of units 2 to
   6 and 10 to 14 were up to 7 codes short. Scratch transients of the first 24 calibration
   conversions at ss_hot (the stage deck, extracted) sorted the causes. Taking the comparators'
   bottom plates off the taps before the tap change, or shorting busp to busn in pr, changed
   nothing. An ideal 10 ohm mux cut the difference from 15 to 12 codes, ideal fast summing-node
   and top-plate resets to 1.5, and a string of a quarter the resistance to 2.6.

   The segments are now 203 ohm (w = 5.73 um, l = 2.3 um). The two end segments are 178 ohm
   (l = 1.86 um), so the 50 ohm feeds pull the thresholds in by 1.1 to 2.1% over the corners, as
   the 410 ohm string did (1.3 to 1.8%), and the inward shifted run still moves 8 to 10 levels.
   On the stage (``signoff sim signoff/lynstage.toml stage --corner X``, extracted):

   .. list-table::
      :header-rows: 1

      * - Figure
        - String
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - first_sample_codes
        - 410 ohm
        - 3
        - 16
        - 13
        - 0
      * -
        - 203 ohm
        - 1
        - 4
        - 3
        - 0
      * - shift_lsb, worse of both directions
        - 410 ohm
        - 0.125
        - 0.250
        - 0.250
        - 0.125
      * -
        - 203 ohm
        - 0.063
        - 0.125
        - 0.125
        - 0.063
      * - error_lsb
        - 410 ohm
        - 0.104
        - 0.440
        - 0.322
        - 0.038
      * -
        - 203 ohm
        - 0.063
        - 0.450
        - 0.300
        - 0.043

   The short jumps also left a sawtooth in error_lsb at ss_hot, 0.315 LSB at levels 6 and 7,
   which is gone. The ladder draws 210 to 285 uA instead of 105 to 145 uA, and the stage's power at tt rose
   from 1.513 to 1.609 mW. The skew moved by -2 to +9 ps and the comparator offset not at all.

   The settle bench, run with the stage's own residues (+92 and -64 mV in regions 3, 8 and 13 at
   ss_hot), shows at most 0.14 mV of settling error and no dependence on the region beyond
   0.04 mV, so the residue amplifier plays no part.

Outward ladder shift moves few levels
   The stage bench shifts the taps both ways. The 64 levels sit 12.5 mV beside the nominal
   thresholds, and the feeds pull the thresholds 1.1 to 2.1% inwards, so the outward run moves 0
   levels across a threshold at tt, ss_hot and ss_cold and 2 at ff_cold, and mostly compares two
   calibrations at the same decisions. The inward run moves 8 to 10. Only the inward run's count
   is held to six, because no placement of the thresholds gives six in both directions: from
   the nominal thresholds and the 64 levels, a compression of 0 to 0.25% moves 6 each way, 1 to
   2% moves 8 to 10 inwards and at most 2 outwards, and 3.5 to 4% moves 8 each way but takes
   25 mV of the residue range at the outer thresholds.

Comparator from 44 to 36 devices
   Two thirds of the stage's MOSFETs were in the 15 comparators, and device evaluation takes
   three quarters of a stage transient. Three cuts keep every figure:

   - The output latch of two cross-coupled NOR gates (8 devices) became two pass pfets and two
     pull-downs. xd2 passes op to d with its gate on on, and xb2 passes on to db with its gate on
     op, so a pfet conducts only once the two latch nodes are a threshold apart. The NOR latch let
     d and db rise together to 63 to 166 mV while op and on fell together, and the pass pfets
     hold that overlap to 8 mV. They add 65 to 90 ps at a 1 mV input and nothing at 100 mV.
   - A forced low pulls op to force_val itself through xf3 and xf4 (gate pc), so the force
     inverter is gone (6 devices to 4).
   - One inverter in subadc.sp drives the 30 tap switches in place of 15 local ones, with the p1
     driver before it made minimum so that refen crosses mid-rail within 2 ps of the old instant
     at tt.

   A stage transient now holds 946 MOSFETs in place of 1,064. At tt the iterations rose from
   167,975 to 171,190 and the accepted time points from 35,805 to 36,301, so iterations times
   MOSFETs fell by 9%, and three 12-period trials of the tt deck run side by side took 4 to 9%
   less analysis time. The stage figures improved at ss_hot (error_lsb 0.259 to 0.238 LSB,
   shift_lsb 0.250 to 0.188 LSB) and held at tt (``signoff sim signoff/lynstage.toml stage
   --corner X``, extracted core). The offset's 3 sigma rose from 20.29 to 22.15 mV (sigma 6.6
   to 7.3 mV over the same 30 seeds, ``signoff sim signoff/lynstage.toml offset --corner tt``,
   schematic), within its 30 mV. Kickback moved the outer trip points by 0.1 mV, and a forced
   decision still beats a full-scale input at every corner (scratch decks on the corner
   headers). Sharing the tap enable moved the skew by
   -3 to -7 ps. With the new bootstrap cell as well the skew is +95.9, -74.3, +0.4 and -85.9 ps at
   tt, ss_hot, ss_cold and ff_cold (``signoff sim signoff/lynstage.toml model --corner X``,
   extracted core), so the thinnest margin is now 4.1 ps at tt in place of 2.3 ps at ff_cold.

   Not kept: one shared release inverter of p1e for all fifteen comparators, sized to cross at
   the same instant, saved 28 devices but raised the stage's iterations by 5.6%, which cost more
   than the devices saved. The top-plate reset chain of three native nfets cannot become one
   device, because the kit's native model stops at l = 0.908 um, and two devices of 0.9 um moved
   the skew at ss_hot to -428 ps.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges, with the
three drawn blocks extracted and the wiring include in every deck, by ``make -j3 crossings``. Each cell is
``signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0``. The
crossings are slow_cold (ss, 1.7 V, -20 C, res and cap high), fast_hot_low (ff, 1.7 V, 85 C, res
and cap low), and the passives against the transistors, ss_passives_low (ss, res and cap low)
and ff_passives_high (ff, res and cap high). Both passive crossings run at 1.7 V and 85 C,
because a sweep at 1.7 V over -20 and 85 C put the lowest loop gain, the longest settling and the
highest switch resistances there. Every row was met, and no block stopped working. The offset
and ladder_ron cells, whose decks hold the ladder, were run again with the 203 ohm string
(``make -j4 crossing.CORNER.BENCH``), and the trip points did not move.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure (limit)
     - slow_cold
     - fast_hot_low
     - ss_passives_low
     - ff_passives_high
   * - front switch
     - bootsw
     - vmax_v (at most 1.98 V)
     - 1.831
     - 1.740
     - 1.742
     - 1.735
   * - residue amplifier
     - settle
     - error_mv (at most 1.5 mV)
     - 0.161
     - 0.00964
     - 0.0141
     - 0.311
   * - residue amplifier
     - settle
     - ron_prshort_ohm (at most 10 kohm)
     - 8415
     - 2562
     - 5363
     - 2580
   * - residue amplifier
     - loop
     - phase_margin_deg (at least 60)
     - 114
     - 119
     - 120
     - 116
   * - residue amplifier
     - hd3
     - hd3_dbc (at most -56)
     - -77.6
     - -78.5
     - -78.5
     - -77.7
   * - comparator
     - offset
     - trip point without mismatch (within 30 mV)
     - 0.25
     - 0.25
     - 0.25
     - 0.25
   * - ladder
     - ladder_ron
     - ron_calmux_ohm (at most 1000)
     - 71.7
     - 86.6
     - 105
     - 86.7

All 24 runs were made on this revision. The comparator runs without mismatch there, so its
figure only shows that it still decides at the middle tap (0.25 mV is the bisection's step of
eight halvings). The short's resistance is highest at slow_cold, 8.4 kohm, because it is now two
series halves (see Drawn sampling network). In the runs before the drawing, the loop gain was
lowest at fast_hot_low and ss_passives_low (2.19 and 2.13), where the settle residue gives alpha
near 1.36, just above the 1.35 that the calibration range allows.

Real-number model
-----------------

Swap state read 4 mV low
   The first forced run of the MDAC, which walks the input from threshold to threshold with one
   more unit high each time, let the swap control fall 0.5 ns before the settled residue was read.
   Unit 16 then left the DAC mid-read, the swap state read 4 mV low, and C_16/C_eq came out 5.7%
   small. Swap now changes after p2 falls, as the logic changes it, and the sum of the 16 ratios
   agrees with the input gain alpha within 1e-5 at tt (1.44724 and 1.44724, ``signoff sim
   signoff/lynstage.toml model --corner tt``, extracted core).

Transistor calibration reads alpha 4e-4 high
   At tt the transistors' calibration gives alpha = 1.44785, while the forced MDAC gives 1.44724
   for both its input gain and the sum of its unit ratios. The beta_j differences between the
   model's own calibration and the transistors' grow steadily to -13.5 codes at beta_16, so every
   transistor jump reads about 0.85 codes large. The model's codes still agree with the
   transistors' within one code at every level, so model_lsb is 0.024 LSB at tt (nominal run of
   ``signoff sim signoff/lynstage.toml stage --corner tt``, extracted core). The error shows up
   in the transistors' own error_lsb as a slope of 4e-4, about 0.2 LSB at full scale.

Kit's MIM mismatch smaller than noted
   The kit on this machine scales each MIM capacitor by 1 + N(0, 1) sw_mm_cmim / sqrt(W L) in
   mismatch samples, with sw_mm_cmim = 4.7e-3 and W and L in um after the 0.15 um edge bias.
   That is 0.094% for a 50 fF unit, not the 0.58% that a term of 2.8% would give. ``make
   model-mismatch`` reads the term from the kit, so the 100 seeds use 0.094%, and the worst
   calibrated error is 0.108 LSB at tt and 0.247 LSB at ss_hot (model, the datasheet's long
   records). The bench's fixed unit errors of about 1% stay ten times larger.

SNDR set by noise in calibration
   With the model's noise on, a full-scale sine gives about 66 dB, against 82 dB with the noise
   off, on hand-set nominal parameters (alpha 1.45, 180 uVrms, ``tests/test_model.py``). The
   noise at each conversion alone would allow about 69.8 dB. The rest comes from the noise in
   the 64 calibration conversions, which adds up through the prefix sums beta_j, so each region
   sits off by up to 0.42 mV. Averaging more conversions a step would recover it at the cost of
   calibration time.

Skew taken from the model bench
   The model needs the skew deck's figure at every corner, and the skew deck is the most costly
   block run of the model bench (about 1 CPU minute). The model bench runs the deck unchanged and
   prints its skew_ps, so the project row skew reads model.skew_ps and the deck runs once a
   corner, not twice. With a relative tolerance of 3e-4 the deck read 91.1 ps against 85.9 ps at
   tt, so it keeps the default tolerance of the benches.

Ladder fault
   The planted model fault draws the middle ladder segment at the 1.41 um width of the 1p41
   resistor. The thresholds next to mid-scale move by about 100 mV, and the model's SNDR falls to
   36.6 to 40.1 dB at the four corners (``signoff run signoff/lynstage.toml --only faults``,
   extracted core), against at least 57 dB.

CPU budget
----------

CI must fit in 200 CPU minutes (user and system of the whole ``.ci/run``), so that a 2-core
machine still finishes within its 120 minutes, and should come to about 160. The last run before
these cuts took 263.9 CPU minutes in the benches alone, 199.8 of them in the stage's eight
transients. CPU minutes move by a fifth or more with the machine's load and the day, so each cut
below is judged first by its work: Newton iterations and accepted time points (``rusage all`` in
the stage logs), MOSFETs in the stage deck, and the logic's cells.

.. list-table::
   :header-rows: 1

   * - Cut
     - Work before
     - Work after
     - What it saved
   * - Logic with one multiplier at its true widths, stock ABC (see Logic)
     - 5,405 cells
     - 2,503 cells after synthesis, 2,580 routed
     - flow from 18.6 to 23.5 CPU minutes to 6.3, and 5.0 in the final CI run (the flow's own count)
   * - Comparator from 44 to 36 devices (see Sub-ADC and ladder)
     - 1,064 MOSFETs a stage transient, 167,975 iterations at tt
     - 946 MOSFETs, 171,190 iterations at tt
     - iterations times MOSFETs 9% lower; 4 to 9% less analysis time in side-by-side trials
   * - signoff on half the cores (``signoff run -j`` in ``.ci/run``)
     - 12 or more simulators on 8 cores while the stage ran
     - 8 simulators on 8 cores
     - the same work at less CPU time per iteration (below)

The stage command starts its two transients together but holds one of signoff's cores, so with
every core given to signoff the four stage corners and the short benches put 12 or more
simulators on 8 cores. A 20-period trial of the tt stage deck took 107 s of CPU time alone on one
core, 125 and 126 s each when two shared one core, and 112 to 125 s each when four ran on four
cores beside three other simulators. ``.ci/run`` then gave signoff half the cores, at least two,
so the stage's eight transients ran on eight cores, and that run took 33 minutes on 8 cores
against 43 before. It now gives a third, for the stage's three transients (below). On a 2-core
machine signoff gets two cores, two stage corners then share them six ways, and the run is bound
by its CPU minutes, about 80 to 100 minutes at the CPU time an iteration of this run.

In the CI run after these cuts each stage transient took 5.4 ms of CPU time a Newton iteration
(15.7 CPU minutes for 174,861 iterations at tt), against about 8 to 9 ms in the last run before
the cuts (22.8 to 25.5 CPU minutes a transient for 156,000 to 182,000 iterations), so most of the
stage's saving came from the lower load and only about a tenth from its fewer devices. The iterations themselves rose by 2 to 4% with the
new comparator and bootstrap cells (174,861 at tt against 167,975 before both).

.. list-table:: Stage transients in the final CI run (``rusage all``)
   :header-rows: 1

   * - Corner
     - Run
     - Iterations
     - Accepted time points
     - Rejected time points
     - CPU minutes
   * - tt
     - nominal, inward, outward
     - 170,588, 170,376, 170,486
     - 37,344, 37,229, 37,325
     - 7,804, 7,862, 7,811
     - 11.2, 11.7, 11.3
   * - ss_hot
     - nominal, inward, outward
     - 163,799, 163,494, 164,057
     - 35,758, 35,718, 35,813
     - 7,848, 7,847, 7,893
     - 11.3, 11.4, 11.4
   * - ss_cold
     - nominal, inward, outward
     - 178,101, 177,864, 177,759
     - 37,529, 37,492, 37,497
     - 8,386, 8,359, 8,328
     - 9.5, 10.3, 9.3
   * - ff_cold
     - nominal, inward, outward
     - 178,246, 177,801, 178,101
     - 38,399, 38,361, 38,325
     - 8,453, 8,409, 8,467
     - 10.0, 10.3, 9.7

A stage transient holds 1,002 MOSFETs: 15 comparators of 36 (540), the sub-ADC's clock buffers
(14), mdac_switches (294 extracted), two bootstrap switches of 37 (74), the extracted core (40), the
ladder (30) and the next-stage load (10). Before the drawing it held 946.

Not taken: the model bench and its planted fault, which reruns the block simulations at four
corners, took 4.7 and 5.5 CPU minutes, about 1.2 a corner, and more than half of each corner is
the skew deck, which spends most of its time reading the whole stage. A shared release inverter
of p1e and a one-device top-plate reset chain in the comparator are described under Sub-ADC and
ladder. The bench-level time points were looked at in a 20-period trial of the tt deck: 262
accepted points a period, about 15 to 20 around each of the ten clock edges and 40 in the quiet
parts of track and amplify, where the 1 ns step limit holds them. A 2 ns limit was already
rejected for moving residues by 0.09 mV, and the edges are the bench's 100 ps phases, so nothing
was cut there.

The drawn sampling network added work back. A stage transient now holds 1,002 MOSFETs against
946 (the single-side slices, their series short halves and the pr buffers in mdac_switches), and
took 163,715 to 178,368 iterations, within 3% of the run before, at 5.6 to 5.9 ms of CPU a
Newton iteration. The bootsw bench now simulates both bootstrap switches with the drawn switch
row, the core and the comparators' sampling networks, so it went from 0.2 to 4.4 CPU minutes,
and the model bench and its fault rose by about 8 minutes with the skew deck's tighter
truncation error and the heavier network. That run took 182.2 CPU minutes, within the 200 of
the budget but over the 160 aimed at.

The stage bench now runs a third transient, the ladder shifted outwards, so the stage's work grew
by half: twelve transients of 163,494 to 178,246 iterations each, on the same 1,002 MOSFETs (the
203 ohm ladder has as many devices as the 410 ohm one). With two transients a corner and signoff
on half the cores, four stage corners would put twelve simulators on eight cores, and a trial of
the four corners that way took 4.9 ms of CPU a Newton iteration. ``.ci/run`` therefore gives
signoff a third of the cores, at least two, and the final run took 3.9 ms an iteration, so the
stage's 2,070,672 iterations took 129.5 CPU minutes against 135.7 for 1,379,906 in the run
before. The whole run took 161.9 CPU minutes and 41 minutes on 8 cores. The work, not the
minutes, is what moves to a slower machine: at the 5.6 to 5.9 ms an iteration of the run before,
the stage alone would take about 200 CPU minutes and the whole run about 240, over the budget. A
relative tolerance of 5e-4 in place of 3e-4 took 12% fewer iterations in a 26-period trial at
ss_hot and was not taken, because each corrected code of a level moves error_lsb or shift_lsb
by 0.0625 LSB against the 0.02 that a solver setting may move them. Gear integration took 28%
more iterations.

These are the CPU minutes of the final CI run of ``.ci/run`` on a clean clone of this revision
(8 cores, both configurations, summed over corners and samples). The whole figure is what the run
prints at its end (``times`` of the script, which holds every tool it waited for). The benches'
figures were read from the processes every second, so runs under a second show as under 0.1.
The stage's figure is its own count, and the flow's too.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - CPU minutes
   * - lynstage
     - stage
     - 4 corners, three transients and the model's block runs each
     - 129.5 (34.8 tt, 34.6 ss_hot, 29.6 ss_cold, 30.5 ff_cold)
   * - lynstage
     - model
     - 4 corners, block runs and the model
     - 6.5
   * - lynstage
     - model under the planted ladder fault
     - 4 corners
     - 5.9
   * - lynstage
     - flow
     - once, one thread
     - 4.9
   * - lynstage
     - offset
     - 30 seeded samples at tt
     - 3.7
   * - lynstage
     - hd3
     - 4 corners
     - 3.0
   * - lynstage
     - bootsw
     - 4 corners
     - 3.0
   * - lynstage
     - power
     - tt
     - 1.5
   * - lynstage
     - settle
     - 4 corners
     - 0.6
   * - lynstage
     - settle under the planted opamp fault
     - 4 corners
     - 0.6
   * - lynstage
     - loop, noise, ladder_ron, opamp_noise
     - 4, 2, 4 and 4 corners
     - 0.2 in all
   * - lynstage
     - logic, and under the planted logic fault
     - once each
     - under 0.1 each
   * - mdac_core
     - settle
     - 4 corners
     - 0.6
   * - mdac_core
     - drc, lvs, pex, lef and the two planted layout faults
     - once each
     - 0.2
   * - all
     - installs, build, tests, signoff itself and runs too short to sample
     -
     - 1.8
   * - all
     - the whole ``.ci/run``
     -
     - 161.9

The run took 41 minutes on 8 cores and ended in SIGNOFF PASS for both configurations.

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

Code fed the arithmetic directly
   The residue code changes up to the strobe, yet it fed the correction multiplier and the
   calibration adders directly, a 29 ns path at the slow corner that the code's 10 ns before the
   strobe could not cover. The code and the count of ones are now captured at the strobe rise,
   the calibration steps one edge later with a held count, and the first Newton-Raphson step
   takes the last sum at that edge, so ready and valid come at the same conversions as before.
   The corrected output settles from the held values within the period in which the next stage
   reads it. The cosimulation tests, the logic bench and the reset test gave the same results
   before and after.

Flow took an hour of CPU
   The logic was 7,616 cells on sky130hd (84,366 um2 of cells) with ``SYNTH_ARGS = -noabc``,
   mostly the three wide multipliers of the corrector and the Newton-Raphson step. On one thread
   the stock flow first took 59 CPU minutes: 45 in detailed routing, of which pin access took 9.5
   minutes each time the router started, and 11 in global routing, again mostly pin access. One
   site of padding between cells in detailed placement halved the pin access time, and the flow
   took 34.5 CPU minutes in a CI run. A synthesis with ABC had not finished mapping after 10
   minutes.

Smaller logic
   1/alpha now has 18 fraction bits in place of 24, which moves a full-scale output by at most
   0.05 digitizer codes, and the corrector's multiplier forms the Newton-Raphson product of x and
   2 - alpha x while no output is valid, so two multipliers remain of three. The flow's synthesis
   in the CI run gives 5,405 cells (55,300 um2). The cosimulation tests, the logic bench and the
   reset test pass as before, and the planted corrector fault still gives 192 failures. In
   ``flow/run.py`` trials, 16 fraction bits gave 5,015 cells against 5,242 on a first form of the
   change, with a 0.015 LSB error; on the final form Booth multipliers (``synth -booth``) gave
   6,746 cells and ABC's area script 6,795; a synthesis without ``-noabc`` had again not finished
   mapping after 10 minutes.

One multiplier at its true widths
   The logic was still 5,405 cells and 55,316 um2 after the flow's synthesis, about four times
   the MDAC core. The engine now takes a linear first guess of 1/alpha, 4/3 - 7 alpha / 16 from
   shifts and adds (within 2.4% from alpha 1.3 to 1.8), and two Newton-Raphson steps
   x + x (1 - alpha x), for which one 18 x 18-bit multiplier forms alpha x and x (1 - alpha x) on
   alternate conversions 64 to 67, so the first valid output stays at conversion 68. 1/alpha is
   within 4.2e-6 of the exact value from alpha 1.3 to 1.8, against 5.6e-6 before. The cells went
   down step by step (flow synthesis on the tt library):

   .. list-table::
      :header-rows: 1

      * - Change
        - Cells
        - um2
      * - before, ``-noabc``
        - 5,405
        - 55,316
      * - one multiplier, linear guess, true widths
        - 3,841
        - 37,502
      * - calibration registers without reset
        - 3,326
        - 36,509
      * - no output clip, which the widths make dead logic
        - 3,134
        - 35,489
      * - running prefix sum, no read-back through a second 16-to-1 mux
        - 2,964
        - 33,496
      * - 16-bit prefix sums, 18-bit 1/alpha
        - 2,843
        - 31,989
      * - rounding inside the multiplier, 20-bit step
        - 2,762
        - 31,339
      * - the same logic with the flow's stock ABC
        - 2,503
        - 29,920

   With the smaller logic the stock ABC script finishes in seconds, where it had not finished in
   10 minutes before, and gives the smallest netlist, so ``SYNTH_ARGS = -noabc`` is gone. The
   calibration registers (diff, the prefix sums and the running sum) have no reset, because each
   is written before it is read and the corrector selects none of them before the solve ends.
   The reset test still finds no unknown output. ABC's area script gave 4,346 cells and
   ``-booth`` 37,024 um2 at the same step. Storing beta_j - beta_15/2 once was not tried, because
   it needs a sixteenth register and a rewrite of fifteen after beta_15 is known.

Routing passes
   Trials of the flow on the smaller logic, several at once on one machine:

   - Placement density 0.45 in place of 0.6 cut the first detailed-routing pass from about 2,100
     violations to 1,700. A utilization of 30% in place of 40% changed nothing more.
   - Global-routing adjustments of 0.5 on met1 and 0.3 on met2 (0.2 elsewhere, the platform's
     value) cut it to about 1,260, but the passes took as long, so the platform's value stays.
   - Five runs out of six ended detailed routing with one or two antenna violations, and the
     diodes then cost a second pin access and routing pass, 5 to 7 CPU minutes. Jumpers with a
     30% margin after global routing did not prevent it; diodes with a 50% margin did, in both
     runs that had them.
   - Detailed routing now takes the access points that global routing found
     (``-no_pin_access``), which saves one pin access of 3 to 4 CPU minutes.
   - Two sites of padding saved nothing over one.

   With these the flow took 18.6 CPU minutes in a trial and 19.2 and 23.5 in the two CI runs of
   this revision, with no routing or antenna violation and the same slack.

Routing marker on li1
   The detailed router reached the li1 output pin of one nor2b_1 with a via that passed its own
   checks, but check_drc on the routed layout flagged an li1 notch (NS Metal) there, so the flow
   ended with one violation. The marker came back in the same place after the net was routed
   again and with the placement padded. The flow now keeps nor2b_1 out of the netlist, and the
   routed layout is clean.

Controls due 1.8 ns after the strobe fall
   The calibration mux, swap and cal must settle before p1 rises, 1.8 ns after the strobe falls.
   With the controls decoded from the count they missed by 3.05 ns at slow, and with registered
   controls on the balanced clock tree (1.4 ns of latency) by 1.18 ns. The controls now leave
   their registers directly, those 17 registers get a clock buffer of their own after the tree,
   and their ports sit beside the strobe's. The slack is 0.239 ns at slow, the thinnest in the
   logic.

Reset seen as a path into the controls
   rst_n to sel[13] showed -26.5 ns. The reset forces the controls of count 0, which the cleared
   registers already hold, so releasing it never moves a control, and it is constrained as a
   false path. Note that a simulator that starts registers unknown needs a reset edge or a strobe
   fall before the controls are known, because the registers reset on the falling edge of rst_n.

Flow redefines the clock
   After global routing the stock flow creates the clock again from its period alone, which puts
   the strobe fall at 25 ns for every later step. ``flow/post_grt.tcl`` sources the SDC again, and
   the bench times the final layout with the committed SDC.

Logic bench bound
   The logic bench checks the corrected outputs against the known input within 8/alpha +
   abs(D) 16/(16384 alpha) + 1 digitizer codes, at most 12 (0.75 input LSB) at full scale. The bound
   comes from the code rounding (0.5), each jump's rounding (under 1, so beta_j - beta_15/2 is
   within 7.5 and beta_16 within 16) and the corrector's own rounding. The worst error seen is a
   quarter of it, and a one-conversion lag between code and decisions gives 191 failures.

Benches
-------

Three benches built the same parts
   hd3, settle and noise each built the comparators' bus load, four decks repeated the region-8
   decision drives, and three copied the next-stage load. These are now benches/bus_load.sp,
   benches/region8.sp and benches/next_stage.sp. The next-stage load had grown to 14.14 um
   capacitors (about 409 fF) in its own file, and now uses the 400 fF of the copies. settle,
   loop and noise gave the same figures at tt before and after (``signoff sim
   signoff/lynstage.toml BENCH --corner tt``, schematic core). hd3 moved from -80.57 to
   -80.14 dBc, which is solver noise at a third harmonic of about 10 uV: both decks give -80.34
   and -80.35 dBc with a relative tolerance of 1e-5.

hd3 took 15 CPU minutes
   The model bench and its planted fault added about 15 CPU minutes to CI, which was already at
   198.5. hd3 now takes 32 coherent samples at 15/32 of the sample rate (9.375 MHz) in place of
   64 at 31/64, and uses KLU. With a noiseless coherent record the third harmonic has its own bin
   either way, and the four corners moved by at most 0.3 dB (-80.21, -76.87, -77.61 and
   -82.53 dBc against -80.2, -76.6, -77.3 and -82.5, ``signoff sim signoff/lynstage.toml hd3
   --corner X``, extracted core). The settle bench's stretched run, which only gives the final
   value, takes a 1 ns step limit, which took a third less CPU and moved the settled residue by
   8 uV at ss_hot.

Noise bench named a core device
   The noise bench read the load resistors' noise through the device name xcore.xamp.xrlp, which
   the flat extracted core renames. It now reads only the total output noise. A short deck on the
   opamp alone (opamp_noise) checks that the poly loads make noise, 5.0 to 5.7% of the output
   noise power over the corners, with a project row of at least 2%.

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

Scratch decks read other figures
   A skew deck copied out of a signoff run and run by plain ``ngspice -b`` gave 104.3 ps where
   signoff's run gave 87.3 ps from the same files, because signoff's runs start ngspice in
   ``ngbehavior=hsa``. A scratch run needs a ``.spiceinit`` with that line in its folder.

Time step capped by the print step
   ``tran 50p`` capped every step at 50 ps, and the power bench took 16 minutes for 18 periods.
   The transient decks use a 0.5 ns print step and the KLU solver, which gives about 11 s a
   period for the whole stage at tt on one thread.

Stage CPU time
   Each stage run took 24 to 32 CPU minutes, so a corner cost 48 to 64 against a budget of 40.
   ``rusage all`` in the nominal run of ``signoff sim signoff/lynstage.toml stage --corner tt``
   (schematic core, relative tolerance 1e-4) showed 489 accepted and 88 rejected time points a
   period at 3.8 iterations each, and 75% of the time in device loading. A relative tolerance of
   3e-4 cut the iterations by 26% (241,059 to 179,382), and a step limit of 1 ns, raised from
   the 0.5 ns print step, cut them by 8% more (164,084). At tt these moved error_lsb from 0.0635
   to 0.0752 LSB and shift_lsb not at all, within the 0.02 LSB allowed for a solver setting. A
   step limit of 2 ns moved single residues by up to 0.09 mV and was not taken, nor was gear
   integration, which took more time points. An absolute current tolerance of 0.1 nA saved about
   4% more and moved no residue by more than 1 uV in a 14-period trial (error_lsb and shift_lsb
   at tt were unchanged in CI). The two runs start together as two processes. In the CI run the
   stage took 38.8 to 42.1 CPU minutes a corner on the extracted core. hd3 (reltol 3e-4 and a 1 ns
   step limit), offset (0.5 ns print step) and power got the same treatment, which cut them from
   22.2, 14.2 and 3.8 to 15.3, 7.5 and 2.6 CPU minutes with figures within 0.4 dB, 0.02 mV and
   0.1 uW.

Stage CPU time, second look
   With the model's block runs added, the stage needs about 0.5 CPU minutes more a corner. A
   20-period trial of the stage deck at tt (8 runs sharing the machine) took 159 s as it is, 154 s
   with trtol = 10, 166 s with trtol = 15, 164 s with a relative tolerance of 5e-4, 160 s with a
   2 ns step limit, 159 s with vntol = 10 uV and 193 s with gear integration. None was taken,
   because none saved more than the spread between runs. The CPU minutes of a run depend on the
   load: the same tt run took 38.7 CPU minutes beside five other runs and 53.2 beside twelve.

Short benches trimmed
   The offset bench bisects the trip point in eight halvings of +-64 mV in place of ten, which
   leaves each offset within 0.25 mV; the 3-sigma figure at tt went from 20.282 to 20.287 mV
   (CI run, 30 samples).

Skew deck kept off KLU
   With KLU the skew deck took about a third less time and gave the same skew at tt, ss_cold and
   ff_cold, but at ss_hot it moved from -61.7 to -76.7 ps (CI run, extracted core), because the
   MDAC's sampling instant on the rising slope moved by 19 ps. The fitted held value there is
   sensitive to where the time points fall, by about 1 mV, so the deck stays on the solver with
   which its figures were checked. Most of the deck's time is ngspice reading the whole stage,
   about 25 s a run, because every kit transistor brings its own copy of its binned models.

Stage CPU time, third look
   Trials of 20 periods of the tt stage deck, two at a time, standalone ngspice:

   - ``.options bypass=1`` took 23% less analysis time in a trial, but in ``signoff sim`` runs at
     the four corners it took as long as the CI's transients and moved error_lsb at tt from 0.106
     to 0.071 LSB, shift_lsb at tt and ss_cold by 0.0625 LSB and model_lsb at tt from 0.024 to
     0.065 LSB, far over the 0.02 LSB allowed for a solver setting. Not taken.
   - ``itl4=25`` gave the same iterations and time points to the last one.
   - Digitizer sines of 1 nV in place of 1 uV gave 24,500 iterations against 24,590 and no time
     saved.
   - A profile showed about 25 s of each stage run spent reading the netlist, mostly in the kit's
     per-instance binned models, and the logic's library under 0.1% of the time.

Unit errors set with alter
   The first cut scaled the drawn size of each unit by (1 + e_k), which erased the capacitor
   corner of the sampling units. The stage bench now reads each kit MIM element on a unit's
   bottom-plate nets from the netlist it is given, schematic or extracted, and scales the value
   that ngspice has for that corner by (1 + e_k) with ``alter``. The extracted core has one MIM a
   unit side, named by Magic (for example x70 on sump and bp1p), so the bench finds the units by
   their nets, and it leaves the wiring capacitors on those nets alone.

meas lines read as figures
   Every ``meas`` prints ``name = value``, which signoff reads as a figure. The benches echo only
   the figures they mean, after ``linearize`` and vector indexing.

Trials outside signoff
   signoff runs ngspice with ``set ngbehavior=hsa`` in its init file. A deck copied out of a
   signoff run and run by plain ngspice gave the bootsw figure 1.97242 V in place of 1.97175 V,
   and the same only with ``set ngbehavior=hsa`` and ``set ng_nomodcheck`` in a ``.spiceinit``
   beside it. Without that mode, ngspice also spent 15 to 23 s expanding the stage's subcircuits
   in place of 2 to 3 s. The analysis took the same iterations either way, and its CPU time
   differed by less than the spread between repeated runs, which reached a third on a shared
   machine (98 to 158 s for the same 20-period trial), so trials are compared by iterations and
   run side by side.

lynstage datasheet
==================

lynstage is the first stage of a 10-bit, 20 MS/s pipelined ADC for the column readout of an image
sensor, on SKY130 (sky130A) at 1.8 V. It samples a 1.6 Vpp differential input with no front-end
sample-and-hold, resolves 4 bits in a flash of 15 comparators, and amplifies the residue by about
1.45 with a single-stage opamp. The gain is not trimmed. A foreground calibration forces each
comparator in turn, measures the jump of each of the 16 DAC units in residue codes, and the
corrector rebuilds the input as

    D = (code + beta_j - beta_15 / 2) / alpha

in digitizer LSBs of 97.66 uV, where j is the number of ones in the thermometer code, beta_j is
the sum of the first j jumps and alpha = beta_16 / 16384. D x 97.66 uV is the input voltage
itself. The 12-bit, +-200 mV residue digitizer that stands for the back end is part of the
testbench.

You use the stage as a hard block with its logic. After reset the logic runs 64 calibration
conversions and 4 more while it solves 1/alpha, and from conversion 68 on every corrected output
is valid.

Ports
-----

.. list-table:: Analog stage (``cells/stage.sp``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input, 1.6 Vpp around vcm, driven from 50 ohm a side. Every stage figure was
       taken with that source.
   * - ladp, ladn
     - in
     - ladder feeds, vrefp and vrefn through 50 ohm
   * - vrefp, vrefn
     - in
     - DAC references, 1.3 V and 0.5 V
   * - vcm
     - in
     - input and comparator common mode, 0.9 V
   * - vcmi
     - in
     - summing-node level, 1.1 V
   * - p1, p1e, p2, pc, pr
     - in
     - phases (see Timing)
   * - cal, swap, sel1..sel15, force_en, force1..force15
     - in
     - calibration controls from the logic
   * - outp, outn
     - out
     - residue, loaded by 400 fF a side in the next stage
   * - d1..d15
     - out
     - thermometer code, valid from the latch decision until pc falls
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

.. list-table:: Logic (``rtl/stage_logic.sv``, clocked by strobe)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - strobe
     - in
     - clock, one pulse a conversion
   * - rst_n
     - in
     - asynchronous reset, active low
   * - code[11:0]
     - in
     - residue code, two's complement, 0 at zero residue
   * - decisions[15:1]
     - in
     - thermometer code of the same conversion
   * - corrected[15:0]
     - out
     - D in digitizer LSBs, two's complement
   * - valid, cal_done
     - out
     - corrected output valid; calibration and 1/alpha done
   * - sel[15:1], swap, force_val[15:1], force_en, cal
     - out
     - controls of the next conversion

Timing
------

.. list-table:: Phases in each 50 ns period
   :header-rows: 1

   * - Signal
     - High from (ns)
     - To (ns)
   * - p1
     - 1.0
     - 22.5
   * - p1e
     - 1.0
     - 22.0
   * - p2, pc
     - 24.0
     - 49.0
   * - strobe
     - 48.5
     - 49.2
   * - pr
     - 49.3
     - 50.7

The MDAC and the comparators sample at the fall of p1e. The logic takes the code and the decisions
of conversion n at the rise of strobe n and sets the controls of conversion n + 1 at its fall,
after p2 and pc have fallen. pr shorts the two bottom plates of every unit between conversions, so
the last decisions leave no charge on the units. At the slow corners each sample still keeps 4e-4
to 6e-4 of the step from the previous input.

Drawn blocks
------------

Three of the stage's blocks are drawn. ``make layout`` builds each one's GDS into ``build/gds/``
and a LEF view of it into ``build/lef/``, and every bench simulates their extracted netlists. The
areas come from the CI run's ``signoff run signoff/mdac_core.toml`` (layout), and the pins from
the LEF views. The
ladder and the comparators are still schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area (signoff's BLOCK.area_um2)
     - Pins
   * - mdac_core
     - 98.5 x 148.3 um
     - 14,610 um2
     - bp1p to bp16n on metal 2 along the top edge. sump, sumn, outp, outn, ampp, ampn, vdd and
       vss on metal 3. p1, p1e and vcmi on metal 1
   * - mdac_switches
     - 115.8 x 121.0 um
     - 14,014 um2
     - bp1p to bp16n on metal 3 along the bottom edge, in the order of the core's ports. busp and
       gatep (left half) and busn and gaten (right half) on metal 2 at both ends of their
       half-row. d1 to d15 and db1 to db15 on metal 3 in two pieces each, one at each slice that
       they drive, which you join when you wire the comparators. p2, pr, swap, vrefp and vrefn on
       metal 3 on the axis, vdd and vss on metal 2
   * - bootsw
     - 45.0 x 117.5 um
     - 5,283 um2
     - in on the left edge and bus and gate on the right edge, on metal 2 with cal, vdd and vss.
       p1 on metal 1

Place the switch block 10 um above the core, centred on its axis, and run each bottom-plate pin
to the core's port of the same name. Place one bootsw at each outer end of the switch row, the
negative one mirrored. The design notes give the
floorplan that ``cells/wiring.sp`` assumes for the wires between the blocks.

Calibration
-----------

At step j (0 to 14) the input is shorted to ladder taps j + 1 and 15 - j, comparators 1 to j are
forced to 1 and j + 2 to 15 to 0, and comparator j + 1 is forced to 0 and to 1 in the order A B B
A. The jump of unit j + 1 is the mean of the two differences A - B. Step 15 repeats step 14 with
swap set, so unit 16 takes the place of unit 15. The engine then forms the prefix sums beta_j and
alpha, takes the first guess 4/3 - 7 alpha / 16 of 1/alpha (within 2.4% from alpha 1.3 to 1.8),
and refines it in two Newton-Raphson steps x + x (1 - alpha x). Calibration takes 64 conversions,
3.2 us at 20 MS/s, and has to run again after a change of supply or temperature that moves alpha.

1/alpha has 18 fraction bits. Over alpha from 1.3 to 1.8 it is within 4.2e-6 of the exact value
(the engine's arithmetic in ``lynstage/calibration.py``, test ``test_reciprocal_accuracy``), which
moves a full-scale output by at most 0.04 digitizer codes (0.003 LSB). The logic holds one
multiplier. While no output is valid it forms alpha x and x (1 - alpha x) on alternate
conversions, so the two steps take the four conversions after calibration.

Real-number model
-----------------

The model in ``model/`` is SystemVerilog with real signals, run in Icarus with the same logic as
the transistors. Each conversion samples the input for the MDAC and, later by the skew, for the
comparators, decides against the 15 thresholds, forms

    residue = (alpha (v_in + noise) + offset - sum_k s_k (C_k / C_eq) V_ref) (1 - exp(-t_amp / tau))

and quantizes it to 12 bits, clipped at +-200 mV. Its parameters come from block simulations at
the same corner, run through signoff on the extracted blocks:

.. list-table:: Model parameters and the runs that give them
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - alpha, C_k / C_eq, offset, tau
     - the MDAC with its front switches and next-stage load, no sub-ADC, forced through its 16
       units in 20 states of 75 ns, read at the strobe and 25 ns later
   * - thresholds, calibration inputs
     - the ladder at DC behind its 50 ohm feeds
   * - skew
     - the skew deck: the whole stage with live decisions and a full-scale 9.7 MHz input
   * - noise
     - the noise deck: .noise of the amplify phase referred to the input, plus kT/C

Running the model
-----------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make stage``
     - the whole stage at tt, calibration and 64 levels, and the model at the same levels
   * - ``signoff sim signoff/lynstage.toml model --corner ss_hot``
     - the model bench at one corner: block runs, then a 4096-point sine after calibration
   * - ``make model-linearity``
     - the model at ss_hot over a ramp of 64 points an LSB, noise off: INL and DNL
   * - ``make model-mismatch``
     - the model at tt and ss_hot over 100 seeds of unit mismatch at the kit's sigma, noise off
   * - ``make stage-mismatch``
     - the whole stage at tt and ss_hot in six seeded samples each of the kit's mismatch on every
       device, calibration and 64 levels
   * - ``make pr-low``
     - the whole stage at ss_hot with pr held low
   * - ``make datasheet``
     - the plots of this page from the last ``signoff run`` and the records above

Results
-------

Unless a table says otherwise, every figure below comes from the CI run of ``.ci/run`` on a clean
clone of this revision, that is ``signoff run signoff/lynstage.toml`` whole, at the corners of the
specification:

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.7 V
     - 85 C
     - high
   * - ss_cold
     - slow
     - 1.7 V
     - -20 C
     - high
   * - ff_cold
     - fast
     - 1.9 V
     - -20 C
     - low

"Extracted" means that the three drawn blocks (mdac_core, mdac_switches and bootsw) were
simulated from their extracted layouts, the ladder and the comparators from their schematics, and
the wires between blocks from the estimates of ``cells/wiring.sp``. "Model" means the real-number model with the
parameters of its block simulations at that corner. The stage runs give the 16 units fixed errors
of -1.3% to +1.3% so that calibration has real mismatch to remove.

After the four solve conversions at 0 V, the stage converts the 64 levels V_k = -787.5 mV + k x
25 mV, k = 0 to 63, in ascending order. error_lsb is the worst difference between D x 97.66 uV and
V_k after the mean offset of the 64 levels is removed, with the slope held at 1. At the slow
corners a level that follows a large input step reads more error, because the sample keeps 4e-4
to 6e-4 of the step: at ss_hot the first level, 787.5 mV from the 0 V before it, reads 0.45 LSB
and its neighbours 0.14 LSB.

.. list-table:: Whole stage (bench stage), extracted, after calibration
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error_lsb, input error over the 64 ascending levels, slope held at 1, mean offset removed (LSB)
     - at most 1.0
     - 0.063
     - 0.450
     - 0.300
     - 0.043
   * - shift_lsb, worse of the two shifted runs below (LSB)
     - at most 0.3
     - 0.063
     - 0.125
     - 0.125
     - 0.063
   * - shift with T1 and T15 moved 20 mV inwards (LSB, project row)
     - at most 0.3
     - 0.063
     - 0.125
     - 0.125
     - 0.063
   * - shift with T1 and T15 moved 20 mV outwards (LSB, project row)
     - at most 0.3
     - 0.063
     - 0.063
     - 0.063
     - 0.063
   * - levels that changed region, inward run
     - at least 6
     - 10
     - 10
     - 10
     - 8
   * - levels that changed region, outward run
     -
     - 0
     - 0
     - 0
     - 2
   * - first_sample_codes, worst first A against second A of a calibration step (codes)
     -
     - 1
     - 4
     - 3
     - 0
   * - alpha from calibration
     -
     - 1.4481
     - 1.4056
     - 1.4594
     - 1.4698
   * - model_lsb, model against transistors (LSB)
     - at most 0.5
     - 0.022
     - 0.242
     - 0.140
     - 0.066
   * - model alpha minus transistor alpha
     -
     - -0.0010
     - -0.0022
     - -0.0020
     - -0.0006

The inward run moves ladp and ladn 11.4 mV towards each other and the outward run 11.4 mV apart,
each calibrated from reset. The 64 levels sit 12.5 mV beside the nominal thresholds, and the
feeds pull the thresholds 1.1 to 2.1% inwards, so the outward run moves few levels across a
threshold and mostly compares two calibrations at the same decisions.

.. list-table:: Residue amplifier and sub-ADC, before calibration
   :header-rows: 1

   * - Figure (bench, source)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - HD3, 200 mVpp residue, region 8 (hd3, extracted), dBc
     - at most -56
     - -80.0
     - -76.5
     - -77.6
     - -84.3
   * - settling error at the strobe (settle, extracted), mV
     - at most 1.5
     - 0.022
     - 0.393
     - 0.161
     - 0.001
   * - phase margin (loop, extracted), deg
     - at least 60
     - 114.5
     - 116.8
     - 114.3
     - 113.2
   * - input-referred noise, estimate from .noise plus kT/C (noise, extracted), uVrms
     - at most 250
     - 178.4
     - 182.3
     -
     -
   * - sampling skew, comparators after the MDAC (skew deck in the model bench, extracted), ps
     - within 100
     - +93.0
     - -70.3
     - +2.1
     - -93.9
   * - worst bootstrap device voltage (bootsw, extracted), V
     - at most 1.98
     - 1.840
     - 1.793
     - 1.831
     - 1.943

.. list-table:: Figures at one corner
   :header-rows: 1

   * - Figure (bench, corner, source)
     - Limit
     - Value
   * - comparator offset, 3 sigma of 30 seeded samples, before trim (offset, tt, schematic)
     - within 30 mV
     - -22.2 to +23.8 mV (mean +0.8, sigma 7.7)
   * - power from the supply, references and ladder at 20 MS/s (power, tt, extracted)
     - at most 5 mW
     - 1.609 mW
   * - drawn block areas (layout)
     - reported
     - mdac_core 14,610 um2, mdac_switches 14,014 um2, bootsw 5,283 um2 (two used)
   * - logic cells and their area on sky130hd, routed, without fill, decap, tap and antenna
       cells (flow)
     - reported
     - 2,580 cells, 31,843 um2, on a die of 275.5 x 275.5 um (75,900 um2) at 45% utilization

The drawn blocks (with two bootsw) and the routed logic together take 71,033 um2 of cells. The
ladder and the comparators are schematics and are not counted yet.

.. list-table:: Real-number model (bench model), after calibration, 9.702 MHz full-scale sine, 4096 points, noise on
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR with the 12-bit back end, dB
     - at least 57
     - 66.0
     - 66.0
     - 67.9
     - 66.5
   * - SFDR with the 12-bit back end, dB (stretch row)
     - at least 68
     - 68.9
     - 69.5
     - 71.4
     - 69.9
   * - SNDR of the 10-bit output word, D rounded to 1.5625 mV, dB (project row)
     - at least 59
     - 60.6
     - 60.6
     - 61.0
     - 60.6
   * - alpha of the forced MDAC
     -
     - 1.4472
     - 1.4057
     - 1.4580
     - 1.4692
   * - settling time constant tau, ns
     -
     - 2.69
     - 3.96
     - 3.46
     - 2.13

The first two rows are figures of the stage with the testbench's 12-bit back end, whose output D
resolves 97.66 uV. A user of the whole 10-bit ADC sees D rounded to whole input LSBs of
1.5625 mV, whose ideal SNDR for a full-scale sine is 61.96 dB, and the third row gives the SNDR of
that word (``lynstage.figures.sndr_output_db``). The word is not clipped to 10 bits, so the
full-scale sine keeps its peaks at +-512 LSB.

.. list-table:: Logic (benches logic and flow, no analog corner)
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - failures of the self-checking bench around the model
     - 0
     - 0 of 2,488 checks
   * - unknown outputs after reset (Icarus)
     - 0
     - 0 of 200 checks
   * - routing and antenna violations after the stock flow (sky130hd)
     - 0
     - 0
   * - worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.241 ns (slow, strobe fall to the cal output)
   * - worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.199 ns (fast)
   * - cells and cell area, routed, without fill, decap, tap and antenna cells
     - reported
     - 2,580 cells, 31,843 um2

The logic is constrained at the stage's own clock, a 50 ns strobe that is high for 0.7 ns, with
port budgets taken from the phases: decisions valid from 24.5 ns until 0.5 ns after the strobe
rise, the code captured at the strobe rise, and the calibration mux, swap and cal due 1.8 ns after
the strobe fall, before p1 rises. The short output budget is the tight one, so the clock period
itself leaves the arithmetic tens of nanoseconds of margin. The flow synthesizes with its stock
ABC script. The 270 calibration flip-flops, the one multiplier and the 16-to-1 selection of the
prefix sums take most of the area.

Long records
------------

These runs are too long for CI and were run once with the make targets named, on the extracted
blocks. Their figures are not judged by signoff and are recorded here as they came out.

.. list-table::
   :header-rows: 1

   * - Run (command, corner, source)
     - Result
   * - stage with pr held low (``make pr-low``, ss_hot, extracted)
     - error_lsb 0.438 LSB and shift_lsb 0.125 LSB (both directions), against 0.450 and 0.125
       with pr. With the 203 ohm ladder, holding pr low moves neither figure beyond one corrected
       code at ss_hot. model_lsb was 0.245 LSB.
   * - model linearity over a ramp of 64 points an LSB, noise off (``make model-linearity``,
       ss_hot, model)
     - DNL within 0.078 LSB and INL within 0.105 LSB of a best-fit line, no missing codes
   * - model over 100 seeds of unit mismatch at the kit's sigma of 0.094% for a 50 fF unit,
       noise off (``make model-mismatch``, tt and ss_hot, model)
     - error_lsb at most 0.108 LSB at tt (mean 0.057) and 0.247 LSB at ss_hot (mean 0.203), no
       seed over 1 LSB

The stage mismatch record (``make stage-mismatch``) runs the whole stage with the kit's
mismatch on every device, in six seeded samples at tt and at ss_hot, on the extracted blocks.
Each sample calibrates and converts the 64 levels once, without the shifted runs or the model.
Every sample met the 1 LSB limit of error_lsb. offset_lsb is the mean offset of the 64 levels,
which error_lsb removes and which calibration does not measure.

.. list-table:: Stage with mismatch (make stage-mismatch, extracted blocks)
   :header-rows: 1

   * - Corner
     - Seed
     - alpha
     - offset_lsb
     - error_lsb (at most 1.0)
   * - tt
     - 1
     - 1.4449
     - +3.06
     - 0.064
   * - tt
     - 2
     - 1.4446
     - +0.72
     - 0.032
   * - tt
     - 3
     - 1.4487
     - +0.57
     - 0.054
   * - tt
     - 4
     - 1.4526
     - -2.18
     - 0.072
   * - tt
     - 5
     - 1.4499
     - +1.52
     - 0.081
   * - tt
     - 6
     - 1.4507
     - -1.20
     - 0.050
   * - ss_hot
     - 1
     - 1.4021
     - +2.97
     - 0.406
   * - ss_hot
     - 2
     - 1.4019
     - +0.64
     - 0.418
   * - ss_hot
     - 3
     - 1.4063
     - +0.52
     - 0.416
   * - ss_hot
     - 4
     - 1.4108
     - -2.19
     - 0.444
   * - ss_hot
     - 5
     - 1.4077
     - +1.45
     - 0.423
   * - ss_hot
     - 6
     - 1.4088
     - -1.24
     - 0.431

The long records were made on this revision, with the 203 ohm ladder. The ss_hot samples read
0.41 to 0.44 LSB, near the 0.450 LSB of the stage without mismatch, whose worst level is the first
one after calibration (see the design notes).

Each block's shortest bench was also run once at the crossings of the specification's ranges
(slow and cold, fast and hot at 1.7 V, and the passives against the transistors), with every row
met. The design notes give the table.

Plots
-----

The plots are made by ``make datasheet`` (``doc/plots.py``) from the outputs of the CI run and the
long records above.

.. figure:: residue_transfer.png

   Residue code at the strobe against the input for the 64 levels at tt, transistors with the
   extracted blocks and the model (bench stage, nominal run).

.. figure:: model_spectrum.png

   Spectrum of the corrected output of the model at ss_hot, 9.702 MHz full-scale sine, 4096
   points, noise on (bench model).

.. figure:: model_linearity.png

   DNL and INL of the model at ss_hot, noise off (``make model-linearity``).

.. figure:: mdac_core_layout.png

   The drawn MDAC core (``make layout-png``).

.. figure:: mdac_switches_layout.png

   The drawn MDAC switches, the positive half-row on the left, with the bottom-plate pins on the
   lower edge that faces the core (``make layout-png``).

.. figure:: bootsw_layout.png

   The drawn bootstrap switch, with the input on the left edge and the bus and gate line on the
   right (``make layout-png``).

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
     - differential input, 1.6 Vpp around vcm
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
each sample starts from the same charge.

Calibration
-----------

At step j (0 to 14) the input is shorted to ladder taps j + 1 and 15 - j, comparators 1 to j are
forced to 1 and j + 2 to 15 to 0, and comparator j + 1 is forced to 0 and to 1 in the order A B B
A. The jump of unit j + 1 is the mean of the two differences A - B. Step 15 repeats step 14 with
swap set, so unit 16 takes the place of unit 15. The engine then forms the prefix sums beta_j and
alpha and solves 1/alpha in four Newton-Raphson steps. Calibration takes 64 conversions, 3.2 us at
20 MS/s, and has to run again after a change of supply or temperature that moves alpha.

Real-number model
-----------------

The model in ``model/`` is SystemVerilog with real signals, run in Icarus with the same logic as
the transistors. Each conversion samples the input for the MDAC and, later by the skew, for the
comparators, decides against the 15 thresholds, forms

    residue = (alpha (v_in + noise) + offset - sum_k s_k (C_k / C_eq) V_ref) (1 - exp(-t_amp / tau))

and quantizes it to 12 bits, clipped at +-200 mV. Its parameters come from block simulations at
the same corner, run through signoff on the extracted core:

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
     - the model at tt over 100 seeds of unit mismatch at the kit's sigma, noise off
   * - ``make pr-low``
     - the whole stage at ss_hot with pr held low
   * - ``make datasheet``
     - the plots of this page from the last ``signoff run`` and the records above

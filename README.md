# lynstage

lynstage is the first stage of a 10-bit, 20 MS/s pipelined ADC for the column readout of an image
sensor, on SKY130 at 1.8 V. It samples a 1.6 Vpp differential input with no front-end
sample-and-hold, resolves 4 bits in a flash sub-ADC, and passes a residue with a nominal gain of 2
to the back end. Because a foreground calibration measures every DAC capacitor against the
feedback capacitance, a single-stage opamp with a gain near 20 dB is enough. The design follows
"A 10-b 1-GHz 33-mW CMOS ADC" (Sahoo and Razavi), sections II to IV, scaled to 20 MS/s.

```
 inp/inn ─► bootsw (x2) ─► bus p/n ─┬─► mdac: 16 units/side ─► opamp ─► outp/outn ─► next stage, digitizer
              │ boosted gate line ──┤        ▲ d1..d15, swap      (C_F = 8 units)          │
 ladp ─► ladder (16 x res_high_po) ─┼─► subadc: 15 comparators ─► d1..d15 ────────────────┤
 ladn ─►   └─ calibration mux ──────┘                                                       ▼
                                      controls ◄── stage_logic (calibration engine, corrector) ─► D
```

## Results

All figures are from the schematic and were made by `signoff run signoff/lynstage.toml`, as
`.ci/run` calls it, at the corners listed. Stage figures are after calibration, and the others
are taken with no calibration. A figure is the worst over the corners listed.

| row | figure | limit | result | corners | source |
|---|---|---|---|---|---|
| convert_typical | stage.error_lsb | at most 1.0 LSB | 0.064 LSB | tt | schematic |
| input_error | stage.error_lsb | at most 1.0 LSB | 0.253 LSB | tt, ss_hot, ss_cold, ff_cold | schematic (the row asks for the extracted core, not drawn yet) |
| ladder_shift | stage.shift_lsb | at most 0.3 LSB | 0.3125 LSB, missed at ss_hot (open) | tt, ss_hot, ss_cold, ff_cold | schematic |
| hd3 | hd3.hd3_dbc | at most -56 dBc | -77.3 dBc | tt, ss_hot, ss_cold, ff_cold | schematic |
| settling | settle.error_mv | at most 1.5 mV | 0.223 mV | tt, ss_hot, ss_cold, ff_cold | schematic (the row asks for the extracted core, not drawn yet) |
| loop_stability | loop.phase_margin_deg | at least 60 deg | 113.0 deg | tt, ss_hot, ss_cold, ff_cold | schematic |
| noise | noise.input_uvrms | at most 250 uVrms | 182.4 uVrms | tt, ss_hot | schematic, estimate from .noise plus kT/C |
| comparator_offset | offset.offset_mv, 3 sigma of 30 seeded samples | within 30 mV | -21.8 to +19.8 mV | tt | schematic, before trim |
| power | power.total_mw | at most 5 mW | 1.41 mW | tt | schematic |
| calmux_ron (project) | ladder_ron.ron_calmux_ohm | at most 1000 ohm | 336 ohm | tt, ss_hot, ss_cold, ff_cold | schematic |
| prshort_ron (project) | settle.ron_prshort_ohm | at most 10 kohm | 4.19 kohm | tt, ss_hot, ss_cold, ff_cold | schematic |
| model_agreement, sndr, sfdr | stage.model_lsb, sndr_db, sfdr_db | | not built | | model |
| logic_bench, logic_reset, flow rows | | | not built | | |

Per corner:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| stage.error_lsb | 0.064 | 0.253 | 0.170 | 0.063 |
| stage.shift_lsb | 0.063 | 0.313 | 0.125 | 0.063 |
| stage alpha | 1.458 | 1.417 | 1.472 | 1.478 |
| levels that changed region | 10 | 10 | 10 | 10 |
| hd3.hd3_dbc | -80.6 | -77.3 | -78.2 | -82.1 |
| settle.error_mv | 0.010 | 0.223 | 0.077 | 0.0001 |
| loop.phase_margin_deg | 114.2 | 116.3 | 113.8 | 113.0 |
| noise.input_uvrms (kT/C, amplify) | 178.2 (154.3, 89.2) | 182.4 (155.9, 94.7) | | |

The stage runs use fixed unit-capacitor errors between -1.3% and +1.3% (units 1 to 8 large, 9 to
16 small), so calibration has real mismatch to remove. Each of the stage's two transients took
28 to 32 minutes on one core in CI, and the whole of `.ci/run` took 64 minutes on 8 cores. Rows
that are not met or not built yet are listed in `signoff/pending`, which CI prints, and `signoff
run` ends with SIGNOFF OPEN while any stands. The planted fault in
`tests/faults/opamp_tail_unscaled.patch` (the opamp tail drawn as a 1:1 mirror) is caught by the
settle bench in the same run.

## Commands

```
make stage      # calibrates and converts 64 levels at typical, and prints error_lsb and shift_lsb
make test       # builds the logic and runs the tests
```

`make stage` runs `signoff sim signoff/lynstage.toml stage --corner tt`, two transients of the
whole stage one after the other, which takes about an hour on one core. `make
signoff` runs every check of the specification at every corner (`signoff run
signoff/lynstage.toml`), and `.ci/run` does the whole of CI.

You need these tools, which the machine image provides:

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with d_cosim for the logic |
| Verilator | builds the logic for d_cosim through `ngspice vlnggen` |
| Python 3 with numpy and pytest | measurements and tests (`requirements.txt`) |

The kit is sky130A under `$PDK_ROOT`.

## Stage ports

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, 1.6 Vpp around vcm |
| ladp, ladn | in | ladder feeds, vrefp and vrefn through 50 ohm |
| vrefp, vrefn | in | DAC references, 1.3 V and 0.5 V |
| vcm | in | input and comparator common mode, 0.9 V |
| vcmi | in | summing-node level, 1.1 V |
| p1, p1e, p2, pc, pr | in | phases (table below) |
| cal, swap, sel1..sel15, force_en, force1..force15 | in | calibration controls from the logic |
| outp, outn | out | residue |
| d1..d15 | out | thermometer code, valid from the latch decision until pc falls |
| e1..e16 | parameter | relative error of each unit capacitor, 0 in the product |

## Timing

| signal | high from (ns) | to (ns) |
|---|---|---|
| p1 | 1.0 | 22.5 |
| p1e | 1.0 | 22.0 |
| p2, pc | 24.0 | 49.0 |
| strobe | 48.5 | 49.2 |
| pr | 49.3 | 50.7 |

The sampling instant is the fall of p1e. The logic takes the code and the decisions at the rise
of strobe, and changes the calibration controls at its fall, after p2 and pc have fallen.

## Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: bootsw, opamp, mdac_core, mdac_switches, ladder, comparator, and the levels mdac, subadc, stage |
| rtl/ | calibration engine and corrector (SystemVerilog) |
| benches/ | ngspice decks and the stage bench command |
| lynstage/ | measurement code (Python) |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

# lynstage

lynstage is the first stage of a 10-bit, 20 MS/s pipelined ADC for the column readout of an image
sensor, on SKY130 at 1.8 V. It samples a 1.6 Vpp differential input with no front-end
sample-and-hold, resolves 4 bits in a flash sub-ADC, and passes a residue with a nominal gain of 2
to the back end. Because a foreground calibration measures every DAC capacitor against the
feedback capacitance, a single-stage opamp with a gain near 20 dB is enough. The design follows
"A 10-b 1-GHz 33-mW CMOS ADC" (Sahoo and Razavi), sections II to IV, scaled to 20 MS/s.

```
 inp/inn ─► bootsw (x2) ─► bus p/n ─┬─► mdac_switches ─► mdac_core: 16 units/side, opamp ─► outp/outn ─► next stage, digitizer
   drawn       │ boosted gate line ──┤     drawn        ▲ d1..d15, swap      drawn (C_F = 8 units)        │
 ladp ─► ladder (16 x res_high_po) ─┼─► subadc: 15 comparators ─► d1..d15 ──────────────────────────────┤
 ladn ─►   └─ calibration mux ──────┘                                                                     ▼
                                      controls ◄── stage_logic (calibration engine, corrector) ─► D
```

Three blocks are drawn, each by one short klayout.db script on Magic's device cells, and every
bench simulates their extracted netlists:

| block | script | area | contents |
|---|---|---|---|
| mdac_core | `layout/mdac_core.py` | 14,610 um2 (98.5 x 148.3 um) | the 2 x (16 + 8) capacitor units in common centroid, the opamp, the summing-node and output switches, the noise-limiting capacitors and their clock buffers |
| mdac_switches | `layout/mdac_switches.py` | 14,014 um2 (115.8 x 121.0 um) | two mirrored half-rows of 16 single-side unit slices, the reference switches and the clock buffers of p2, pr and swap |
| bootsw | `layout/bootsw.py` | 5,283 um2 (45.0 x 117.5 um) | the bootstrapped front switch and its gate line, drawn once for both sides |

The ladder and the comparators are schematics. The wires between blocks are estimated in
`cells/wiring.sp` as segments of the kit's metal-2 resistor with their capacitance, from the
floorplan in the design notes. `make layout` also writes a LEF view of each drawn block into
`build/lef/`, so that you can place it.

![MDAC core layout](doc/mdac_core_layout.png)
![MDAC switches layout](doc/mdac_switches_layout.png)
![Bootstrap switch layout](doc/bootsw_layout.png)

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the timing and every
figure with its corner, its source and the run that made it.

## Commands

```
make stage      # calibrates and converts 64 levels at typical, and prints error_lsb, shift_lsb and model_lsb
make test       # builds the logic and runs the tests
```

`make stage` builds the logic and the layout, then runs `signoff sim signoff/lynstage.toml stage
--corner tt`: three transients of the whole stage side by side (nominal, and the ladder taps
shifted inwards and outwards), which took about 14 CPU minutes each in the CI run and take more
under load, and the model at the same 64 levels on the
parameters of its block simulations. `make signoff` runs every check of the stage configuration at
every corner, and `.ci/run` does the whole of CI, including `signoff run signoff/mdac_core.toml`
on the drawn blocks, and prints its own CPU minutes at the end. Outside CI, `make crossings` runs
the short benches at the crossings of the specification's ranges, `make pr-low`, `make
stage-mismatch`, `make model-linearity` and `make model-mismatch` make the long records, `make
flow` runs the logic's flow alone, and `make datasheet` draws the datasheet's plots.

You need these tools, which the machine image provides:

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with d_cosim for the logic |
| Verilator | builds the logic for d_cosim through `ngspice vlnggen` |
| Icarus Verilog 13 | the real-number model, the logic bench and the reset test |
| OpenROAD flow scripts (`$FLOW_HOME`), OpenROAD and Yosys | the logic's flow on sky130hd |
| Magic | the kit's device generators for the layout, and the LEF views |
| KLayout's Python module (`$PYTHON_EXE`) | the layout scripts and their pictures |
| Python 3 with numpy, pytest and matplotlib | measurements, tests and the datasheet plots (`requirements.txt`) |

The kit is sky130A under `$PDK_ROOT`.

## Results

The figures below come from the CI run of `.ci/run` on a clean clone of this revision (`signoff
run signoff/lynstage.toml` and `signoff run signoff/mdac_core.toml`, whole). "Extracted" means
that the three drawn blocks (mdac_core, mdac_switches and bootsw) were simulated from their
extracted layouts, the ladder and the comparators from their schematics, and the wires between
blocks from `cells/wiring.sp`. "Model" means the real-number model with the parameters of
its block simulations at the same corner. Stage and model figures are taken after calibration,
and the others with no calibration. A figure is the worst over the corners listed. Both runs
end in SIGNOFF PASS. `signoff/pending` holds one item, the configuration of the drawn sub-ADC,
which waits for the comparator and the ladder to be drawn. The datasheet has every figure at every
corner.

| row | figure | limit | result | corners | source |
|---|---|---|---|---|---|
| convert_typical | stage.error_lsb, 64 ascending levels, mean offset removed | at most 1.0 LSB | 0.063 LSB | tt | extracted |
| input_error | stage.error_lsb, 64 ascending levels, mean offset removed | at most 1.0 LSB | 0.450 LSB | tt, ss_hot, ss_cold, ff_cold | extracted |
| ladder_shift | stage.shift_lsb, the worse of T1 and T15 moved 20 mV inwards and 20 mV outwards | at most 0.3 LSB | 0.125 LSB | tt, ss_hot, ss_cold, ff_cold | extracted |
| ladder_shift_inward (project) | stage.shift_inward_lsb, T1 and T15 moved 20 mV inwards | at most 0.3 LSB | 0.125 LSB | tt, ss_hot, ss_cold, ff_cold | extracted |
| ladder_shift_outward (project) | stage.shift_outward_lsb, T1 and T15 moved 20 mV outwards | at most 0.3 LSB | 0.063 LSB | tt, ss_hot, ss_cold, ff_cold | extracted |
| model_agreement | stage.model_lsb | at most 0.5 LSB | 0.242 LSB | tt, ss_hot, ss_cold, ff_cold | model against extracted |
| sndr | model.sndr_db | at least 57 dB | 66.0 dB | tt, ss_hot, ss_cold, ff_cold | model, 12-bit back end |
| sfdr (stretch) | model.sfdr_db | at least 68 dB | 68.9 dB | tt, ss_hot, ss_cold, ff_cold | model, 12-bit back end |
| hd3 | hd3.hd3_dbc | at most -56 dBc | -76.5 dBc | tt, ss_hot, ss_cold, ff_cold | extracted |
| settling | settle.error_mv | at most 1.5 mV | 0.393 mV | tt, ss_hot, ss_cold, ff_cold | extracted |
| core_settling | settle.error_mv | at most 1.5 mV | 0.393 mV | tt, ss_hot, ss_cold, ff_cold | extracted, every block of the bench drawn |
| loop_stability | loop.phase_margin_deg | at least 60 deg | 113.2 deg | tt, ss_hot, ss_cold, ff_cold | extracted |
| noise | noise.input_uvrms | at most 250 uVrms | 182.3 uVrms | tt, ss_hot | extracted, estimate from .noise plus kT/C |
| comparator_offset | offset.offset_mv, 3 sigma of 30 seeded samples | within 30 mV | -22.2 to +23.8 mV | tt | comparator schematic, before trim |
| power | power.total_mw | at most 5 mW | 1.609 mW | tt | extracted |
| logic_bench | logic.failures | 0 | 0 | once | logic around the model |
| logic_reset | logic.reset_unknowns | 0 | 0 | once | logic in Icarus |
| flow_violations | flow.violations | 0 | 0 | once | logic on sky130hd, routed |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.241 ns | slow and fast, 5% derate | logic on sky130hd, routed |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.199 ns | slow and fast, 5% derate | logic on sky130hd, routed |
| calmux_ron (project) | ladder_ron.ron_calmux_ohm | at most 1000 ohm | 106 ohm | tt, ss_hot, ss_cold, ff_cold | schematic |
| prshort_ron (project) | settle.ron_prshort_ohm | at most 10 kohm | 8.41 kohm | tt, ss_hot, ss_cold, ff_cold | extracted |
| opamp_load_noise (project) | opamp_noise.rload_share_pct | at least 2% | 4.96% | tt, ss_hot, ss_cold, ff_cold | opamp schematic |
| skew (project) | model.skew_ps | within 100 ps | -93.9 to +93.0 ps | tt, ss_hot, ss_cold, ff_cold | extracted |
| bootsw_voltage (project) | bootsw.vmax_v | at most 1.98 V | 1.943 V | tt, ss_hot, ss_cold, ff_cold | extracted |
| sndr_output (project) | model.sndr_output_db | at least 59 dB | 60.6 dB | tt, ss_hot, ss_cold, ff_cold | model, output word rounded to 10 bits |
| drawn areas | mdac_core.area_um2, mdac_switches.area_um2, bootsw.area_um2 | reported | 14,610, 14,014 and 5,283 um2 | | layout |
| logic area | flow.cells, flow.area_um2 | reported | 2,580 cells, 31,843 um2 | | logic on sky130hd, routed |

error_lsb converts the levels -787.5 mV + k x 25 mV, k = 0 to 63, in ascending order after the
four solve conversions at 0 V, and removes their mean offset. At the slow corners a level that
follows a large input step reads more error, because the sample keeps 4e-4 to 6e-4 of the
step: at ss_hot the first level, 787.5 mV from the 0 V before it, reads 0.45 LSB and its
neighbours 0.14 LSB.

sndr and sfdr are figures of the stage with the 12-bit back end of the testbench, whose output D
resolves 97.66 uV. A user of the whole 10-bit ADC sees D rounded to 1.5625 mV, whose ideal SNDR
is 61.96 dB, and sndr_output gives that figure. The stage runs give the 16 units fixed errors
between -1.3% and +1.3% (units 1 to 8 large, 9 to 16 small), applied to the kit capacitors with
`alter`, so calibration has real mismatch to remove. DRC (KLayout and Magic) is clean, LVS
matches and signoff's LEF check passes on the three drawn blocks. The five planted faults are
caught in the same runs: `tests/faults/core_tail_unscaled.patch` (the opamp tail drawn as a 1:1
mirror) by the settle bench, `tests/faults/core_exit_track.patch` (feedback units led out on a
track that sampling units use) and `tests/faults/switches_swap_crossed.patch` (switch slices 15
and 16 on each other's swap enable) by LVS, `tests/faults/ladder_segment_narrow.patch` (the
middle ladder segment drawn at the 1.41 um width) by the model bench's SNDR, and
`tests/faults/logic_mid_unhalved.patch` (the corrector subtracting beta_15 unhalved) by the logic bench.

The whole of `.ci/run` took 161.9 CPU minutes (user and system, as the run prints at its end) and
41 minutes on 8 cores, within its budget of 200 and near the 160 it aims at. The stage's twelve
transients took 129.5 of them and the logic's flow 4.9. The stage's work grew by half with the
outward shifted run, and at the CPU time an iteration of slower runs the whole would be about 240
CPU minutes. The design notes give every bench's CPU minutes and iterations.

## Stage ports

| port | direction | function |
|---|---|---|
| inp, inn | in | differential input, 1.6 Vpp around vcm, driven from 50 ohm a side, the source with which every stage figure was taken |
| ladp, ladn | in | ladder feeds, vrefp and vrefn through 50 ohm |
| vrefp, vrefn | in | DAC references, 1.3 V and 0.5 V |
| vcm | in | input and comparator common mode, 0.9 V |
| vcmi | in | summing-node level, 1.1 V |
| p1, p1e, p2, pc, pr | in | phases (table below) |
| cal, swap, sel1..sel15, force_en, force1..force15 | in | calibration controls from the logic |
| outp, outn | out | residue |
| d1..d15 | out | thermometer code, valid from the latch decision until pc falls |

## Timing

| signal | high from (ns) | to (ns) |
|---|---|---|
| p1 | 1.0 | 22.5 |
| p1e | 1.0 | 22.0 |
| p2, pc | 24.0 | 49.0 |
| strobe | 48.5 | 49.2 |
| pr | 49.3 | 50.7 |

The sampling instant is the fall of p1e for the MDAC and the comparators alike. The logic takes
the code and the decisions at the rise of strobe, and changes the calibration controls at its
fall, after p2 and pc have fallen.

## Repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a file: bootsw, opamp, mdac_core, mdac_switches, ladder, comparator, the levels mdac, subadc, stage, and the wiring between blocks |
| layout/ | the klayout.db scripts of the three drawn blocks, their Magic device list, the LEF script and the picture script |
| rtl/ | calibration engine and corrector (SystemVerilog), the block that goes through the flow |
| sim/ | the d_cosim packing of the logic's ports, used only in simulation |
| model/ | the real-number model of the stage (SystemVerilog) |
| tb/ | the logic's self-checking bench and its reset test |
| flow/ | the logic's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks, their shared parts, and the stage, model and logic bench commands |
| lynstage/ | measurement code (Python) |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits, the crossing runs, the long records and the pending list |
| doc/ | datasheet, design review, design notes, and the plots with their script |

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

The MDAC core (the 2 x (16 + 8) capacitor units, the opamp, the summing-node and output switches,
the noise-limiting capacitors and their clock buffers) is drawn in common centroid by
`layout/mdac_core.py` and is simulated from its extracted netlist in every bench. The other blocks
are schematics with estimated wire loads.

![MDAC core layout](doc/mdac_core_layout.png)

## Commands

```
make stage      # calibrates and converts 64 levels at typical, and prints error_lsb and shift_lsb
make test       # builds the logic and the layout, and runs the tests
```

`make stage` runs `signoff sim signoff/lynstage.toml stage --corner tt`, two transients of the
whole stage side by side, which take about 20 CPU minutes each. `make signoff` runs every check of
the stage configuration at every corner, and `.ci/run` does the whole of CI, including
`signoff run signoff/mdac_core.toml` on the drawn core. `make crossings` runs the short benches
once at the crossings of the specification's ranges, outside CI.

You need these tools, which the machine image provides:

| tool | use |
|---|---|
| signoff | the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with d_cosim for the logic |
| Verilator | builds the logic for d_cosim through `ngspice vlnggen` |
| Magic | the kit's device generators for the layout |
| KLayout's Python module (`$PYTHON_EXE`) | the layout script and its picture |
| Python 3 with numpy and pytest | measurements and tests (`requirements.txt`) |

The kit is sky130A under `$PDK_ROOT`.

## Results

RESULTS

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
| cells/ | one subcircuit a file: bootsw, opamp, mdac_core, mdac_switches, ladder, comparator, and the levels mdac, subadc, stage |
| layout/ | the klayout.db script of the MDAC core, its Magic device list and its picture script |
| rtl/ | calibration engine and corrector (SystemVerilog) |
| benches/ | ngspice decks, their shared parts and the stage bench command |
| lynstage/ | measurement code (Python) |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits, the crossing runs and the pending list |
| doc/ | design review, design notes and the layout picture |

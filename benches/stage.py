#!/usr/bin/env python3
"""Stage bench."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lynstage import blocks, calibration, figures, logic_io, model, records  # noqa: E402
from lynstage.units import unit_error_lines  # noqa: E402

PERIOD_NS = 50.0
RESET_PERIODS = 2
FIRST_LEVEL = 68
LEVELS = 64
CONVERSIONS = FIRST_LEVEL + LEVELS
STOP_PERIODS = RESET_PERIODS + CONVERSIONS
MIN_REGION_CHANGES = 6

# shifted runs: ladp down and ladn up by this much moves T_1 and T_15 20 mV inwards
SHIFTS = {"inward": 0.0114, "outward": -0.0114}

# phases: name, rise and fall in ns within the period
PHASES = [("p1", 1.0, 22.5), ("p1e", 1.0, 22.0), ("p2", 24.0, 49.0),
          ("pc", 24.0, 49.0), ("pr", 49.3, 50.7), ("strobe", 48.5, 49.2)]


def level_volts(k):
    return -0.7875 + 0.025 * k


def pulse(name, rise, fall, vdd):
    width = fall - rise - 0.1
    return (f"v{name} {name}_src 0 pulse(0 {vdd} {rise - 0.05:.3f}n 100p 100p "
            f"{width:.3f}n {PERIOD_NS}n)\nr{name} {name}_src {name} 50")


def input_pwl(vcm, sign):
    points = [(0.0, vcm)]
    for k in range(LEVELS):
        t = (RESET_PERIODS + FIRST_LEVEL + k) * PERIOD_NS + 0.1
        value = vcm + sign * level_volts(k) / 2
        points.append((t - 0.1, points[-1][1]))
        points.append((t, value))
    return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)


def deck(run, shift, corner):
    vdd = float(corner["vdd"])
    vcm = float(corner["vcm"])
    ladp = float(corner["vrefp"]) - shift
    ladn = float(corner["vrefn"]) + shift
    sel = " ".join(f"sel{i}" for i in range(1, 16))
    force = " ".join(f"force{i}" for i in range(1, 16))
    d = " ".join(f"d{i}" for i in range(1, 16))
    held = {"pr": "vpr pr_src 0 0\nrpr pr_src pr 50"} if corner.get("pr_low") else {}
    phases = "\n".join(held.get(name) or pulse(name, rise, fall, vdd)
                        for name, rise, fall in PHASES)
    reset_end = RESET_PERIODS * PERIOD_NS + 10
    logic = Path(corner["dir"]) / "logic_io.sp"
    logic.write_text(logic_io.netlist(ROOT))
    vcd = Path(corner["dir"]) / f"{run}.vcd"
    return f"""* lynstage stage, {run} run
.include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/cells/wiring.sp
.include {ROOT}/cells/mdac.sp
.include {ROOT}/cells/subadc.sp
.include {ROOT}/cells/stage.sp
.include {ROOT}/benches/next_stage.sp
.include {logic}
.param vcmi={blocks.VCMI_V}

* A relative tolerance of 3e-4 and a 1 ns step limit take a third fewer
* iterations than 1e-4 and 0.5 ns, and moved error_lsb by 0.012 LSB and
* shift_lsb by none at tt. An absolute current tolerance of 0.1 nA saves a
* few percent more and moved no residue by more than 1 uV.
.options reltol=3e-4 abstol=1e-10 klu

* supply, references through 50 ohm
{blocks.supplies(corner, common_mode=True)}
vladp ladp_src 0 {ladp:.6f}
rladp ladp_src ladp 50
vladn ladn_src 0 {ladn:.6f}
rladn ladn_src ladn 50

* phases through 50 ohm
{phases}
vrst rst_src 0 pwl(0 0 {reset_end}n 0 {reset_end + 0.1}n {vdd})
rrst rst_src rst_n 50

* 64 static levels after calibration
vinp inp_src 0 pwl({input_pwl(vcm, 1)})
rinp inp_src inp 50
vinn inn_src 0 pwl({input_pwl(vcm, -1)})
rinn inn_src inn 50

* stage
xstage inp inn ladp ladn vrefp vrefn vcm vcmi p1 p1e p2 pc pr cal swap
+ {sel}
+ force_en {force}
+ outp outn {d} vdd 0 stage

* next stage, digitizer and logic
xload outp outn p1 p2 vdd 0 next_stage
xlogic outp outn {d} rst_n strobe {sel} swap
+ {force} force_en cal logic_io

.control
set num_threads=1
set xtrtol=7
save outp outn

* scale the units by their fixed errors
{unit_error_lines(corner['netlist'])}

tran 0.5n {STOP_PERIODS * PERIOD_NS}n 0 1n
{logic_io.eprvcd_command(str(vcd))}
rusage all
quit
.endc
.end
"""


def start(run, shift, corner):
    path = Path(corner["dir"]) / f"{run}.sp"
    log = Path(corner["dir"]) / f"{run}.log"
    path.write_text(deck(run, shift, corner))
    print(f"stage: {run} run at {corner['name']} started", flush=True)
    out = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=out,
                               stderr=subprocess.STDOUT, cwd=corner["dir"])
    return run, process, out, log


def wait(started):
    run, process, out, log = started
    _, status, usage = os.wait4(process.pid, 0)
    out.close()
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"stage: {run} run took {minutes:.1f} CPU min", flush=True)
    return run, os.waitstatus_to_exitcode(status), log, minutes


def finish(ended, corner):
    run, code, log, minutes = ended
    if code != 0:
        sys.exit(f"stage: ngspice exited {code} in the {run} run, see {log}")
    rows = records.read_records(Path(corner["dir"]) / f"{run}.vcd", expected=CONVERSIONS,
                                instance="xlogic", log=log)

    # check pairing and the engine's arithmetic
    if rows.collisions:
        sys.exit(f"stage: codes changed at the strobe itself in conversions {rows.collisions[:4]} "
                 f"of the {run} run, so the capture is ambiguous")
    lag = figures.pairing_lag(rows.code, rows.d)
    if lag != 0:
        sys.exit(f"stage: codes and decisions are paired {lag} conversions apart in the {run} run")
    misses = calibration.engine_mismatches(rows.code, rows.d, rows.corrected, rows.valid)
    if misses:
        sys.exit(f"stage: the engine differs from the reference arithmetic in the {run} run: "
                 f"{misses[:4]}")
    if not all(rows.valid[FIRST_LEVEL:CONVERSIONS]) or not all(rows.cal_done[FIRST_LEVEL:CONVERSIONS]):
        sys.exit(f"stage: the {run} run's levels are not all valid and calibrated")
    return rows, minutes


def model_figures(parameters, nominal, folder):
    """model_lsb and the calibration differences of the model against the transistors."""
    levels = [level_volts(k) for k in range(LEVELS)]
    run = model.run(parameters, folder, levels=levels, noise=False, name="levels")
    transistors = calibration.calibrate(nominal.code[:calibration.CONVERSIONS])
    own = calibration.calibrate(run.calibration_codes)
    lsb = figures.model_lsb(nominal.code[:calibration.CONVERSIONS],
                            nominal.code[FIRST_LEVEL:CONVERSIONS],
                            nominal.d[FIRST_LEVEL:CONVERSIONS],
                            run.window("code"), run.window("decisions"))
    return lsb, figures.calibration_differences(transistors, own), run


def write_levels(path, nominal, levels):
    """Table of the 64 levels for the datasheet: transistor and model codes."""
    with open(path, "w") as handle:
        handle.write("# level_v code ones corrected model_code model_ones\n")
        for k in range(LEVELS):
            n = FIRST_LEVEL + k
            handle.write(f"{level_volts(k):.4f} {nominal.code[n]} "
                         f"{calibration.ones_count(nominal.d[n])} {nominal.corrected[n]} "
                         f"{levels.window('code')[k]} "
                         f"{calibration.ones_count(levels.window('decisions')[k])}\n")


def mismatch_sample(corner):
    """One mismatch sample: the nominal run alone, without the model."""
    nominal, minutes = finish(wait(start("nominal", 0.0, corner)), corner)
    first = nominal.corrected[FIRST_LEVEL:CONVERSIONS]
    vrefp = float(corner["vrefp"])
    vrefn = float(corner["vrefn"])
    print(f"seed = {os.environ.get('SIGNOFF_SEED', 'none')}")
    print(f"cpu_min = {minutes:.1f}")
    print(f"alpha = {calibration.calibrate(nominal.code[:64]).alpha:.5f}")
    print(f"offset_lsb = {figures.offset_lsb(first, vrefp, vrefn):.4f}")
    print(f"error_lsb = {figures.error_lsb(first, vrefp, vrefn):.4f}")


def main():
    corner = blocks.signoff_corner("stage")

    # hold pr low for the recorded run without the bottom-plate short
    corner["pr_low"] = sys.argv[1:] == ["--pr-low"]
    if sys.argv[1:] not in ([], ["--pr-low"], ["--mismatch"]):
        sys.exit(f"stage: unknown arguments {sys.argv[1:]}")
    if sys.argv[1:] == ["--mismatch"]:
        mismatch_sample(corner)
        return

    # run the three calibrations side by side, the model's block runs meanwhile
    runs = [start("nominal", 0.0, corner)] + [start(name, shift, corner)
                                               for name, shift in SHIFTS.items()]
    try:
        parameters, minutes_blocks = blocks.model_parameters(corner, corner["dir"],
                                                             sampling=False)
    except (RuntimeError, ValueError) as error:
        for _, process, _, _ in runs:
            process.kill()
        sys.exit(f"stage: {error}")
    ended = [wait(r) for r in runs]
    finished = [finish(e, corner) for e in ended]
    nominal = finished[0][0]
    shifted = {name: rows for name, (rows, _) in zip(SHIFTS, finished[1:])}
    minutes_runs = sum(minutes for _, minutes in finished)

    vrefp = float(corner["vrefp"])
    vrefn = float(corner["vrefn"])
    first = nominal.corrected[FIRST_LEVEL:CONVERSIONS]
    alpha = calibration.calibrate(nominal.code[:64]).alpha
    error = figures.error_lsb(first, vrefp, vrefn)
    offset = figures.offset_lsb(first, vrefp, vrefn)

    # compare each shifted run with the nominal one, level by level
    shift = {}
    changed = {}
    alpha_shifted = {}
    for name, rows in shifted.items():
        shift[name] = figures.shift_lsb(first, rows.corrected[FIRST_LEVEL:CONVERSIONS],
                                        vrefp, vrefn)
        changed[name] = figures.region_changes(nominal.d[FIRST_LEVEL:CONVERSIONS],
                                               rows.d[FIRST_LEVEL:CONVERSIONS])
        alpha_shifted[name] = calibration.calibrate(rows.code[:64]).alpha

    try:
        model_lsb, differences, levels = model_figures(parameters, nominal, corner["dir"])
    except (model.ModelError, ValueError) as error:
        sys.exit(f"stage: {error}")
    write_levels(Path(corner["dir"]) / "levels.txt", nominal, levels)

    print(f"cpu_min = {minutes_runs + minutes_blocks:.1f}")
    print(f"alpha = {alpha:.5f}")
    for name in SHIFTS:
        print(f"alpha_{name} = {alpha_shifted[name]:.5f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"first_sample_codes = {calibration.first_sample_codes(nominal.code[:64])}")
    for name in SHIFTS:
        print(f"regions_changed_{name} = {changed[name]}")
    print(f"error_lsb = {error:.4f}")
    for name in SHIFTS:
        print(f"shift_{name}_lsb = {shift[name]:.4f}")
    print(f"shift_lsb = {max(shift.values()):.4f}")
    blocks.print_parameters(parameters, sampling=False)
    print(f"alpha_difference = {differences['alpha']:.5f}")
    for j in range(1, 17):
        print(f"beta_{j}_difference = {differences[f'beta_{j}']:.2f}")
    print(f"model_lsb = {model_lsb:.4f}")

    # The levels sit 12.5 mV beside the nominal thresholds and the feeds pull the thresholds
    # about 1.5% inwards, so the outward run moves few levels across one and only the
    # inward run's count is held.
    if changed["inward"] < MIN_REGION_CHANGES:
        sys.exit(f"stage: only {changed['inward']} levels changed region in the inward run, "
                 "so shift_lsb tests nothing")


if __name__ == "__main__":
    main()

"""Calibration logic through d_cosim in ngspice."""

import re
import shutil
import subprocess

import pytest

import logic_case
from lynstage import calibration, figures
from lynstage.logic_io import netlist
from lynstage.logic_io import CONTROL_NODES
from lynstage.records import parse_vcd, read_records

ROOT = logic_case.ROOT
LIBRARY = ROOT / "build" / "logic" / "stage_logic.so"


def expected_controls(n):
    """Control mask as records pack it: sel15..1, swap, force15..1, force_en."""
    if n >= calibration.CONVERSIONS:
        return 0
    tap, _, _, swap = calibration.schedule(n)
    force = calibration.forced_decisions(n)
    return (1 << (tap - 1)) << 17 | int(swap) << 16 | force << 1 | 1


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: build it with make logic"
    newest = max(path.stat().st_mtime for path in (ROOT / "rtl").glob("*.sv"))
    assert LIBRARY.stat().st_mtime >= newest, f"{LIBRARY} is older than rtl/: run make logic"
    assert logic_case.DECK.read_text() == logic_case.deck_text(), \
        "tests/cases/logic_cosim.sp is stale: run python3 tests/logic_case.py"

    folder = tmp_path_factory.mktemp("logic_cosim")
    (folder / "logic_io.sp").write_text(netlist(ROOT))
    shutil.copy(logic_case.DECK, folder / "logic_cosim.sp")
    print(f"\nrunning ngspice on {logic_case.DECK.name} in {folder}")
    result = subprocess.run(["ngspice", "-b", "logic_cosim.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    codes, decisions = logic_case.stimulus()
    records = read_records(folder / "logic_cosim.vcd", expected=len(codes),
                           log=folder / "run.log", controls=True)
    print(f"read {len(records)} conversions")
    measures = dict((name, float(value)) for name, value in
                    re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, flags=re.M))
    signals, _ = parse_vcd(folder / "logic_cosim.vcd")
    return records, measures, signals


def test_digitizer_and_bridges(run):
    records, _, _ = run
    codes, decisions = logic_case.stimulus()
    assert len(records) == len(codes)
    assert list(records.code) == codes
    assert list(records.d) == decisions
    assert records.collisions == []
    print("codes and decisions read back through the digitizer and bridges")


def test_controls(run):
    records, measures, _ = run
    for n in range(len(records)):
        assert records.controls[n] == expected_controls(n), f"controls of conversion {n}"
        assert records.cal[n] == (n < calibration.CONVERSIONS), f"cal of conversion {n}"
    vdd = logic_case.VDD
    for name in ("cal_first", "sel1_first", "force1_b1", "swap_last", "sel15_last"):
        assert measures[name] == pytest.approx(vdd, abs=1e-3), name
    for name in ("cal_after", "force1_a1", "swap_before", "force_en_after"):
        assert measures[name] == pytest.approx(0.0, abs=1e-3), name
    print("controls follow the A B B A schedule and the bridges swing 0 to vdd")


def test_calibration_result(run):
    records, _, _ = run
    assert figures.pairing_lag(records.code, records.d) == 0
    cal = calibration.calibrate(records.code[:calibration.CONVERSIONS])
    assert list(cal.jumps2) == logic_case.JUMPS2
    print(f"jumps recovered, alpha = {cal.alpha:.6f}, 1/alpha = {cal.recip_value:.8f}")


def test_corrected_matches_reference(run):
    records, _, _ = run
    cal = calibration.calibrate(records.code[:calibration.CONVERSIONS])
    first = calibration.FIRST_VALID
    assert not any(records.valid[:first])
    assert not any(records.cal_done[:first])
    assert all(records.valid[first:])
    assert all(records.cal_done[first:])
    mismatches = []
    for n in range(first, len(records)):
        reference = calibration.correct(records.code[n], records.d[n], cal)
        if records.corrected[n] != reference:
            mismatches.append((n, int(records.corrected[n]), reference))
    print(f"{len(records) - first} corrected outputs checked, {len(mismatches)} mismatches")
    assert mismatches == []
    assert calibration.engine_mismatches(records.code, records.d, records.corrected,
                                         records.valid) == []

    # Every prefix sum and the reciprocal show in the outputs
    seen = {bin(int(d)).count("1") for d in records.d[first:]}
    assert seen == set(range(16))
    exact = [calibration.correct_exact(c, d, cal) for c, d in
             zip(records.code[first:], records.d[first:])]
    assert max(abs(a - b) for a, b in zip(records.corrected[first:], exact)) <= 0.5 + 1e-6


def test_controls_move_outside_amplify(run):
    _, _, signals = run
    moves = []
    for name in CONTROL_NODES + ["ctl_cal"]:
        times, _ = signals[f"xlogic.{name}"]
        moves += [(name, t) for t in times[1:]]
    assert moves, "no control moved"

    # check each move lies after p2 falls (49.0 ns) and before p1 rises (51.0 ns)
    late = [(name, t * 1e9) for name, t in moves
            if 1.0e-9 <= t % logic_case.PERIOD < 49.0e-9]
    assert late == [], f"controls moved inside an amplify or sampling phase: {late[:4]}"
    print(f"{len(moves)} control moves, all between the fall of p2 and the rise of p1")

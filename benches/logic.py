#!/usr/bin/env python3
"""Calibration logic bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lynstage import calibration  # noqa: E402
from lynstage.model import LOGIC_SOURCES  # noqa: E402

MODEL_BLOCKS = ["model/model_config.sv", "model/model_calmux.sv", "model/model_subadc.sv",
                "model/model_mdac.sv", "model/model_digitizer.sv"]
BENCHES = {
    "logic_tb": MODEL_BLOCKS + ["tb/logic_tb.sv"] + LOGIC_SOURCES,
    "logic_reset": ["tb/logic_reset.sv"] + LOGIC_SOURCES,
}
TIMEOUT_S = 300


class BenchError(RuntimeError):
    """A bench that did not build, did not finish or printed no result."""


def expected_lines():
    """Controls, valid and cal_done of conversions 0 .. FIRST_VALID, as the logic must set them."""
    lines = []
    for n in range(calibration.FIRST_VALID + 1):
        if n < calibration.CONVERSIONS:
            tap, _, _, swap = calibration.schedule(n)
            controls = (1 << (tap - 1), int(swap), calibration.forced_decisions(n), 1, 1)
        else:
            controls = (0, 0, 0, 0, 0)
        ready = int(n >= calibration.FIRST_VALID)
        lines.append(" ".join(str(value) for value in (n,) + controls + (ready, ready)))
    return "\n".join(lines) + "\n"


def build(folder, root=ROOT):
    """Compile both benches with Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, sources in BENCHES.items():
        print(f"logic: building {name}", flush=True)
        target = folder / f"{name}.vvp"
        target.unlink(missing_ok=True)
        result = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(target)]
                                + [str(root / source) for source in sources],
                                capture_output=True, text=True)
        (folder / f"{name}.build.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not target.is_file():
            raise BenchError(f"{name} does not compile:\n{result.stdout}{result.stderr}")
    (folder / "expected.txt").write_text(expected_lines())


def simulate(folder, name, arguments=(), log=None):
    """Run one bench and return its name = number lines as a dict."""
    folder = Path(folder)
    log = folder / f"{log or name}.log"
    print(f"logic: running {log.stem}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(folder / f"{name}.vvp")] + list(arguments),
                                capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} did not finish in {TIMEOUT_S} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise BenchError(f"{name} failed (exit {result.returncode}), see {log}:\n"
                         f"{result.stdout[-1500:]}{result.stderr[-1500:]}")
    values = {}
    for key, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, flags=re.M):
        if key in values:
            raise BenchError(f"{name} printed {key} twice, see {log}")
        values[key] = int(value)
    return values


def need(values, key, name):
    if key not in values:
        raise BenchError(f"{name} printed no {key}")
    return values[key]


def run_bench(folder, lag=False):
    """Failures and checks of the self-checking bench, with an optional one-conversion lag."""
    arguments = [f"+expected={Path(folder).resolve() / 'expected.txt'}"] + (["+lag"] if lag else [])
    values = simulate(folder, "logic_tb", arguments, log="logic_tb_lag" if lag else None)
    checks = need(values, "checks", "logic_tb")
    if checks == 0:
        raise BenchError("logic_tb checked nothing")
    return need(values, "failures", "logic_tb"), checks


def run_reset(folder):
    """Unknown output bits and checks of the reset test."""
    values = simulate(folder, "logic_reset")
    checks = need(values, "reset_checks", "logic_reset")
    if checks == 0:
        raise BenchError("logic_reset checked nothing")
    return need(values, "reset_unknowns", "logic_reset"), checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        build(folder)
        failures, checks = run_bench(folder)
        unknowns, reset_checks = run_reset(folder)
    except BenchError as error:
        sys.exit(f"logic: {error}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()

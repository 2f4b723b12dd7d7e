#!/usr/bin/env python3
"""Long model records."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lynstage import blocks, figures, model  # noqa: E402
from lynstage.units import UNIT_ERRORS  # noqa: E402

INPUT_LSB = figures.INPUT_LSB
CODES = 1024
POINTS_PER_CODE = 64
SEEDS = 100
UNIT_SIDE_UM = 4.85


def ten_bit_codes(corrected, lsb):
    """10-bit output codes of the corrected outputs, 0 at -0.8 V."""
    volts = np.asarray(corrected, dtype=float) * lsb
    return np.clip(np.floor(volts / INPUT_LSB) + CODES // 2, 0, CODES - 1).astype(int)


def linearity(ramp, codes):
    """DNL and INL of every inner code from a rising ramp, in LSB of a best-fit line."""
    ramp = np.asarray(ramp, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(ramp) != len(codes) or np.any(np.diff(ramp) <= 0):
        raise ValueError("linearity needs one code for each point of a rising ramp")
    transitions = np.full(CODES, np.nan)
    for k in range(1, len(codes)):
        if codes[k] < codes[k - 1]:
            raise ValueError(f"the output falls from {codes[k - 1]} to {codes[k]} on a rising ramp")
        for code in range(codes[k - 1] + 1, codes[k] + 1):
            transitions[code] = (ramp[k - 1] + ramp[k]) / 2
    inner = np.arange(1, CODES)
    if np.any(np.isnan(transitions[inner])):
        missing = inner[np.isnan(transitions[inner])]
        raise ValueError(f"the ramp never reached codes {missing[:8].tolist()}")
    levels = transitions[inner]
    slope, intercept = np.polyfit(inner, levels, 1)
    dnl = np.diff(levels) / slope - 1
    inl = (levels - (slope * inner + intercept)) / slope
    return inner, dnl, inl


def unit_sigma():
    """Relative sigma of one 50 fF unit from the kit's MIM mismatch term."""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("model_records: PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise SystemExit(f"model_records: {path} is missing")
    match = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not match:
        raise SystemExit(f"model_records: no sw_mm_cmim in {path}")
    side = UNIT_SIDE_UM + 0.15
    return float(match.group(1)) / side


def run_linearity(parameters, folder):
    ramp = -0.8 + (np.arange(CODES * POINTS_PER_CODE) + 0.5) * 1.6 / (CODES * POINTS_PER_CODE)
    run = model.run(parameters, folder, levels=ramp, noise=False, name="ramp")
    if not np.all(run.window("valid") == 1):
        raise SystemExit("model_records: the ramp's conversions are not all valid")
    codes = ten_bit_codes(run.window("corrected"), parameters["lsb"])
    inner, dnl, inl = linearity(ramp, codes)
    with open(Path(folder) / "linearity.txt", "w") as handle:
        handle.write("# code dnl_lsb inl_lsb\n")
        for code, d, i in zip(inner[:-1], dnl, inl[:-1]):
            handle.write(f"{code} {d:.5f} {i:.5f}\n")
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"missing_codes = {int(np.sum(dnl <= -1))}")


def run_mismatch(parameters, folder):
    sigma = unit_sigma()
    levels = figures.levels()
    base = [parameters[f"ratio_{k}"] / (1 + UNIT_ERRORS[k - 1]) for k in range(1, 17)]
    errors = []
    for seed in range(1, SEEDS + 1):
        draw = np.random.default_rng(seed).normal(0.0, sigma, 16)
        sample = dict(parameters)
        ratios = [r * (1 + e) for r, e in zip(base, draw)]
        for k, ratio in enumerate(ratios, start=1):
            sample[f"ratio_{k}"] = ratio
        sample["alpha"] = parameters["alpha"] * sum(ratios) / sum(
            parameters[f"ratio_{k}"] for k in range(1, 17))
        run = model.run(sample, folder, levels=levels, noise=False, name="mismatch")
        corrected = run.window("corrected")
        errors.append(figures.error_lsb(corrected, 1.3, 0.5))
    errors = np.array(errors)
    np.savetxt(Path(folder) / "mismatch.txt", np.column_stack([np.arange(1, SEEDS + 1), errors]),
               fmt=["%d", "%.5f"], header="seed error_lsb")
    print(f"unit_sigma_pct = {100 * sigma:.4f}")
    print(f"seeds = {SEEDS}")
    print(f"error_lsb_worst = {errors.max():.4f}")
    print(f"error_lsb_mean = {errors.mean():.4f}")
    print(f"seeds_over_1lsb = {int(np.sum(errors > 1.0))}")


def main():
    record = sys.argv[1:]
    if record not in (["linearity"], ["mismatch"]):
        sys.exit("model_records: give linearity or mismatch")
    corner = blocks.signoff_corner("model_records")
    folder = Path(corner["dir"])
    try:
        parameters, minutes = blocks.model_parameters(corner, folder, sampling=True)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model_records: {error}")
    blocks.print_parameters(parameters)
    try:
        if record == ["linearity"]:
            run_linearity(parameters, folder)
        else:
            run_mismatch(parameters, folder)
    except (model.ModelError, ValueError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()

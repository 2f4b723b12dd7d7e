#!/usr/bin/env python3
"""Model bench."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lynstage import blocks, figures, model  # noqa: E402

# coherent full-scale sine, 1987 cycles in 4096 conversions (9.702 MHz)
AMPLITUDE_V = 0.8
CYCLES = 1987
COUNT = 4096
SEED = 1


def main():
    corner = blocks.signoff_corner("model")
    folder = Path(corner["dir"])

    # read the parameters from the block simulations
    try:
        parameters, minutes = blocks.model_parameters(corner, folder, sampling=True)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")
    blocks.print_parameters(parameters)
    print(f"block_cpu_min = {minutes:.2f}")

    # convert the sine after calibration, noise on
    sine = model.coherent_sine(AMPLITUDE_V, CYCLES, COUNT)
    try:
        records = model.run(parameters, folder, sine=sine, seed=SEED, noise=True, name="sine")
    except (model.ModelError, ValueError) as error:
        sys.exit(f"model: {error}")
    corrected = records.window("corrected").astype(float)
    if len(corrected) != COUNT or not np.all(records.window("valid") == 1):
        sys.exit("model: the sine's conversions are not all valid and calibrated")
    print(f"sndr_db = {figures.sndr_db(corrected, CYCLES):.2f}")
    print(f"sfdr_db = {figures.sfdr_db(corrected, CYCLES):.2f}")
    print(f"sndr_output_db = {figures.sndr_output_db(corrected, CYCLES):.2f}")


if __name__ == "__main__":
    main()

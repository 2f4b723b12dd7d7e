"""HD3 of the strobed residue."""
import os
import sys

import numpy as np

SAMPLES = 32
CYCLES = 15


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("hd3_post: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "hd3_residue.txt")
    print(f"hd3_post: reading {path}")
    if not os.path.isfile(path):
        sys.exit(f"hd3_post: {path} is missing; the transient did not finish")

    # read the second column of wrdata, one sample a row
    values = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 2:
                continue
            try:
                values.append(float(fields[1]))
            except ValueError:
                sys.exit(f"hd3_post: unreadable row {line.strip()!r}")
    if len(values) != SAMPLES:
        sys.exit(f"hd3_post: {len(values)} samples, {SAMPLES} expected")
    residue = np.array(values)
    if not np.all(np.isfinite(residue)):
        sys.exit("hd3_post: the record holds a value that is not finite")

    # coherent record, so the tones sit on single bins
    spectrum = np.abs(np.fft.rfft(residue - residue.mean()))
    third = (3 * CYCLES) % SAMPLES
    third = min(third, SAMPLES - third)
    fundamental = spectrum[CYCLES]
    if fundamental <= 0:
        sys.exit("hd3_post: no fundamental in the record")
    amplitude_mvpp = 2 * 2 * fundamental / SAMPLES * 1000
    hd3 = 20 * np.log10(max(spectrum[third], 1e-12 * fundamental) / fundamental)
    print(f"residue_mvpp = {amplitude_mvpp:.4g}")
    print(f"hd3_dbc = {hd3:.4g}")


if __name__ == "__main__":
    main()

"""Real-number stage model runner."""

import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .calibration import CONVERSIONS, FIRST_VALID

ROOT = Path(__file__).resolve().parents[1]
SAMPLE_RATE = 20e6
RUN_TIMEOUT_S = 600

MODEL_SOURCES = ["model/model_config.sv", "model/model_noise.sv", "model/model_calmux.sv",
                 "model/model_subadc.sv", "model/model_mdac.sv", "model/model_digitizer.sv",
                 "model/stage_model.sv"]
LOGIC_SOURCES = ["rtl/stage_logic.sv", "rtl/cal_sequencer.sv", "rtl/cal_engine.sv",
                 "rtl/corrector.sv"]

PARAMETER_NAMES = (("alpha", "vref", "lsb", "offset", "tau", "t_amp", "skew", "noise_v")
                   + tuple(f"ratio_{k}" for k in range(1, 17))
                   + tuple(f"threshold_{i}" for i in range(1, 16))
                   + tuple(f"cal_input_{i}" for i in range(1, 16)))

COLUMNS = ("n", "vin", "code", "decisions", "corrected", "valid", "cal_done", "sel", "swap",
           "force_val", "force_en", "cal")
HEADER = "# " + " ".join(COLUMNS)
END = "end"


class ModelError(RuntimeError):
    """A model build or run that failed, or a record that is missing, cut short or garbled."""


@dataclass(frozen=True)
class Sine:
    amplitude: float
    frequency: float
    count: int


@dataclass
class ModelRecords:
    """One row per conversion, counted from the first calibration conversion."""

    n: np.ndarray
    vin: np.ndarray
    code: np.ndarray
    decisions: np.ndarray
    corrected: np.ndarray
    valid: np.ndarray
    cal_done: np.ndarray
    sel: np.ndarray
    swap: np.ndarray
    force_val: np.ndarray
    force_en: np.ndarray
    cal: np.ndarray
    first: int = FIRST_VALID

    def __len__(self):
        return len(self.n)

    @property
    def calibration_codes(self):
        return [int(c) for c in self.code[:CONVERSIONS]]

    def window(self, name):
        """Values of one column over the stimulus conversions."""
        return getattr(self, name)[self.first:]


def coherent_sine(amplitude, cycles, count):
    """Sine of a whole number of cycles over count conversions at 20 MS/s."""
    if math.gcd(int(cycles), int(count)) != 1:
        raise ValueError(f"{cycles} cycles in {count} conversions is not coherent")
    return Sine(float(amplitude), cycles * SAMPLE_RATE / count, int(count))


def _progress(text):
    print(f"model: {text}", flush=True)


def write_parameters(path, values):
    """Write a parameter file of name value lines, every parameter exactly once."""
    missing = [name for name in PARAMETER_NAMES if name not in values]
    unknown = [name for name in values if name not in PARAMETER_NAMES]
    if missing or unknown:
        raise ValueError(f"model parameters: missing {missing}, unknown {unknown}")
    lines = []
    for name in PARAMETER_NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value!r}\n")
    path = Path(path)
    path.write_text("".join(lines))
    return path


def build(folder, root=ROOT):
    """Compile the model with Icarus into folder/model.vvp unless it is newer than its sources."""
    folder = Path(folder)
    root = Path(root)
    sources = [root / name for name in MODEL_SOURCES + LOGIC_SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    target = folder / "model.vvp"
    if target.is_file() and target.stat().st_mtime >= max(p.stat().st_mtime for p in sources):
        return target

    folder.mkdir(parents=True, exist_ok=True)
    _progress(f"building {target}")
    result = subprocess.run(["iverilog", "-g2012", "-s", "stage_model", "-o", str(target)]
                            + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        target.unlink(missing_ok=True)
        raise ModelError(f"model does not compile:\n{result.stdout}{result.stderr}")
    return target


def _write_levels(path, levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not len(levels) or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty list of finite numbers")
    path.write_text("".join(f"{value!r}\n" for value in levels.tolist()))
    return len(levels)


def run(parameters, folder, levels=None, sine=None, seed=1, noise=True, name="model",
        root=ROOT):
    """Run the model on DC levels or a sine that start at conversion FIRST_VALID.

    The parameters are a dict of every name in PARAMETER_NAMES in SI units, or
    the path of a parameter file. The files of the run are folder/NAME.*.
    Raises ModelError when the run fails or its record is incomplete.
    """
    if (levels is None) == (sine is None):
        raise ValueError("give either levels or a sine")
    folder = Path(folder).resolve()
    binary = build(folder, root)
    if isinstance(parameters, dict):
        parameter_path = write_parameters(folder / f"{name}.parameters", parameters)
    else:
        parameter_path = Path(parameters).resolve()
    record_path = folder / f"{name}.record"
    record_path.unlink(missing_ok=True)

    arguments = [f"+parameters={parameter_path}", f"+record={record_path}",
                 f"+first={FIRST_VALID}", f"+seed={int(seed)}"]
    if levels is not None:
        count = _write_levels(folder / f"{name}.levels", levels)
        arguments.append(f"+levels={folder / f'{name}.levels'}")
    else:
        count = int(sine.count)
        arguments += [f"+sine_amplitude={float(sine.amplitude)!r}",
                      f"+sine_frequency={float(sine.frequency)!r}"]
    arguments.append(f"+count={count}")
    if not noise:
        arguments.append("+noise_off")

    total = FIRST_VALID + count
    _progress(f"running {name}, {total} conversions, noise {'on' if noise else 'off'}")
    start = time.monotonic()
    try:
        result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"model run {name} took longer than {RUN_TIMEOUT_S} s") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"model run {name} failed (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    records = read_records(record_path, total)
    _progress(f"{name} done, {len(records)} conversions in {time.monotonic() - start:.1f} s")
    return records


def read_records(path, expected):
    """Read a model record and check that it holds exactly `expected` conversions."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model record")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise ModelError(f"{path}: record ends in the middle of a line")
    lines = text.split("\n")[:-1]
    if not lines or lines[0] != HEADER:
        raise ModelError(f"{path}: record does not start with its header")
    if len(lines) < 2 or lines[-1] != f"{END} {len(lines) - 2}":
        raise ModelError(f"{path}: record has no end marker, so it was cut short")

    rows = []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split(" ")
        if len(fields) != len(COLUMNS):
            raise ModelError(f"{path}:{number}: garbled record line {line!r}")
        try:
            row = [int(fields[0]), float(fields[1])] + [int(field) for field in fields[2:]]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: garbled record line {line!r}") from error
        if row[0] != number - 2 or not math.isfinite(row[1]):
            raise ModelError(f"{path}:{number}: record line out of sequence {line!r}")
        rows.append(row)
    if len(rows) != expected:
        raise ModelError(f"{path}: {len(rows)} conversions recorded, {expected} expected")

    columns = list(zip(*rows))
    values = {name: np.array(column, dtype=float if name == "vin" else int)
              for name, column in zip(COLUMNS, columns)}
    for name in ("valid", "cal_done", "swap", "force_en", "cal"):
        if not np.all((values[name] == 0) | (values[name] == 1)):
            raise ModelError(f"{path}: column {name} holds a value other than 0 or 1")
        values[name] = values[name].astype(bool)
    return ModelRecords(**values)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m lynstage.model BUILD_FOLDER")
    print(build(argv[1]))


if __name__ == "__main__":
    main(sys.argv)

"""Stage records from the logic's VCD dump."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .calibration import decode_twos
from .logic_io import (CODE_NODES, CONTROL_NODES, CORRECTED_NODES, DECISION_NODES,
                       LOAD_FAILURE, STATUS_NODES)

_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class RecordError(RuntimeError):
    """A record that is missing, cut short, garbled or from a dead logic model."""


@dataclass
class Records:
    """One row per conversion: code and decisions at the strobe rise, outputs at its fall."""

    time: np.ndarray
    code: np.ndarray
    d: np.ndarray
    corrected: np.ndarray
    valid: np.ndarray
    cal_done: np.ndarray
    cal: np.ndarray
    controls: np.ndarray = None
    collisions: list = field(default_factory=list)

    def __len__(self):
        return len(self.time)

    @property
    def ones(self):
        return np.array([bin(int(v)).count("1") for v in self.d], dtype=int)

    def rows(self):
        return list(zip(self.time.tolist(), self.code.tolist(), self.d.tolist(),
                        self.corrected.tolist(), self.valid.tolist(), self.cal_done.tolist()))


def check_log(path):
    """Raise if an ngspice log is missing or shows a logic library that did not load."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no simulation log")
    text = path.read_text(errors="replace")
    if LOAD_FAILURE in text:
        raise RecordError(f"{path}: d_cosim {LOAD_FAILURE}")
    return text


def parse_vcd(path):
    """Read a VCD file of one-bit event nodes.

    Returns {name: (times, values)} with times in seconds, and the last time stamp.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise RecordError(f"{path}: record ends in the middle of a line")
    if "$enddefinitions" not in text:
        raise RecordError(f"{path}: record has no complete header")

    header, body = text.split("$enddefinitions", 1)
    scale = None
    names = {}
    for kind, content in re.findall(r"\$(\w+)(.*?)\$end", header, flags=re.S):
        if kind == "timescale":
            match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", content)
            if not match:
                raise RecordError(f"{path}: unreadable timescale {content.strip()!r}")
            scale = int(match.group(1)) * _UNITS[match.group(2)]
        elif kind == "var":
            fields = content.split()
            if len(fields) != 4 or fields[1] != "1":
                raise RecordError(f"{path}: unreadable variable {content.strip()!r}")
            names[fields[2]] = fields[3]
    if scale is None or not names:
        raise RecordError(f"{path}: header has no timescale or no variables")

    changes = {code: ([], []) for code in names}
    body_lines = body.split("\n")
    if body_lines[0].strip() != "$end":
        raise RecordError(f"{path}: garbled end of header")
    now = None
    for number, line in enumerate(body_lines[1:], start=2):
        line = line.strip()
        if not line or line in ("$dumpvars", "$end"):
            continue
        if line[0] == "#":
            if not line[1:].isdigit():
                raise RecordError(f"{path}: garbled time stamp {line!r}")
            stamp = int(line[1:])
            if now is not None and stamp < now:
                raise RecordError(f"{path}: time runs backwards at {line!r}")
            now = stamp
            continue
        value, code = line[0], line[1:]
        if value not in "01xzXZ" or code not in changes:
            raise RecordError(f"{path}: garbled value change {line!r}")
        times, values = changes[code]
        times.append(0 if now is None else now)
        values.append(value.lower())
    return {names[code]: (np.array(times, dtype=np.int64) * scale, values)
            for code, (times, values) in changes.items()}, (now or 0) * scale


def _value_at(signal, time, before):
    times, values = signal
    index = np.searchsorted(times, time, side="left" if before else "right") - 1
    return values[index] if index >= 0 else "x"


def _edges(signal, rising):
    times, values = signal
    wanted = ("0", "1") if rising else ("1", "0")
    return np.array([times[k] for k in range(1, len(values))
                     if values[k - 1] == wanted[0] and values[k] == wanted[1]])


def _bits(signals, nodes, time, before, what):
    bits = 0
    for node in nodes:
        value = _value_at(signals[node], time, before)
        if value not in "01":
            raise RecordError(f"{what} is unknown at {time * 1e9:.3f} ns")
        bits = (bits << 1) | int(value)
    return bits


def read_records(path, expected, instance="xlogic", log=None, controls=False):
    """Per-conversion rows from the logic's VCD dump.

    Every strobe rise with reset released is one conversion. Raises RecordError
    when the dump or log is missing, cut short or garbled, when the logic model
    is dead, or when fewer than `expected` conversions are found.
    """
    if log is not None:
        check_log(log)
    raw, end_time = parse_vcd(path)
    prefix = f"{instance}."
    signals = {name[len(prefix):]: value for name, value in raw.items() if name.startswith(prefix)}
    needed = STATUS_NODES + CODE_NODES + DECISION_NODES + CORRECTED_NODES
    if controls:
        needed = needed + CONTROL_NODES
    missing = [name for name in needed if name not in signals]
    if missing:
        raise RecordError(f"{path}: record lacks {', '.join(missing[:4])}")

    rises = _edges(signals["clock"], rising=True)
    falls = _edges(signals["clock"], rising=False)
    rows = []
    collisions = []
    for rise in rises:
        if _value_at(signals["reset_n"], rise, before=True) != "1":
            continue
        after = falls[falls > rise]
        if not len(after):
            raise RecordError(f"{path}: record ends inside the strobe at {rise * 1e9:.3f} ns")
        fall = after[0]
        for name in CODE_NODES + DECISION_NODES:
            if np.any(signals[name][0] == rise):
                collisions.append(len(rows))
                break
        code = decode_twos(_bits(signals, CODE_NODES, rise, True, "code"))
        d = _bits(signals, DECISION_NODES, rise, True, "decision")
        corrected = decode_twos(_bits(signals, CORRECTED_NODES, fall, False, "corrected"), 16)
        valid = _bits(signals, ["valid"], fall, False, "valid")
        done = _bits(signals, ["cal_done"], fall, False, "cal_done")
        cal = _bits(signals, ["ctl_cal"], rise, True, "cal")
        control = _bits(signals, CONTROL_NODES, rise, True, "controls") if controls else 0
        rows.append((rise, code, d, corrected, valid, done, cal, control))

    if len(rows) < expected:
        raise RecordError(f"{path}: {len(rows)} conversions recorded, {expected} expected "
                          f"(record ends at {end_time * 1e9:.1f} ns)")
    if rows and rows[0][6] != 1:
        raise RecordError(f"{path}: cal is low in the first conversion after reset, "
                          "so the logic outputs are dead")
    columns = list(zip(*rows)) if rows else [[]] * 8
    return Records(time=np.array(columns[0], dtype=float),
                   code=np.array(columns[1], dtype=int),
                   d=np.array(columns[2], dtype=int),
                   corrected=np.array(columns[3], dtype=int),
                   valid=np.array(columns[4], dtype=bool),
                   cal_done=np.array(columns[5], dtype=bool),
                   cal=np.array(columns[6], dtype=bool),
                   controls=np.array(columns[7], dtype=int) if controls else None,
                   collisions=collisions)

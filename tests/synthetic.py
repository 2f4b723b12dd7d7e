"""Synthetic stage residues and records for the tests."""

import numpy as np

from lynstage import calibration

VREF = 0.8
LSB = VREF / 8192


def unit_weights(jumps):
    """Unit weights C_k / C_eq from jumps in digitizer codes (J_k = 16384 C_k / C_eq)."""
    return np.asarray(jumps, dtype=float) / 16384


def residue_code(vin, ones, weights, swap=False, offset=0.0):
    """Ideal stage code for an input, a decision count and unit weights."""
    weights = np.asarray(weights, dtype=float)
    signs = np.array([1.0 if k < ones else -1.0 for k in range(15)] + [0.0])
    if swap:
        signs[14], signs[15] = 0.0, signs[14]
    residue = weights.sum() * vin - np.dot(signs, weights) * VREF
    code = int(np.floor(residue / LSB + offset + 0.5))
    return min(max(code, calibration.CODE_MIN), calibration.CODE_MAX)


def calibration_codes(weights, kicks=None):
    """Codes of the 64 calibration conversions, with an optional code offset per conversion."""
    codes = []
    for n in range(calibration.CONVERSIONS):
        tap, ones, high, swap = calibration.schedule(n)
        vin = (2 * tap - 16) * VREF / 16
        kick = 0.0 if kicks is None else kicks[n]
        codes.append(residue_code(vin, ones + int(high), weights, swap, kick))
    return codes


def thermometer(vin):
    """Decision mask of an ideal sub-ADC, thresholds at (i - 8) x 100 mV."""
    ones = sum(1 for i in range(1, 16) if vin > (i - 8) * 0.1)
    return (1 << ones) - 1


def write_vcd(path, conversions, instance="xlogic", period=50e-9, calibrating=64):
    """VCD dump like eprvcd writes, one conversion per (code, d, corrected, valid, cal_done)."""
    names = (["clock", "reset_n", "valid", "cal_done", "ctl_cal"]
             + [f"code{k}" for k in range(11, -1, -1)] + [f"dec{k}" for k in range(15, 0, -1)]
             + [f"corr{k}" for k in range(15, -1, -1)])
    ids = {name: chr(33 + index) for index, name in enumerate(names)}
    events = [(0, "reset_n", 0), (10000, "reset_n", 1), (0, "ctl_cal", int(calibrating > 0))]
    ps = round(period * 1e12)

    def bus(time, prefix, bits, value, width):
        value &= (1 << width) - 1
        for index, k in enumerate(bits):
            events.append((time, f"{prefix}{k}", value >> (width - 1 - index) & 1))

    for n, (code, d, corrected, valid, done) in enumerate(conversions):
        start = n * ps
        bus(start + 30000, "code", range(11, -1, -1), code, 12)
        bus(start + 25000, "dec", range(15, 0, -1), d, 15)
        events.append((start + 48500, "clock", 1))
        bus(start + 48510, "corr", range(15, -1, -1), corrected, 16)
        events += [(start + 48510, "valid", int(valid)), (start + 48510, "cal_done", int(done))]
        events.append((start + 49200, "clock", 0))
        bus(start + 49450, "dec", range(15, 0, -1), 0, 15)
        events.append((start + 49210, "ctl_cal", int(n + 1 < calibrating)))

    state = {name: 0 for name in names}
    lines = ["$date synthetic $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {ids[name]} {instance}.{name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{ids[name]}" for name in names]
    lines.append("$end")
    now = None
    for time, name, value in sorted(events, key=lambda event: event[0]):
        if state[name] == value and time > 0:
            continue
        state[name] = value
        if time != now:
            lines.append(f"#{time}")
            now = time
        lines.append(f"{value}{ids[name]}")
    text = "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text

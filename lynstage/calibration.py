"""Calibration arithmetic reference."""

from dataclasses import dataclass

import numpy as np

FRAC = 18
DEVIATION_FRAC = 20
DEVIATION_LIMIT = 1 << 15
GUESS = 0x55600
CONVERSIONS = 64
SOLVE_CONVERSIONS = 4
FIRST_VALID = CONVERSIONS + SOLVE_CONVERSIONS
CODE_MIN = -2048
CODE_MAX = 2047
ALPHA_SCALE = 1 << 15


@dataclass(frozen=True)
class Calibration:
    """Result of one calibration, in the engine's integer units."""

    jumps2: tuple       # 2 J_1 ... 2 J_16, codes
    beta2: tuple        # 2 beta_0 ... 2 beta_16, codes
    recip: int          # 1/alpha in units of 2^-FRAC

    @property
    def jumps(self):
        return np.array(self.jumps2, dtype=float) / 2.0

    @property
    def beta(self):
        return np.array(self.beta2, dtype=float) / 2.0

    @property
    def alpha(self):
        return self.beta2[16] / ALPHA_SCALE

    @property
    def recip_value(self):
        return self.recip / (1 << FRAC)


def schedule(n):
    """Controls of calibration conversion n: tap, forced ones, force value, swap."""
    if not 0 <= n < CONVERSIONS:
        raise ValueError(f"conversion {n} is not a calibration conversion")
    step, phase = divmod(n, 4)
    tap = min(step + 1, 15)
    ones = min(step, 14)
    high = phase in (1, 2)
    return tap, ones, high, step == 15


def forced_decisions(n):
    """Thermometer decisions d_1..d_15 that calibration conversion n forces, as a bit mask."""
    _, ones, high, _ = schedule(n)
    count = ones + (1 if high else 0)
    return (1 << count) - 1


def check_code(code):
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside the 12-bit two's complement range")
    return code


def decode_twos(bits, width=12):
    """Decode an unsigned bit pattern into a two's complement integer."""
    bits = int(bits)
    if not 0 <= bits < (1 << width):
        raise ValueError(f"{bits} does not fit in {width} bits")
    return bits - (1 << width) if bits >> (width - 1) else bits


def jumps2_from_codes(codes):
    """Doubled jumps 2 J_1 .. 2 J_16 from the 64 calibration codes in A B B A order."""
    codes = [check_code(c) for c in codes]
    if len(codes) != CONVERSIONS:
        raise ValueError(f"calibration needs {CONVERSIONS} codes, got {len(codes)}")
    result = []
    for step in range(16):
        a1, b1, b2, a2 = codes[4 * step:4 * step + 4]
        result.append((a1 - b1) + (a2 - b2))
    return tuple(result)


def first_sample_codes(codes):
    """Worst |A1 - A2| over the 16 calibration steps, in digitizer codes.

    The two A conversions of a step take the same taps and the same forced
    decisions, so they differ by what the first one keeps of the tap change.
    """
    codes = [check_code(c) for c in codes]
    if len(codes) != CONVERSIONS:
        raise ValueError(f"calibration needs {CONVERSIONS} codes, got {len(codes)}")
    return max(abs(codes[4 * step] - codes[4 * step + 3]) for step in range(16))


def prefix_sums(jumps2):
    """Doubled prefix sums 2 beta_0 .. 2 beta_16."""
    beta2 = [0]
    for value in jumps2:
        beta2.append(beta2[-1] + int(value))
    return tuple(beta2)


def first_guess(total):
    """First guess 4/3 - 7 alpha / 16 of 1/alpha in units of 2^-FRAC, zero outside 1 to 2."""
    total = int(total)
    return GUESS - ((7 * total) >> 1) if ALPHA_SCALE <= total < 2 * ALPHA_SCALE else 0


def deviation(total, x):
    """d = 1 - alpha x in units of 2^-DEVIATION_FRAC, clipped as the engine clips it."""
    value = ((1 << (FRAC + 15)) - int(total) * int(x)) >> (FRAC + 15 - DEVIATION_FRAC)
    return min(max(value, -DEVIATION_LIMIT), DEVIATION_LIMIT - 1)


def newton_step(total, x):
    """One fixed-point step x + x d with alpha = total / 2^15, as the engine does it."""
    x = int(x)
    return x + ((x * deviation(total, x) + (1 << (DEVIATION_FRAC - 1))) >> DEVIATION_FRAC)


def reciprocal(total, steps=2):
    """1/alpha by Newton-Raphson from the linear guess, in units of 2^-FRAC."""
    x = first_guess(total)
    for _ in range(steps):
        x = newton_step(total, x)
    return x


def calibrate(codes):
    """Calibration from the 64 codes of the calibration conversions."""
    jumps2 = jumps2_from_codes(codes)
    beta2 = prefix_sums(jumps2)
    return Calibration(jumps2=jumps2, beta2=beta2, recip=reciprocal(beta2[16]))


def ones_count(d):
    """Number of ones among the decisions d_1..d_15 (bit k-1 holds d_k)."""
    return bin(int(d) & 0x7FFF).count("1")


def correct(code, d, cal):
    """Corrected output D of one conversion in digitizer LSBs, as the engine rounds it."""
    code = check_code(code)
    ones = ones_count(d)
    quarter = 4 * code + 2 * cal.beta2[ones] - cal.beta2[15]
    level = (quarter * cal.recip + (1 << (FRAC + 1))) >> (FRAC + 2)
    return ((level + 32768) & 0xFFFF) - 32768


def correct_exact(code, d, cal):
    """Corrected output (code + beta_j - beta_15/2)/alpha without rounding."""
    ones = ones_count(d)
    return (check_code(code) + cal.beta2[ones] / 2 - cal.beta2[15] / 4) / cal.alpha


def correct_all(codes, decisions, cal):
    return np.array([correct(c, d, cal) for c, d in zip(codes, decisions)], dtype=int)


def engine_mismatches(codes, decisions, corrected, valid, tolerance=0):
    """Conversions whose corrected output differs from the reference by more than tolerance.

    The calibration is taken from the first 64 codes. Returns (index, engine,
    reference) for each valid conversion that disagrees, and raises if no
    conversion is valid.
    """
    cal = calibrate(list(codes)[:CONVERSIONS])
    checked = 0
    result = []
    for n, (code, d, value, ok) in enumerate(zip(codes, decisions, corrected, valid)):
        if not ok:
            continue
        checked += 1
        reference = correct(code, d, cal)
        if abs(int(value) - reference) > tolerance:
            result.append((n, int(value), reference))
    if not checked:
        raise ValueError("no conversion is marked valid")
    return result

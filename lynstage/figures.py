"""Figures of the stage benches."""

import numpy as np

from .calibration import CONVERSIONS, calibrate, correct_exact, schedule

INPUT_LSB = 1.6 / 1024
CODES_PER_LSB = 16
LEVEL_COUNT = 64
MIN_SPECTRUM = 128
BOLTZMANN = 1.380649e-23


def digitizer_lsb(vrefp, vrefn):
    """Residue digitizer LSB, (vrefp - vrefn) / 8192."""
    if not vrefp > vrefn:
        raise ValueError("vrefp must be above vrefn")
    return (vrefp - vrefn) / 8192


def levels():
    """Input levels V_k = -787.5 mV + k x 25 mV, k = 0..63."""
    return -0.7875 + 0.025 * np.arange(LEVEL_COUNT)


def _finite(values, name, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values):
        raise ValueError(f"{name} must be a non-empty list")
    if count is not None and len(values) != count:
        raise ValueError(f"{name} has {len(values)} values, {count} expected")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def level_errors(corrected, vrefp, vrefn, inputs=None):
    """Error of each reconstructed level in input LSB, slope 1, mean offset removed."""
    inputs = levels() if inputs is None else _finite(inputs, "inputs")
    corrected = _finite(corrected, "corrected", len(inputs))
    error = corrected * digitizer_lsb(vrefp, vrefn) - inputs
    return (error - error.mean()) / INPUT_LSB


def error_lsb(corrected, vrefp, vrefn, inputs=None):
    """Worst |D_k x LSB_dig - V_k - offset| in input LSB."""
    return float(np.max(np.abs(level_errors(corrected, vrefp, vrefn, inputs))))


def offset_lsb(corrected, vrefp, vrefn, inputs=None):
    """Mean of D_k x LSB_dig - V_k in input LSB."""
    inputs = levels() if inputs is None else _finite(inputs, "inputs")
    corrected = _finite(corrected, "corrected", len(inputs))
    return float(np.mean(corrected * digitizer_lsb(vrefp, vrefn) - inputs) / INPUT_LSB)


def shift_lsb(first, second, vrefp, vrefn):
    """Worst difference between two runs' reconstructed levels in input LSB."""
    first = _finite(first, "first")
    second = _finite(second, "second", len(first))
    return float(np.max(np.abs(first - second)) * digitizer_lsb(vrefp, vrefn) / INPUT_LSB)


def region_changes(first, second):
    """Number of levels whose thermometer code differs between two runs."""
    first = np.asarray(first, dtype=int)
    second = np.asarray(second, dtype=int)
    if first.shape != second.shape or first.ndim != 1:
        raise ValueError("both runs need the same number of levels")
    return int(np.count_nonzero(first != second))


def harmonic_bin(harmonic, cycles, count):
    """FFT bin of a harmonic of a coherent tone, folded into the first Nyquist zone."""
    index = (harmonic * cycles) % count
    return min(index, count - index)


def hd3_dbc(samples, cycles):
    """Third harmonic against the fundamental, dBc, from coherent samples."""
    samples = _finite(samples, "samples")
    count = len(samples)
    if np.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")
    fundamental = harmonic_bin(1, cycles, count)
    third = harmonic_bin(3, cycles, count)
    if third in (0, fundamental):
        raise ValueError("the third harmonic folds onto DC or the fundamental")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if np.argmax(spectrum) != fundamental:
        raise ValueError("the largest tone is not at the fundamental bin")
    return float(20 * np.log10(spectrum[third] / spectrum[fundamental]))


def _tone_powers(samples, cycles):
    """One-sided power of every FFT bin and the fundamental's bin of a coherent record."""
    samples = _finite(samples, "samples")
    count = len(samples)
    if count < MIN_SPECTRUM:
        raise ValueError(f"a spectrum needs {MIN_SPECTRUM} samples or more, got {count}")
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {count} samples")
    if np.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not coherent")

    # Fold the negative frequencies in, the Nyquist bin has none
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(count + 1) // 2] *= 2
    fundamental = int(cycles)
    if np.argmax(power[1:]) + 1 != fundamental:
        raise ValueError("the largest tone is not at the fundamental bin")
    return power, fundamental


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    power, fundamental = _tone_powers(samples, cycles)
    rest = power[1:].sum() - power[fundamental]
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion at all")
    return float(10 * np.log10(power[fundamental] / rest))


def output_word(corrected):
    """Corrected codes rounded to whole input LSBs, as a 10-bit ADC gives them.

    D counts digitizer codes (97.66 uV), sixteen to an input LSB (1.5625 mV).
    Halves round up. The word is not clipped, so a full-scale sine keeps its peaks.
    """
    corrected = _finite(corrected, "corrected")
    return np.floor(corrected / CODES_PER_LSB + 0.5)


def sndr_output_db(corrected, cycles):
    """SNDR of the corrected codes rounded to the 10-bit output word."""
    return sndr_db(output_word(corrected), cycles)


def sfdr_db(samples, cycles):
    """SFDR of a coherent record: the signal bin against the largest other bin but DC."""
    power, fundamental = _tone_powers(samples, cycles)
    spurs = np.delete(power[1:], fundamental - 1)
    if spurs.max() <= 0:
        raise ValueError("the record holds no spur at all")
    return float(10 * np.log10(power[fundamental] / spurs.max()))


def model_lsb(calibration_codes, transistor_codes, transistor_d, model_codes, model_d,
              lsb=0.8 / 8192):
    """Worst model-transistor difference at the levels in input LSB, mean removed.

    Both sides are reconstructed with the transistors' calibration, taken from
    their 64 calibration codes, so a wrong alpha or unit ratio in the model
    shows instead of being calibrated away.
    """
    cal = calibrate(list(calibration_codes))
    count = len(transistor_codes)
    if not count or any(len(values) != count for values in (transistor_d, model_codes, model_d)):
        raise ValueError("model_lsb needs codes and decisions of both sides at the same levels")
    transistor = np.array([correct_exact(c, d, cal) for c, d in zip(transistor_codes, transistor_d)])
    model = np.array([correct_exact(c, d, cal) for c, d in zip(model_codes, model_d)])
    difference = (model - transistor) * lsb / INPUT_LSB
    return float(np.max(np.abs(difference - difference.mean())))


def calibration_differences(reference, other):
    """alpha and beta_1 .. beta_16 of a calibration minus those of a reference, beta in codes."""
    result = {"alpha": other.alpha - reference.alpha}
    for j in range(1, 17):
        result[f"beta_{j}"] = float(other.beta[j] - reference.beta[j])
    return result


def settling_error_mv(at_strobe, final):
    """Worst |residue at the strobe - final residue| in mV, inputs in volts."""
    at_strobe = _finite(at_strobe, "at_strobe")
    final = _finite(final, "final", len(at_strobe))
    return float(np.max(np.abs(at_strobe - final)) * 1e3)


def integrate_density(frequency, density):
    """RMS voltage from a noise density in V/sqrt(Hz) over the given frequencies."""
    frequency = _finite(frequency, "frequency")
    density = _finite(density, "density", len(frequency))
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("frequencies must rise from zero or above")
    power = density ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2))


def ktc_rms(capacitance, temp_c):
    """RMS kT/C noise voltage of a capacitance at a temperature in Celsius."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance))


def root_sum_square(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))


def pairing_lag(code, d):
    """Conversion offset L at which code[n + L] belongs with the decisions d[n].

    Uses the 64 calibration conversions: comparator j + 1 forced low gives a
    positive residue and forced high a negative one, in the order A B B A. A
    correct record gives 0; a digitizer that samples one conversion late gives 1.
    """
    code = np.asarray(code, dtype=float)
    d = np.asarray(d, dtype=int)
    if len(code) < CONVERSIONS or len(d) < CONVERSIONS:
        raise ValueError(f"pairing needs the {CONVERSIONS} calibration conversions")
    sign = np.empty(CONVERSIONS)
    for n in range(CONVERSIONS):
        _, ones, _, _ = schedule(n)
        extra = bin(int(d[n])).count("1") - ones
        if extra not in (0, 1):
            raise ValueError(f"decisions of calibration conversion {n} do not follow the schedule")
        sign[n] = 1 - 2 * extra
    scores = {}
    for lag in (-1, 0, 1):
        index = np.arange(CONVERSIONS) + lag
        keep = (index >= 0) & (index < len(code))
        scores[lag] = float(np.mean(code[index[keep]] * sign[keep]))
    best = max(scores, key=scores.get)
    runner_up = max(scores[lag] for lag in scores if lag != best)
    if scores[best] <= 0 or scores[best] < 2 * runner_up:
        raise ValueError(f"codes and decisions do not pair at any lag (scores {scores})")
    return best

"""Figures on signals with known answers."""

import numpy as np
import pytest

from lynstage import figures

VREFP, VREFN = 1.3, 0.5
CODES_PER_LSB = 16


def ideal_codes(gain=1.0, offset_lsb=0.0):
    inputs = figures.levels() * gain + offset_lsb * figures.INPUT_LSB
    return np.round(inputs / figures.digitizer_lsb(VREFP, VREFN))


def test_levels():
    inputs = figures.levels()
    assert len(inputs) == 64
    assert inputs[0] == pytest.approx(-0.7875)
    assert inputs[-1] == pytest.approx(0.7875)
    assert np.allclose(np.diff(inputs), 0.025)
    assert figures.digitizer_lsb(VREFP, VREFN) == pytest.approx(97.65625e-6)
    assert figures.INPUT_LSB == pytest.approx(1.5625e-3)


def test_error_ideal_and_offset():
    assert figures.error_lsb(ideal_codes(), VREFP, VREFN) < 0.01
    shifted = ideal_codes(offset_lsb=12.0)
    print(f"\noffset 12 LSB: error_lsb {figures.error_lsb(shifted, VREFP, VREFN):.4f}, "
          f"offset {figures.offset_lsb(shifted, VREFP, VREFN):.3f}")
    assert figures.error_lsb(shifted, VREFP, VREFN) < 0.01
    assert figures.offset_lsb(shifted, VREFP, VREFN) == pytest.approx(12.0, abs=0.01)


def test_gain_error_fails_bound():
    error = figures.error_lsb(ideal_codes(gain=1.01), VREFP, VREFN)
    print(f"\n1% gain error: error_lsb {error:.3f} (5.04 expected at full scale)")
    assert error > 1.0
    assert error == pytest.approx(0.01 * 0.7875 / figures.INPUT_LSB, abs=0.05)

    # A missing unit 16 leaves alpha 6.25% low
    error = figures.error_lsb(ideal_codes(gain=16 / 15), VREFP, VREFN)
    assert error > 30


@pytest.mark.parametrize("first, second", [(3, 60), (60, 3)])
def test_error_picks_worst(first, second):
    codes = ideal_codes()
    codes[first] += 2 * CODES_PER_LSB
    codes[second] -= 1 * CODES_PER_LSB
    errors = figures.level_errors(codes, VREFP, VREFN)
    mean = (2 - 1) / 64
    assert errors[first] == pytest.approx(2 - mean, abs=0.01)
    assert figures.error_lsb(codes, VREFP, VREFN) == pytest.approx(2 - mean, abs=0.01)


def test_error_needs_all_levels():
    with pytest.raises(ValueError):
        figures.error_lsb(ideal_codes()[:63], VREFP, VREFN)
    codes = ideal_codes()
    codes[5] = np.nan
    with pytest.raises(ValueError):
        figures.error_lsb(codes, VREFP, VREFN)


@pytest.mark.parametrize("big, small", [(10, 50), (50, 10)])
def test_shift(big, small):
    first = ideal_codes()
    second = first.copy()
    second[big] += 5
    second[small] -= 2
    shift = figures.shift_lsb(first, second, VREFP, VREFN)
    print(f"\nshift with +5 codes at {big}, -2 at {small}: {shift:.4f} LSB")
    assert shift == pytest.approx(5 / 16)
    assert figures.shift_lsb(second, first, VREFP, VREFN) == pytest.approx(5 / 16)


def test_region_changes():
    first = [(1 << (k // 4)) - 1 for k in range(64)]
    second = list(first)
    second[3] = 0b11
    second[60] = (1 << 14) - 1
    assert figures.region_changes(first, first) == 0
    assert figures.region_changes(first, second) == 2
    with pytest.raises(ValueError):
        figures.region_changes(first, second[:63])


def tone(count, cycles, hd3_db, phase=0.3):
    n = np.arange(count)
    amplitude = 0.1
    third = amplitude * 10 ** (hd3_db / 20)
    return (0.9 + amplitude * np.sin(2 * np.pi * cycles * n / count)
            + third * np.sin(2 * np.pi * 3 * cycles * n / count + phase)
            + 1e-4 * np.sin(2 * np.pi * 2 * cycles * n / count))


def test_hd3_known():
    assert figures.harmonic_bin(3, 31, 64) == 29
    value = figures.hd3_dbc(tone(64, 31, -60.0), 31)
    print(f"\nHD3 of a -60 dBc tone, 31 cycles in 64 samples: {value:.3f} dBc")
    assert value == pytest.approx(-60.0, abs=0.5)

    # Twice the third harmonic reads 6 dB higher, not 3 dB or 12 dB
    doubled = figures.hd3_dbc(tone(64, 31, -60.0 + 20 * np.log10(2)), 31)
    assert doubled - value == pytest.approx(6.02, abs=0.1)

    # An inverted signal has the same HD3
    assert figures.hd3_dbc(-tone(64, 31, -60.0), 31) == pytest.approx(value, abs=1e-6)


def test_hd3_rejects_bad_input():
    with pytest.raises(ValueError):
        figures.hd3_dbc(tone(64, 32, -60.0), 32)
    with pytest.raises(ValueError):
        figures.hd3_dbc(tone(64, 31, -60.0), 29)


def test_settling():
    final = np.array([0.05, -0.08, 0.02])
    at_strobe = final + np.array([0.4e-3, -1.2e-3, 0.1e-3])
    assert figures.settling_error_mv(at_strobe, final) == pytest.approx(1.2)
    assert figures.settling_error_mv(final - (at_strobe - final), final) == pytest.approx(1.2)


def test_noise_helpers():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    assert figures.integrate_density(frequency, density) == pytest.approx(10e-6)
    ramp = np.sqrt(frequency / 1e6) * 10e-9
    assert figures.integrate_density(frequency, ramp) == pytest.approx(10e-6 / np.sqrt(2))
    assert figures.ktc_rms(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)
    assert figures.root_sum_square(3e-6, 4e-6) == pytest.approx(5e-6)
    with pytest.raises(ValueError):
        figures.integrate_density(frequency[::-1], density)

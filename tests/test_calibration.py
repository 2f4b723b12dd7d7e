"""Calibration arithmetic against synthetic residues."""

import numpy as np
import pytest

import synthetic
from lynstage import calibration, figures

# Jumps in digitizer codes, even and summing to a multiple of 16 so that
# ideal residues fall on whole codes
LARGE_FIRST = [1700, 1696, 1690, 1686, 1680, 1676, 1670, 1666,
               1600, 1596, 1590, 1586, 1580, 1576, 1570, 1582]
SMALL_FIRST = LARGE_FIRST[:15][::-1] + [LARGE_FIRST[15]]


@pytest.mark.parametrize("jumps", [LARGE_FIRST, SMALL_FIRST], ids=["large_first", "small_first"])
def test_jumps_recovered_exactly(jumps):
    print(f"\ncalibrating on jumps {jumps[0]} ... {jumps[14]}, {jumps[15]}")
    weights = synthetic.unit_weights(jumps)
    cal = calibration.calibrate(synthetic.calibration_codes(weights))
    assert [j / 2 for j in cal.jumps2] == jumps
    assert list(cal.beta) == [0] + list(np.cumsum(jumps))
    assert cal.alpha == sum(jumps) / 16384
    assert abs(cal.recip_value * cal.alpha - 1) < 2.0 ** -calibration.FRAC * 2
    print(f"alpha = {cal.alpha:.6f}, 1/alpha = {cal.recip_value:.8f}")


@pytest.mark.parametrize("jumps", [LARGE_FIRST, SMALL_FIRST], ids=["large_first", "small_first"])
def test_levels_reconstructed(jumps):
    weights = synthetic.unit_weights(jumps)
    cal = calibration.calibrate(synthetic.calibration_codes(weights))
    inputs = figures.levels()
    decisions = [synthetic.thermometer(v) for v in inputs]
    codes = [synthetic.residue_code(v, bin(d).count("1"), weights) for v, d in zip(inputs, decisions)]
    corrected = calibration.correct_all(codes, decisions, cal)
    error = figures.error_lsb(corrected, 1.3, 0.5)
    print(f"\nerror_lsb = {error:.4f}")
    assert error < 0.1
    exact = np.array([calibration.correct_exact(c, d, cal) for c, d in zip(codes, decisions)])
    assert np.max(np.abs(corrected - exact)) <= 0.5 + 1e-6


def test_half_bit_kept():
    kicks = [0.0] * 64
    kicks[4 * 5] = 3      # A1 of step 5
    kicks[4 * 5 + 2] = 2  # B2 of step 5
    weights = synthetic.unit_weights(LARGE_FIRST)
    cal = calibration.calibrate(synthetic.calibration_codes(weights, kicks))
    expected = 2 * LARGE_FIRST[5] + 3 - 2
    print(f"\n2 J_6 = {cal.jumps2[5]}, expected {expected}")
    assert cal.jumps2[5] == expected
    assert cal.jumps[5] == LARGE_FIRST[5] + 0.5


def test_order_abba():
    # A lone kick on the bus that decays over one step cancels only in A B B A
    kicks = np.zeros(64)
    kicks[0::4], kicks[1::4], kicks[2::4], kicks[3::4] = 4, 3, 2, 1
    weights = synthetic.unit_weights(LARGE_FIRST)
    cal = calibration.calibrate(synthetic.calibration_codes(weights, kicks))
    assert [j / 2 for j in cal.jumps2] == LARGE_FIRST


@pytest.mark.parametrize("first, second", [(-12, 5), (5, -12)])
def test_first_sample_worst(first, second):
    # A kick on the first A conversion of a step stands out against the second A
    kicks = np.zeros(64)
    kicks[4 * 3] = first
    kicks[4 * 9] = second
    weights = synthetic.unit_weights(LARGE_FIRST)
    codes = synthetic.calibration_codes(weights, kicks)
    worst = calibration.first_sample_codes(codes)
    print(f"\nA1 kicks {first} and {second} codes: first_sample_codes = {worst}")
    assert worst == 12
    assert calibration.first_sample_codes(synthetic.calibration_codes(weights)) == 0


def test_first_sample_needs_every_code():
    codes = synthetic.calibration_codes(synthetic.unit_weights(LARGE_FIRST))
    with pytest.raises(ValueError):
        calibration.first_sample_codes(codes[:63])
    with pytest.raises(ValueError):
        calibration.first_sample_codes(codes[:63] + [5000])


def test_schedule():
    assert calibration.schedule(0) == (1, 0, False, False)
    assert calibration.schedule(1) == (1, 0, True, False)
    assert calibration.schedule(2) == (1, 0, True, False)
    assert calibration.schedule(3) == (1, 0, False, False)
    assert calibration.schedule(57) == (15, 14, True, False)
    assert calibration.schedule(60) == (15, 14, False, True)
    assert calibration.forced_decisions(0) == 0
    assert calibration.forced_decisions(5) == 0b11
    assert calibration.forced_decisions(62) == 0x7FFF
    with pytest.raises(ValueError):
        calibration.schedule(64)


def test_reciprocal_accuracy():
    worst = 0.0
    for alpha in np.linspace(1.3, 1.8, 501):
        total = int(round(alpha * calibration.ALPHA_SCALE))
        exact = calibration.ALPHA_SCALE / total
        worst = max(worst, abs(calibration.reciprocal(total) / (1 << calibration.FRAC) / exact - 1))
    print(f"\nworst relative error of 1/alpha, 1.3 to 1.8: {worst:.2e}")
    assert worst < 2.0 ** -calibration.FRAC * 2

    # One step from the guess is not enough at alpha = 1.8
    total = int(1.8 * calibration.ALPHA_SCALE)
    one = calibration.reciprocal(total, steps=1) / (1 << calibration.FRAC)
    assert abs(one * total / calibration.ALPHA_SCALE - 1) > 1e-4


def test_reciprocal_guess():
    worst = 0.0
    for total in range(int(1.3 * calibration.ALPHA_SCALE), int(1.8 * calibration.ALPHA_SCALE)):
        x0 = calibration.first_guess(total) / (1 << calibration.FRAC)
        worst = max(worst, abs(x0 * total / calibration.ALPHA_SCALE - 1))
    print(f"\nworst relative error of the first guess, 1.3 to 1.8: {worst:.4f}")
    assert worst < 0.025
    assert calibration.first_guess(-1) == 0
    assert calibration.first_guess(2 * calibration.ALPHA_SCALE) == 0


def test_reciprocal_step():
    total, x = 50000, 170000
    exact = x * (2 - total * x / (calibration.ALPHA_SCALE << calibration.FRAC))
    assert abs(calibration.newton_step(total, x) - exact) <= 1
    assert calibration.deviation(total, 0) == calibration.DEVIATION_LIMIT - 1
    assert calibration.deviation(total, 1 << 19) == -calibration.DEVIATION_LIMIT


def test_correction_sign_and_rounding():
    jumps2 = [3200] * 16
    cal = calibration.Calibration(jumps2=tuple(jumps2), beta2=calibration.prefix_sums(jumps2),
                                  recip=calibration.reciprocal(sum(jumps2)))
    # alpha = 1.5625 and beta_15 / 2 = 12000
    assert calibration.correct(0, 0x7F, cal) == -512
    assert calibration.correct(0, 0xFF, cal) == 512
    assert calibration.correct(1, 0xFF, cal) == 513
    assert calibration.correct(-2048, 0, cal) == -8991
    assert calibration.correct(2047, 0x7FFF, cal) == 8990
    with pytest.raises(ValueError):
        calibration.correct(2048, 0, cal)


def test_lag_found_in_calibration():
    weights = synthetic.unit_weights(LARGE_FIRST)
    codes = synthetic.calibration_codes(weights)
    decisions = [calibration.forced_decisions(n) for n in range(64)]
    assert figures.pairing_lag(codes, decisions) == 0

    # The digitizer samples one conversion late
    late = [0] + codes[:-1]
    lag = figures.pairing_lag(late, decisions)
    print(f"\nlate digitizer: lag {lag}")
    assert lag == 1
    cal = calibration.calibrate(late)
    assert cal.alpha < 0


def test_engine_mismatches():
    weights = synthetic.unit_weights(LARGE_FIRST)
    codes = synthetic.calibration_codes(weights) + [100, -200, 300]
    decisions = [calibration.forced_decisions(n) for n in range(64)] + [0x7F, 0xFF, 0x1]
    cal = calibration.calibrate(codes[:64])
    corrected = [0] * 64 + [calibration.correct(c, d, cal) for c, d in zip(codes[64:], decisions[64:])]
    valid = [False] * 64 + [True] * 3
    assert calibration.engine_mismatches(codes, decisions, corrected, valid) == []
    corrected[65] += 1
    assert calibration.engine_mismatches(codes, decisions, corrected, valid) == [(65, corrected[65], corrected[65] - 1)]
    assert calibration.engine_mismatches(codes, decisions, corrected, valid, tolerance=1) == []
    with pytest.raises(ValueError):
        calibration.engine_mismatches(codes, decisions, corrected, [False] * 67)

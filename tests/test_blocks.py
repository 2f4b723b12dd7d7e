"""Model parameters from the block simulations, and the long model records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lynstage import blocks

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.8


def records_bench():
    spec = importlib.util.spec_from_file_location("model_records",
                                                  ROOT / "benches" / "model_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def forced_residues(alpha, ratios, offset=0.0, unsettled=1e-4):
    """Residues of the forced states of an ideal MDAC, at the strobe and settled."""
    settled = []
    for value, ones, swap in blocks.forced_states():
        signs = [1 if k <= ones else -1 for k in range(1, 16)] + [0]
        if swap:
            signs[14], signs[15] = 0, signs[14]
        settled.append(alpha * value - sum(s * r for s, r in zip(signs, ratios)) * VREF + offset)
    strobe = [value * (1 - unsettled) for value in settled]
    return strobe, settled


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_units_in_both_orders(order):
    ratios = list(1.45 / 16 * (1 + order * np.linspace(-0.02, 0.03, 16)))
    alpha = sum(ratios)
    strobe, settled = forced_residues(alpha, ratios, offset=0.9e-3)
    found = blocks.mdac_parameters(blocks.forced_states(), strobe, settled, VREF)
    print(f"alpha {found['alpha']:.6f}, worst ratio error "
          f"{max(abs(a - b) for a, b in zip(found['ratios'], ratios)):.2e}")
    assert found["alpha"] == pytest.approx(alpha, rel=1e-9)
    assert found["ratios"] == pytest.approx(ratios, rel=1e-9)
    assert found["offset"] == pytest.approx(0.9e-3, rel=1e-6)


def test_unit_16_found_through_the_swap():
    ratios = [1.45 / 16] * 15 + [1.45 / 16 * 1.05]
    strobe, settled = forced_residues(sum(ratios), ratios)
    found = blocks.mdac_parameters(blocks.forced_states(), strobe, settled, VREF)
    assert found["ratios"][15] / found["ratios"][14] == pytest.approx(1.05, rel=1e-9)


def test_tau_from_the_unsettled_part():
    ratios = [1.45 / 16] * 16
    amplify = (blocks.STROBE_NS - blocks.AMPLIFY_START_NS) * 1e-9
    strobe, settled = forced_residues(1.45, ratios, unsettled=np.exp(-amplify / 3e-9))
    found = blocks.mdac_parameters(blocks.forced_states(), strobe, settled, VREF)
    assert found["tau"] == pytest.approx(3e-9, rel=1e-6)


def test_alpha_with_a_swapped_sign_fails():
    ratios = [1.45 / 16] * 16
    strobe, settled = forced_residues(-1.45, ratios)
    with pytest.raises(ValueError):
        blocks.mdac_parameters(blocks.forced_states(), strobe, settled, VREF)


def test_truncated_forced_run_fails():
    strobe, settled = forced_residues(1.45, [1.45 / 16] * 16)
    with pytest.raises(ValueError):
        blocks.mdac_parameters(blocks.forced_states()[:-1], strobe[:-1], settled[:-1], VREF)


def test_values_read_once_each():
    output = "noise: start\ninput_uvrms = 180.5\nalpha = 1.46\n"
    assert blocks.values(output, ["input_uvrms"], "noise") == {"input_uvrms": 180.5}


@pytest.mark.parametrize("output", ["alpha = 1.46\n", "input_uvrms = nan\n",
                                    "input_uvrms = 180x\n",
                                    "input_uvrms = 180\ninput_uvrms = 181\n"])
def test_missing_or_garbled_value_fails(output):
    with pytest.raises(ValueError):
        blocks.values(output, ["input_uvrms"], "noise")


def test_ladder_thresholds_are_tap_differences():
    output = "\n".join(f"tap_{i} = {0.5 + 0.05 * i + 0.001 * (i == 3)}" for i in range(1, 16))
    taps = blocks.ladder_taps(output)
    assert taps[2] - taps[12] == pytest.approx(-0.499, abs=1e-12)


def test_ideal_ramp_is_linear():
    bench = records_bench()
    ramp = -0.8 + (np.arange(1024 * 8) + 0.5) * 1.6 / (1024 * 8)
    codes = np.clip(np.floor(ramp / bench.INPUT_LSB) + 512, 0, 1023).astype(int)
    _, dnl, inl = bench.linearity(ramp, codes)
    assert np.max(np.abs(dnl)) < 0.2
    assert np.max(np.abs(inl)) < 0.1


def test_wide_code_shows_in_dnl_and_inl():
    bench = records_bench()
    ramp = -0.8 + (np.arange(1024 * 16) + 0.5) * 1.6 / (1024 * 16)
    volts = ramp + np.where(ramp > 0.1, 0.5 * bench.INPUT_LSB, 0.0)
    codes = np.clip(np.floor(volts / bench.INPUT_LSB) + 512, 0, 1023).astype(int)
    inner, dnl, inl = bench.linearity(ramp, codes)
    worst = inner[np.argmax(np.abs(dnl))]
    print(f"worst DNL {dnl.min():.3f} at code {worst}")
    assert dnl.min() == pytest.approx(-0.5, abs=0.1)
    assert np.max(np.abs(inl)) > 0.2


def test_missing_code_reads_dnl_minus_one():
    bench = records_bench()
    ramp = -0.8 + (np.arange(1024 * 4) + 0.5) * 1.6 / (1024 * 4)
    codes = np.clip(np.floor(ramp / bench.INPUT_LSB) + 512, 0, 1023).astype(int)
    inner, dnl, _ = bench.linearity(ramp, np.where(codes == 700, 701, codes))
    assert dnl[inner[:-1] == 700][0] == pytest.approx(-1.0, abs=0.05)


def test_falling_ramp_and_short_ramp_fail():
    bench = records_bench()
    ramp = -0.8 + (np.arange(1024 * 4) + 0.5) * 1.6 / (1024 * 4)
    codes = np.clip(np.floor(ramp / bench.INPUT_LSB) + 512, 0, 1023).astype(int)
    with pytest.raises(ValueError):
        bench.linearity(ramp[:2000], codes[:2000])
    with pytest.raises(ValueError):
        bench.linearity(ramp[::-1].copy(), codes[::-1].copy())

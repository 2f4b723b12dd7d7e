"""Real-number model, its runner and its figures."""

from pathlib import Path

import numpy as np
import pytest

from lynstage import calibration, figures, model
from lynstage.units import UNIT_ERRORS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETER_FILE = CASES / "model_parameters.txt"
CYCLES, COUNT = 1987, 4096


def nominal(alpha=1.45, errors=None, scale=1.0):
    errors = UNIT_ERRORS if errors is None else errors
    values = {"alpha": alpha, "vref": 0.8, "lsb": 0.8 / 8192, "offset": 0.0, "tau": 1e-9,
              "t_amp": 24.85e-9, "skew": 0.0, "noise_v": 180e-6}
    for k in range(1, 17):
        values[f"ratio_{k}"] = scale * 1.45 / 16 * (1 + errors[k - 1])
    for i in range(1, 16):
        values[f"threshold_{i}"] = (i - 8) * 0.1
        values[f"cal_input_{i}"] = (i - 8) * 0.1
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.build(path)
    return path


def level_run(folder, name, parameters, **options):
    return model.run(parameters, folder, levels=figures.levels(), noise=False, name=name,
                     **options)


# model behaviour

def test_nominal_levels_and_controls(folder):
    records = level_run(folder, "nominal_levels", nominal())
    assert len(records) == calibration.FIRST_VALID + figures.LEVEL_COUNT
    for n in range(calibration.CONVERSIONS):
        tap, _, _, swap = calibration.schedule(n)
        assert records.sel[n] == 1 << (tap - 1)
        assert records.swap[n] == swap
        assert records.force_val[n] == calibration.forced_decisions(n)
        assert records.decisions[n] == calibration.forced_decisions(n)
        assert records.vin[n] == pytest.approx((tap - 8) * 0.1)
    assert not any(records.valid[:calibration.FIRST_VALID])
    assert all(records.valid[calibration.FIRST_VALID:])
    assert all(records.cal_done[calibration.FIRST_VALID:])

    # Compare the engine with the reference arithmetic and the known levels
    misses = calibration.engine_mismatches(records.code, records.decisions, records.corrected,
                                           records.valid)
    assert not misses
    error = figures.error_lsb(records.window("corrected"), 1.3, 0.5)
    offset = figures.offset_lsb(records.window("corrected"), 1.3, 0.5)
    print(f"\nerror_lsb = {error:.4f}, offset_lsb = {offset:.4f}")
    assert error < 0.25 and abs(offset) < 0.25


def test_comparators_sample_after_the_skew(folder):
    parameters = nominal()
    parameters["skew"] = 2e-9
    sine = model.coherent_sine(0.8, CYCLES, 256)
    records = model.run(parameters, folder, sine=sine, noise=False, name="skewed")
    n = np.arange(calibration.FIRST_VALID, len(records))
    late = 0.8 * np.sin(2 * np.pi * sine.frequency * (n * 50e-9 + 2e-9))
    expected = [(1 << sum(v > (i - 8) * 0.1 for i in range(1, 16))) - 1 for v in late]
    assert list(records.decisions[calibration.FIRST_VALID:]) == expected
    assert np.allclose(records.window("vin"), 0.8 * np.sin(2 * np.pi * sine.frequency * n * 50e-9))


def test_noise_seeded(folder):
    sine = model.coherent_sine(0.8, CYCLES, 256)
    first = model.run(nominal(), folder, sine=sine, seed=7, name="seed7a")
    again = model.run(nominal(), folder, sine=sine, seed=7, name="seed7b")
    other = model.run(nominal(), folder, sine=sine, seed=8, name="seed8")
    quiet = model.run(nominal(), folder, sine=sine, seed=7, noise=False, name="quiet")
    assert np.array_equal(first.code, again.code)
    assert not np.array_equal(first.code, other.code)

    # Noise of 180 uV at the input is 2.7 codes rms at the residue
    spread = np.std(first.code - quiet.code)
    print(f"\nnoise at the residue: {spread:.2f} codes rms")
    assert 2.3 < spread < 3.1


def test_nominal_sine_sndr(folder):
    sine = model.coherent_sine(0.8, CYCLES, COUNT)
    for noise in (True, False):
        records = model.run(nominal(), folder, sine=sine, noise=noise, name=f"sine_{noise}")
        assert all(records.window("valid"))
        sndr = figures.sndr_db(records.window("corrected"), CYCLES)
        sfdr = figures.sfdr_db(records.window("corrected"), CYCLES)
        print(f"\nnoise {'on' if noise else 'off'}: sndr_db = {sndr:.2f}, sfdr_db = {sfdr:.2f}")
        assert sndr >= 57


# model_lsb

@pytest.mark.parametrize("scale", [1.0, 1.1], ids=["alpha_alone", "alpha_and_ratios"])
def test_model_lsb_catches_alpha(folder, scale):
    transistor = level_run(folder, "transistor", nominal())
    same = level_run(folder, "same", nominal())
    off = level_run(folder, f"alpha_off_{scale}", nominal(alpha=1.45 * 1.1, scale=scale))
    arguments = (transistor.calibration_codes, transistor.window("code"),
                 transistor.window("decisions"))
    itself = figures.model_lsb(*arguments, same.window("code"), same.window("decisions"))
    wrong = figures.model_lsb(*arguments, off.window("code"), off.window("decisions"))
    own = figures.error_lsb(off.window("corrected"), 1.3, 0.5)
    print(f"\nmodel_lsb: nominal {itself:.4f}, alpha 10% high {wrong:.2f}; "
          f"error_lsb on its own calibration {own:.2f}")
    assert itself < 0.01
    assert wrong > 0.5

    # With the ratios scaled as well, the model's own calibration hides the error
    if scale != 1.0:
        assert own < 0.25
        difference = figures.calibration_differences(
            calibration.calibrate(transistor.calibration_codes),
            calibration.calibrate(off.calibration_codes))
        assert difference["alpha"] == pytest.approx(0.145, abs=0.002)


def test_model_lsb_catches_lost_unit_errors(folder):
    transistor = level_run(folder, "transistor_units", nominal())
    equal = level_run(folder, "equal_units", nominal(errors=[0.0] * 16))
    wrong = figures.model_lsb(transistor.calibration_codes, transistor.window("code"),
                              transistor.window("decisions"), equal.window("code"),
                              equal.window("decisions"))
    difference = figures.calibration_differences(
        calibration.calibrate(transistor.calibration_codes),
        calibration.calibrate(equal.calibration_codes))
    print(f"\nmodel_lsb without unit errors {wrong:.2f}, beta_8 moves {difference['beta_8']:.1f}")
    assert wrong > 0.5

    # Unit 1 is 1% large, about 15 codes of its jump
    assert difference["beta_1"] == pytest.approx(-0.010 * 1.45 / 16 * 16384, abs=1.5)
    assert difference["beta_8"] < -100


@pytest.mark.parametrize("bumps", [(5, 2), (2, 5)], ids=["first_larger", "second_larger"])
def test_model_lsb_worst_level(bumps):
    cal_codes = [742, -742, -742, 742] * 16
    codes = list(range(-32, 32))
    d = [(1 << (k // 4)) - 1 for k in range(64)]
    moved = list(codes)
    moved[3] += bumps[0]
    moved[40] += bumps[1]
    alpha = calibration.calibrate(cal_codes).alpha
    expected = (max(bumps) - sum(bumps) / 64) / alpha / 16
    assert figures.model_lsb(cal_codes, codes, d, moved, d) == pytest.approx(expected)


def test_model_lsb_needs_matching_levels():
    cal_codes = [742, -742, -742, 742] * 16
    with pytest.raises(ValueError):
        figures.model_lsb(cal_codes, [0] * 64, [0] * 64, [0] * 63, [0] * 63)
    with pytest.raises(ValueError):
        figures.model_lsb(cal_codes[:60], [0] * 64, [0] * 64, [0] * 64, [0] * 64)


# SNDR and SFDR

def tone(amplitude=1.0, cycles=CYCLES, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def known_noise(rms, cycles=CYCLES, count=COUNT, seed=3):
    """White noise with nothing at DC or the signal bin, scaled to an exact rms."""
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    spectrum[0] = spectrum[cycles] = 0
    noise = np.fft.irfft(spectrum, count)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


@pytest.mark.parametrize("target", [60.0, 45.0])
def test_sndr_known(target):
    rms = np.sqrt(0.5) * 10 ** (-target / 20)
    samples = tone() + known_noise(rms) + 0.2
    assert figures.sndr_db(samples, CYCLES) == pytest.approx(target, abs=0.2)
    assert figures.sndr_db(2 * tone() + known_noise(rms), CYCLES) == pytest.approx(target + 6.02, abs=0.2)


def test_sndr_of_quantized_sine():
    # An ideal 12-bit quantizer gives 6.02 x 12 + 1.76 = 74.0 dB
    samples = np.round(tone(2047.5 - 0.5))
    assert figures.sndr_db(samples, CYCLES) == pytest.approx(74.0, abs=0.2)


@pytest.mark.parametrize("amplitude", [511.0, 300.0])
def test_sndr_of_output_word(amplitude):
    # A sine in digitizer codes, rounded to input LSBs: 6.02 x 10 + 1.76 = 61.96 dB at full scale
    expected = 61.96 + 20 * np.log10(amplitude / 512)
    samples = tone(16 * amplitude) + known_noise(0.2)
    assert figures.sndr_output_db(samples, CYCLES) == pytest.approx(expected, abs=0.2)
    assert figures.sndr_db(samples, CYCLES) > expected + 20


def test_output_word_rounds_to_input_lsbs():
    assert list(figures.output_word([-24, -8, -7.9, 7.9, 8, 23.9, 24])) == [-1, 0, 0, 0, 1, 1, 2]
    with pytest.raises(ValueError, match="not finite"):
        figures.output_word([0.0, np.nan])


@pytest.mark.parametrize("spurs", [(1e-3, 3e-4), (3e-4, 1e-3)], ids=["low_larger", "high_larger"])
def test_sfdr_largest_spur(spurs):
    n = np.arange(COUNT)
    samples = tone() + known_noise(1e-5)
    samples += spurs[0] * np.cos(2 * np.pi * 301 * n / COUNT)
    samples += spurs[1] * np.cos(2 * np.pi * 1500 * n / COUNT)
    expected = 20 * np.log10(1.0 / max(spurs))
    assert figures.sfdr_db(samples, CYCLES) == pytest.approx(expected, abs=0.05)
    assert figures.sndr_db(samples, CYCLES) < expected


def test_spectrum_rejects_bad_records():
    with pytest.raises(ValueError, match="samples or more"):
        figures.sndr_db(tone(count=64, cycles=3), 3)
    with pytest.raises(ValueError, match="coherent"):
        figures.sndr_db(tone(cycles=1986), 1986)
    broken = tone()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        figures.sfdr_db(broken, CYCLES)
    with pytest.raises(ValueError, match="fundamental"):
        figures.sndr_db(tone(), 1985)
    with pytest.raises(ValueError, match="Nyquist"):
        figures.sndr_db(tone(), 2049)


# records and parameters that must fail

@pytest.fixture(scope="module")
def good_record(folder):
    sine = model.coherent_sine(0.5, 3, 128)
    model.run(nominal(), folder, sine=sine, noise=False, name="short")
    return (folder / "short.record").read_text().split("\n")


def write_lines(path, lines):
    path.write_text("\n".join(lines))
    return path


def test_record_reads(good_record, tmp_path):
    records = model.read_records(write_lines(tmp_path / "good", good_record),
                                 calibration.FIRST_VALID + 128)
    assert len(records) == calibration.FIRST_VALID + 128


@pytest.mark.parametrize("case", ["no_end", "cut_line", "lines_lost", "garbled_value",
                                  "field_lost", "out_of_sequence", "unknown_flag", "no_header"])
def test_record_faults_fail(good_record, tmp_path, case):
    lines = list(good_record)
    if case == "no_end":
        lines = lines[:-2] + [""]
    elif case == "cut_line":
        lines = lines[:-3] + [lines[-3][:9]]
    elif case == "lines_lost":
        lines = lines[:-12] + [f"end {len(lines) - 13}", ""]
    elif case == "garbled_value":
        lines[80] = lines[80].replace(" ", " x", 1)
    elif case == "field_lost":
        lines[80] = lines[80].rsplit(" ", 1)[0]
    elif case == "out_of_sequence":
        lines[80], lines[81] = lines[81], lines[80]
    elif case == "unknown_flag":
        fields = lines[80].split(" ")
        fields[5] = "2"
        lines[80] = " ".join(fields)
    elif case == "no_header":
        lines = lines[1:]
    with pytest.raises(model.ModelError):
        model.read_records(write_lines(tmp_path / case, lines), calibration.FIRST_VALID + 128)


def test_record_count_checked(good_record, tmp_path):
    with pytest.raises(model.ModelError, match="expected"):
        model.read_records(write_lines(tmp_path / "good", good_record), calibration.FIRST_VALID + 129)


def test_parameter_file_runs(folder):
    records = model.run(PARAMETER_FILE, folder, levels=[0.1, -0.3], noise=False, name="from_file")
    assert list(records.valid[-2:]) == [True, True]
    assert records.corrected[-2] * 0.8 / 8192 == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("case, message", [("missing", "tau is missing"),
                                           ("duplicated", "ratio_3 is given twice"),
                                           ("unknown", "unknown model parameter ratio_17"),
                                           ("unparsable", "does not parse"),
                                           ("extra_field", "one value")])
def test_parameter_file_faults_fail(folder, tmp_path, case, message):
    lines = PARAMETER_FILE.read_text().split("\n")
    if case == "missing":
        lines = [line for line in lines if not line.startswith("tau ")]
    elif case == "duplicated":
        lines.append("ratio_3 0.0917")
    elif case == "unknown":
        lines.append("ratio_17 0.09")
    elif case == "unparsable":
        lines = [line.replace("t_amp 24.85e-09", "t_amp 24.85ns") for line in lines]
    elif case == "extra_field":
        lines = [line.replace("skew 0", "skew 0 0") for line in lines]
    path = write_lines(tmp_path / f"{case}.txt", lines)
    with pytest.raises(model.ModelError, match=message):
        model.run(path, folder, levels=[0.1], noise=False, name=case)


def test_parameter_dict_must_be_whole(tmp_path):
    values = nominal()
    del values["threshold_7"]
    with pytest.raises(ValueError, match="threshold_7"):
        model.write_parameters(tmp_path / "p", values)
    values = nominal()
    values["gain"] = 2.0
    with pytest.raises(ValueError, match="gain"):
        model.write_parameters(tmp_path / "p", values)


def test_compile_error_fails(tmp_path):
    root = tmp_path / "root"
    for name in model.MODEL_SOURCES + model.LOGIC_SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text((ROOT / name).read_text())
    mdac = root / "model" / "model_mdac.sv"
    mdac.write_text(mdac.read_text().replace("residue = settled", "residue = settled +"))
    with pytest.raises(model.ModelError, match="does not compile"):
        model.build(tmp_path / "build", root)
    assert not (tmp_path / "build" / "model.vvp").exists()

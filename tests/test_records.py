"""Stage records from VCD dumps."""

from pathlib import Path

import numpy as np
import pytest

import synthetic
from lynstage import calibration, figures
from lynstage.records import RecordError, check_log, parse_vcd, read_records

CASES = Path(__file__).parent / "cases"


def known_codes():
    rows = []
    for line in (CASES / "twos_complement_codes.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            bits, value = line.split()
            rows.append((int(bits, 2), int(value)))
    return rows


def conversions_for(codes, decisions=None):
    decisions = decisions or [0] * len(codes)
    return [(c, d, 3 * c - 7, n >= 2, n >= 2) for n, (c, d) in enumerate(zip(codes, decisions))]


def test_twos_complement_decoded(tmp_path):
    rows = known_codes()
    for bits, value in rows:
        assert calibration.decode_twos(bits) == value
    codes = [value for _, value in rows]
    decisions = [(1 << (n % 16)) - 1 for n in range(len(codes))]
    path = tmp_path / "codes.vcd"
    synthetic.write_vcd(path, conversions_for(codes, decisions))
    records = read_records(path, expected=len(codes))
    print(f"\ndecoded {list(records.code)}")
    assert list(records.code) == codes
    assert list(records.d) == decisions
    assert list(records.ones) == [n % 16 for n in range(len(codes))]
    assert list(records.corrected) == [3 * c - 7 for c in codes]
    assert list(records.valid) == [n >= 2 for n in range(len(codes))]
    assert records.time[0] == pytest.approx(48.5e-9)
    assert records.time[1] - records.time[0] == pytest.approx(50e-9)
    assert records.collisions == []
    assert len(records.rows()) == len(codes)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError):
        read_records(tmp_path / "absent.vcd", expected=1)


def test_too_few_conversions(tmp_path):
    path = tmp_path / "short.vcd"
    synthetic.write_vcd(path, conversions_for([5, 6, 7]))
    assert len(read_records(path, expected=3)) == 3
    with pytest.raises(RecordError, match="3 conversions"):
        read_records(path, expected=4)


def test_truncated(tmp_path):
    path = tmp_path / "full.vcd"
    text = synthetic.write_vcd(path, conversions_for(list(range(-20, 20))))

    # Cut in the middle of a line
    cut = tmp_path / "cut.vcd"
    cut.write_text(text[:len(text) // 2 + 3].rstrip("\n") + "#12")
    with pytest.raises(RecordError):
        read_records(cut, expected=40)

    # Cut at a line, inside a strobe
    lines = text.splitlines()
    last_rise = max(i for i, line in enumerate(lines) if line == "1!")
    cut.write_text("\n".join(lines[:last_rise + 1]) + "\n")
    with pytest.raises(RecordError, match="inside the strobe"):
        read_records(cut, expected=39)

    # Cut in the header
    cut.write_text(text[:200].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(RecordError):
        read_records(cut, expected=1)


@pytest.mark.parametrize("junk", ["#12a", "2!", "1~~", "b0101 !", "#5"])
def test_garbled(tmp_path, junk):
    path = tmp_path / "full.vcd"
    text = synthetic.write_vcd(path, conversions_for(list(range(10))))
    lines = text.splitlines()
    middle = next(i for i in range(len(lines) // 2, len(lines)) if lines[i].startswith("#"))
    lines.insert(middle + 1, junk)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        read_records(path, expected=10)


def test_unknown_bit(tmp_path):
    path = tmp_path / "full.vcd"
    text = synthetic.write_vcd(path, conversions_for(list(range(5, 15))))
    lines = text.splitlines()
    code0 = next(line.split()[3] for line in lines if line.endswith("xlogic.code0 $end"))
    start = lines.index("#30000")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].startswith("#"))
    lines.insert(end, f"x{code0}")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="unknown"):
        read_records(path, expected=10)


def test_dead_logic(tmp_path):
    path = tmp_path / "dead.vcd"
    synthetic.write_vcd(path, conversions_for([0] * 8), calibrating=0)
    with pytest.raises(RecordError, match="dead"):
        read_records(path, expected=8)


def test_log_checked(tmp_path):
    path = tmp_path / "codes.vcd"
    synthetic.write_vcd(path, conversions_for([1, 2, 3]))
    log = tmp_path / "run.log"
    log.write_text("Circuit: stage\nNo. of Data Rows : 1000\n")
    assert len(read_records(path, expected=3, log=log)) == 3
    log.write_text("Circuit: stage\nd_cosim: failed to load simulation binary x.so\n")
    with pytest.raises(RecordError, match="failed to load"):
        read_records(path, expected=3, log=log)
    with pytest.raises(RecordError):
        check_log(tmp_path / "absent.log")


def test_lag_detected_in_records(tmp_path):
    jumps = [1640 + 6 * k for k in range(16)]
    codes = synthetic.calibration_codes(synthetic.unit_weights(jumps))
    decisions = [calibration.forced_decisions(n) for n in range(64)]

    path = tmp_path / "aligned.vcd"
    synthetic.write_vcd(path, conversions_for(codes, decisions))
    records = read_records(path, expected=64)
    assert figures.pairing_lag(records.code, records.d) == 0

    path = tmp_path / "late.vcd"
    synthetic.write_vcd(path, conversions_for([0] + codes[:-1], decisions))
    records = read_records(path, expected=64)
    lag = figures.pairing_lag(records.code, records.d)
    print(f"\nlate digitizer found with lag {lag}")
    assert lag == 1

    path = tmp_path / "early.vcd"
    synthetic.write_vcd(path, conversions_for(codes[1:] + [0], decisions))
    assert figures.pairing_lag(read_records(path, expected=64).code, decisions) == -1

    # Decisions one conversion late break the forcing schedule
    with pytest.raises(ValueError):
        figures.pairing_lag(codes, [0] + decisions[:-1])


def test_parse_timescale(tmp_path):
    path = tmp_path / "codes.vcd"
    text = synthetic.write_vcd(path, conversions_for([4]))
    path.write_text(text.replace("$timescale 1 ps $end", "$timescale 1 fs $end"))
    signals, end = parse_vcd(path)
    times = signals["xlogic.clock"][0]
    assert np.allclose(times[1:], [48.5e-12, 49.2e-12])
    path.write_text(text.replace("$timescale 1 ps $end", "$timescale 7 ps $end"))
    with pytest.raises(RecordError):
        parse_vcd(path)

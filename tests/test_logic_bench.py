"""Self-checking logic bench and reset test."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    module = logic_bench()
    folder = tmp_path_factory.mktemp("logic_bench")
    module.build(folder)
    return module, folder


def test_expected_controls():
    lines = logic_bench().expected_lines().splitlines()
    assert len(lines) == 69
    assert lines[0] == "0 1 0 0 1 1 0 0"
    assert lines[1] == "1 1 0 1 1 1 0 0"
    assert lines[63] == f"63 {1 << 14} 1 {(1 << 14) - 1} 1 1 0 0"
    assert lines[67] == "67 0 0 0 0 0 0 0"
    assert lines[68] == "68 0 0 0 0 0 1 1"


def test_bench_passes(bench):
    module, folder = bench
    failures, checks = module.run_bench(folder)
    print(f"\nfailures = {failures} in {checks} checks")
    assert checks > 2000
    assert failures == 0


def test_bench_catches_a_lag(bench):
    module, folder = bench
    failures, checks = module.run_bench(folder, lag=True)
    print(f"\nwith code one conversion behind the decisions: failures = {failures}")
    assert failures > 0


def test_reset_clean(bench):
    module, folder = bench
    unknowns, checks = module.run_reset(folder)
    print(f"\nreset_unknowns = {unknowns} in {checks} checks")
    assert checks > 100
    assert unknowns == 0


def test_missing_expected_file_fails(bench):
    module, folder = bench
    (folder / "expected.txt").rename(folder / "kept.txt")
    try:
        with pytest.raises(module.BenchError):
            module.run_bench(folder)
    finally:
        (folder / "kept.txt").rename(folder / "expected.txt")

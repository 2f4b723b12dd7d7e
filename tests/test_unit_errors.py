"""Unit errors of the stage and block benches."""

from pathlib import Path

import pytest

from lynstage import units

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_units_found_by_net_on_extracted_core():
    found = units.unit_capacitors(CASES / "extracted_core_units.spice")
    assert found[1] == ["x10", "x17"]
    assert found[16] == ["x160", "x167"]
    assert all(len(names) == 2 for names in found.values())


def test_units_found_on_schematic_core():
    found = units.unit_capacitors(ROOT / "cells" / "mdac_core.sp")
    assert found[7] == ["xcu7p", "xcu7n"]


def test_each_unit_scaled_by_its_own_error():
    lines = units.unit_error_lines(CASES / "extracted_core_units.spice").splitlines()
    assert "alter @c.xstage.xmdac.xcore.x10.c1[capacitance] = cunit * 1.0100" in lines
    assert "alter @c.xstage.xmdac.xcore.x160.c1[capacitance] = cunit * 0.9900" in lines
    assert "alter @c.xstage.xmdac.xcore.x150.c1[capacitance] = cunit * 0.9870" in lines
    assert not any("cw140" in line or "x300" in line or "x301" in line for line in lines)


def test_missing_unit_fails(tmp_path):
    text = (CASES / "extracted_core_units.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if "bp5n" not in line.split()[1:3])
    netlist = tmp_path / "core.spice"
    netlist.write_text(cut + "\n")
    with pytest.raises(SystemExit):
        units.unit_capacitors(netlist)


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        units.unit_capacitors(netlist)

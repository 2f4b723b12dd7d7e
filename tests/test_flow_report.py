"""Figures read from the flow's reports."""

from pathlib import Path

import pytest

from lynstage.flow_reports import (FlowReportError, antenna_count, cell_figures,
                                   check_setup_clean, drc_count, marker_count, worst_corner,
                                   worst_path)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_worst_setup_of_two_groups():
    slack, start, end = worst_path(case("setup_two_groups.rpt"))
    print(f"\nworst setup {slack} ns, {start} to {end}")
    assert slack == pytest.approx(7.014)
    assert (start, end) == ("engine.recip[8]$_DFFE_PN0P_", "engine.recip[19]$_DFFE_PN0P_")


def test_violated_hold_picked_before_met():
    slack, start, end = worst_path(case("hold_violated.rpt"))
    print(f"\nworst hold {slack} ns, {start} to {end}")
    assert slack == pytest.approx(-0.067)
    assert end == "held_ones[2]$_DFF_PN0_"


def test_paths_in_either_order():
    text = case("hold_violated.rpt")
    first, second = text.split("\n\n\nStartpoint")
    swapped = "Startpoint" + second + "\n\n" + first
    assert worst_path(swapped) == worst_path(text)


@pytest.mark.parametrize("slow, fast, corner", [(-0.2, 0.3, "slow"), (0.3, -0.2, "fast")])
def test_worst_corner_either_order(slow, fast, corner):
    picked = worst_corner({"slow": (slow, "a", "b"), "fast": (fast, "c", "d")})
    print(f"\nslow {slow}, fast {fast}: {picked}")
    assert picked[0] == corner
    assert picked[1] == -0.2


def test_garbled_slack_raises():
    with pytest.raises(FlowReportError):
        worst_path(case("garbled.rpt"))


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Startpoint: a\nEndpoint: b\n"])
def test_empty_timing_report_raises(text):
    with pytest.raises(FlowReportError):
        worst_path(text)


def test_slack_sign_must_match_its_verdict():
    text = case("setup_two_groups.rpt").replace("7.014   slack (MET)", "-7.014   slack (MET)")
    with pytest.raises(FlowReportError):
        worst_path(text)


def test_drc_count():
    assert drc_count(case("drc_three.rpt")) == 3
    assert drc_count("") == 0


def test_drc_garbled_raises():
    with pytest.raises(FlowReportError):
        drc_count("3 violations\n")
    with pytest.raises(FlowReportError):
        drc_count(case("drc_three.rpt").replace("violation type: Short", "violation: Short"))


def test_marker_count():
    assert marker_count("checks: 3 routing markers\nchecks: done\n") == 3
    with pytest.raises(FlowReportError):
        marker_count("checks: done\n")


def test_antenna_counts():
    assert antenna_count(case("antenna_clean.log")) == (0, 0)
    assert antenna_count(case("antenna_two.log")) == (2, 1)


def test_antenna_missing_raises():
    with pytest.raises(FlowReportError):
        antenna_count("checks: done\n")
    with pytest.raises(FlowReportError):
        antenna_count("[INFO ANT-0002] Found 0 net violations.\n")


def test_check_setup():
    check_setup_clean("\n")
    with pytest.raises(FlowReportError):
        check_setup_clean("Warning: There are 3 unconstrained endpoints.\n")


def test_cell_figures():
    line = "checks: 2731 logic cells, 30412.6 um2\n"
    log = case("antenna_clean.log").replace("checks: done", line + "checks: done")
    assert cell_figures(log) == (2731, pytest.approx(30412.6))


@pytest.mark.parametrize("line", [
    "",
    "checks: 2731 logic cells\n",
    "checks: 2731 cells, 30412.6 um2\n",
    "checks: 2731 logic cells, um2\n",
    "checks: logic cells, 30412.6 um2\n",
    "checks: 0 logic cells, 0.0 um2\n",
    "checks: 2731 logic cells, 30412.6 um2\nchecks: 2731 logic cells, 30412.6 um2\n",
])
def test_cell_figures_missing_or_garbled_raise(line):
    with pytest.raises(FlowReportError):
        cell_figures(line + "checks: done\n")

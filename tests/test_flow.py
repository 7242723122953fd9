from pathlib import Path

import pytest

from benches.flow import (FlowError, antenna_violations, cell_count, corner_slacks, design_area,
                        route_violations, worst)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_corner_report_gives_each_slack():
    slacks = corner_slacks((CASES / "corners.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(0.214)
    assert slacks[("fast", "hold")] == pytest.approx(0.087)
    assert worst(slacks, "setup") == pytest.approx(0.214)
    assert worst(slacks, "hold") == pytest.approx(0.087)


@pytest.mark.parametrize("slow, fast", [(-0.12, 0.30), (0.30, -0.12)])
def test_worst_is_the_lower_corner_in_either_order(slow, fast):
    text = f"slow setup {slow}\nslow hold {fast}\nfast setup {fast}\nfast hold {slow}\n"
    slacks = corner_slacks(text)
    assert worst(slacks, "setup") == pytest.approx(-0.12)
    assert worst(slacks, "hold") == pytest.approx(-0.12)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 0.2\nslow hold 0.3\nfast setup 1.8\n",
    "slow setup 0.2\nslow hold 0.3\nfast setup 1.8\nfast hold n/a\n",
    "slow setup 0.2\nslow hold 0.3\nfast setup 1.8\nfast hold inf\n",
    "slow setup 0.2\nslow setup 0.1\nslow hold 0.3\nfast setup 1.8\nfast hold 0.1\n",
    "slow setup 0.2\nslow hold 0.3\nfast setup 1.8\nfast hold 0.1\ntypical setup 0.5\n",
])
def test_missing_or_garbled_corner_report_fails(text):
    with pytest.raises(FlowError):
        corner_slacks(text)


def test_route_violations_count_the_report_entries():
    log = (CASES / "route.log").read_text()
    assert route_violations((CASES / "route_drc.rpt").read_text(), log) == 3


def test_route_count_disagreeing_with_the_report_fails():
    report = (CASES / "route_drc.rpt").read_text()
    with pytest.raises(FlowError):
        route_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FlowError):
        route_violations("", "")


def test_antenna_count_from_the_route_log():
    assert antenna_violations((CASES / "route.log").read_text()) == (2, 5)
    with pytest.raises(FlowError):
        antenna_violations("[INFO ANT-0002] Found 2 net violations.\n")


def test_cells_and_area_from_the_final_report():
    log = (CASES / "final.log").read_text()
    assert cell_count(log) == 38283 - 32593
    assert design_area(log) == (pytest.approx(99275), pytest.approx(46))
    with pytest.raises(FlowError):
        cell_count("Cell type report:\n")
    with pytest.raises(FlowError):
        design_area("Design area unknown\n")

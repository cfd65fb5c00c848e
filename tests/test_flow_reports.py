# ---------------------------------------------------------------------------
# test_flow_reports.py   known answers for the flow report readers
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from measure.flow_reports import (FlowReportError, read_power_w, read_route_violations,
                                  read_size, read_timing, worst)

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------
def test_timing_known_answer():
    timing = read_timing(CASES / "flow_timing_slow.rpt")
    assert timing["setup_slack_ns"] == pytest.approx(9.978)
    assert timing["hold_slack_ns"] == pytest.approx(0.402)
    assert timing["setup_gating_checks"] == 1
    assert timing["hold_gating_slack_ns"] == pytest.approx(0.6542)


@pytest.mark.parametrize("name", ["flow_timing_gate_worst.rpt", "flow_timing_gate_last.rpt"])
def test_timing_takes_the_worst_kind_in_either_order(name):
    timing = read_timing(CASES / name)
    assert timing["setup_slack_ns"] == pytest.approx(-1.25)
    assert timing["hold_slack_ns"] == pytest.approx(0.05)


def test_worst_of_unequal_values_in_both_orders():
    assert worst([0.3, -0.2], "slack") == -0.2
    assert worst([-0.2, 0.3], "slack") == -0.2
    assert worst([None, 0.4, 0.1], "slack") == 0.1
    with pytest.raises(FlowReportError):
        worst([None, None], "slack")


@pytest.mark.parametrize("name", ["flow_timing_no_gate.rpt", "flow_timing_disagree.rpt",
                                  "flow_timing_garbled.rpt", "flow_power.rpt", "missing.rpt"])
def test_timing_refuses_bad_input(name):
    with pytest.raises(FlowReportError):
        read_timing(CASES / name)


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
def test_power_known_answer():
    assert read_power_w(CASES / "flow_power.rpt") == pytest.approx(2.72517e-6)


@pytest.mark.parametrize("name", ["flow_power_garbled.rpt", "flow_timing_slow.rpt", "missing.rpt"])
def test_power_refuses_bad_input(name):
    with pytest.raises(FlowReportError):
        read_power_w(CASES / name)


# ---------------------------------------------------------------------------
# Routing and size
# ---------------------------------------------------------------------------
def test_route_known_answers():
    assert read_route_violations(CASES / "flow_route_clean.json", CASES / "flow_drc_clean.rpt") == 0
    assert read_route_violations(CASES / "flow_route_two.json", CASES / "flow_drc_two.rpt") == 2


@pytest.mark.parametrize("metrics, drc", [
    ("flow_route_garbled.json", "flow_drc_clean.rpt"),
    ("flow_route_clean.json", "flow_drc_two.rpt"),
    ("flow_route_two.json", "flow_drc_clean.rpt"),
    ("flow_route_clean.json", "missing.rpt"),
    ("missing.json", "flow_drc_clean.rpt"),
    ("flow_power.rpt", "flow_drc_clean.rpt"),
])
def test_route_refuses_bad_input(metrics, drc):
    with pytest.raises(FlowReportError):
        read_route_violations(CASES / metrics, CASES / drc)


def test_size_known_answer():
    cells, area = read_size(CASES / "flow_finish.log")
    assert cells == 719 - 475 - 67
    assert area == pytest.approx(1887)


@pytest.mark.parametrize("name", ["flow_finish_garbled.log", "flow_power.rpt", "missing.log"])
def test_size_refuses_bad_input(name):
    with pytest.raises(FlowReportError):
        read_size(CASES / name)

# ----------------------------------------------------------------------------
# test_flow_report.py              known answers for the flow figures
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return run_flow.read(CASES / name)


# ----------------------------------------------------------------------------
# Route DRC
# ----------------------------------------------------------------------------

def test_drc_report_clean():
    assert run_flow.route_drc_count(case("route_drc_clean.rpt")) == 0


def test_drc_report_counts_records():
    assert run_flow.route_drc_count(case("route_drc_three.rpt")) == 3


def test_drc_report_garbled_fails():
    with pytest.raises(FlowError, match="unexpected line"):
        run_flow.route_drc_count(case("route_drc_garbled.rpt"))


def test_drc_details_without_record_fail():
    with pytest.raises(FlowError, match="before any violation"):
        run_flow.route_drc_count("\tsrcs: net:a\n")


def test_route_log_takes_last_iteration():
    assert run_flow.route_log_count(case("route_clean.log")) == 0
    assert run_flow.route_log_count(case("route_three_left.log")) == 3


def test_route_log_unfinished_fails():
    with pytest.raises(FlowError, match="no completed"):
        run_flow.route_log_count(case("route_unfinished.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        run_flow.read(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# Timing session
# ----------------------------------------------------------------------------

def test_timing_figures_known():
    figures = run_flow.timing_figures(case("figures_clean.log"))
    assert figures == {"setup_slow": 1000.2016, "hold_slow": 0.1983,
                       "setup_fast": -0.3125, "hold_fast": 0.0864}


def test_worst_slack_either_order():
    figures = run_flow.timing_figures(case("figures_clean.log"))
    assert run_flow.worst_slack(figures, "slow") == 0.1983
    assert run_flow.worst_slack(figures, "fast") == -0.3125


def test_antenna_counts():
    assert run_flow.antenna_counts(case("figures_clean.log")) == (0, 0)
    assert run_flow.antenna_counts(case("figures_antenna.log")) == (2, 3)


def test_antenna_count_missing_fails():
    with pytest.raises(FlowError, match="antenna"):
        run_flow.antenna_counts(case("figures_truncated.log"))


def test_truncated_session_fails():
    with pytest.raises(FlowError, match="before its end"):
        run_flow.timing_figures(case("figures_truncated.log"))


def test_untimed_corner_fails():
    with pytest.raises(FlowError, match="hold_fast .* times no path"):
        run_flow.timing_figures(case("figures_untimed.log"))


def test_garbled_figure_fails():
    with pytest.raises(FlowError, match="hold_slow is not a number"):
        run_flow.timing_figures(case("figures_garbled.log"))


def test_setup_findings():
    assert run_flow.setup_findings(case("figures_clean.log")) == []
    assert run_flow.setup_findings(case("figures_unconstrained.log")) == [
        "Warning: There are 4 unconstrained endpoints."]


def test_setup_findings_missing_fails():
    with pytest.raises(FlowError, match="check_setup"):
        run_flow.setup_findings("figure setup_slow 1.0\nfigures end\n")


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_flow_figures_sum_drc_and_antennas():
    results = run_flow.flow_figures(case("route_drc_three.rpt"),
                                    case("route_three_left.log"),
                                    case("figures_antenna.log"))
    assert results["violations"] == 5
    assert results["slack_slow_ns"] == 0.25
    assert results["slack_fast_ns"] == 0.125


def test_flow_figures_clean():
    results = run_flow.flow_figures(case("route_drc_clean.rpt"),
                                    case("route_clean.log"),
                                    case("figures_clean.log"))
    assert results["violations"] == 0
    assert results["slack_slow_ns"] == 0.1983
    assert results["slack_fast_ns"] == -0.3125


def test_flow_figures_disagreeing_counts_fail():
    with pytest.raises(FlowError, match="lists 0 violations, its log 3"):
        run_flow.flow_figures(case("route_drc_clean.rpt"),
                              case("route_three_left.log"),
                              case("figures_clean.log"))


def test_flow_figures_unconstrained_fail():
    with pytest.raises(FlowError, match="check_setup"):
        run_flow.flow_figures(case("route_drc_clean.rpt"),
                              case("route_clean.log"),
                              case("figures_unconstrained.log"))

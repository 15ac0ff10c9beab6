import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("bist_reports", ROOT / "flow" / "bist_reports.py")
bist_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bist_reports)
ReportError = bist_reports.ReportError


def case(name):
    return (CASES / name).read_text()


# Slack

def test_met_slacks():
    text = case("timing_met.rpt")
    assert bist_reports.worst_slack(text, "setup") == pytest.approx(2.9101)
    assert bist_reports.worst_slack(text, "hold") == pytest.approx(0.2727)
    bist_reports.setup_is_clean(text)


def test_violated_slacks_keep_their_sign():
    text = case("timing_violated.rpt")
    assert bist_reports.worst_slack(text, "setup") == pytest.approx(-1.25)
    assert bist_reports.worst_slack(text, "hold") == pytest.approx(-0.042)


def test_unconstrained_design_fails():
    text = case("timing_unconstrained.rpt")
    with pytest.raises(ReportError, match="unconstrained"):
        bist_reports.setup_is_clean(text)
    with pytest.raises(ReportError, match="INF"):
        bist_reports.worst_slack(text, "setup")


def test_missing_hold_section_fails():
    with pytest.raises(ReportError, match="hold"):
        bist_reports.worst_slack(case("timing_no_hold.rpt"), "hold")


def test_garbled_report_fails():
    text = case("timing_garbled.rpt")
    with pytest.raises(ReportError):
        bist_reports.worst_slack(text, "setup")
    with pytest.raises(ReportError):
        bist_reports.worst_slack(text, "hold")
    with pytest.raises(ReportError):
        bist_reports.marker_count(text)


def test_empty_report_fails():
    with pytest.raises(ReportError):
        bist_reports.worst_slack("", "setup")
    with pytest.raises(ReportError):
        bist_reports.setup_is_clean("")


# Routing

def test_markers():
    assert bist_reports.marker_count(case("timing_met.rpt")) == 0
    assert bist_reports.marker_count(case("timing_violated.rpt")) == 3


def test_route_takes_the_last_iteration():
    assert bist_reports.route_violations(case("route_clean.log")) == 0
    assert bist_reports.route_violations(case("route_dirty.log")) == 7


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        bist_reports.route_violations(case("route_cut.log"))


# Constraints

def test_period_and_derate():
    sdc = case("constraints.sdc")
    assert bist_reports.clock_period(sdc) == pytest.approx(10.0)
    assert bist_reports.derate_pct(sdc) == pytest.approx(5.0)


def test_smallest_derate_counts_in_both_orders():
    sdc = case("constraints_split.sdc")
    assert bist_reports.clock_period(sdc) == pytest.approx(12.5)
    assert bist_reports.derate_pct(sdc) == pytest.approx(3.0)
    swapped = sdc.replace("-cell_delay", "-swap").replace("-net_delay", "-cell_delay").replace("-swap", "-net_delay")
    assert bist_reports.derate_pct(swapped) == pytest.approx(3.0)


def test_uneven_early_and_late_in_both_orders():
    early_tight = "set_timing_derate -early 0.98\nset_timing_derate -late 1.06\n"
    late_tight = "set_timing_derate -early 0.94\nset_timing_derate -late 1.02\n"
    assert bist_reports.derate_pct(early_tight) == pytest.approx(2.0)
    assert bist_reports.derate_pct(late_tight) == pytest.approx(2.0)


def test_derate_on_cells_alone_fails():
    with pytest.raises(ReportError, match="net delays"):
        bist_reports.derate_pct(case("constraints_cells_only.sdc"))


def test_derate_on_some_paths_only_fails():
    with pytest.raises(ReportError):
        bist_reports.derate_pct("set_timing_derate -data -early 0.95\nset_timing_derate -data -late 1.05\n")


def test_constraints_without_clock_fail():
    with pytest.raises(ReportError, match="create_clock"):
        bist_reports.clock_period(case("constraints_no_clock.sdc"))


def test_constraints_without_derate_fail():
    with pytest.raises(ReportError):
        bist_reports.derate_pct("create_clock -name clk -period 10.0000 [get_ports {clk}]\n")

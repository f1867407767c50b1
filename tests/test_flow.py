# ==============================================================================
# test_flow.py    Known-answer tests of the flow's report reading
# ==============================================================================

import pathlib

import pytest

from meas import flow_reports
from meas.flow_reports import ReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_known_answer():
    text = case("sta_slow.log")
    assert flow_reports.worst_slack(text, "max") == 1.1154
    assert flow_reports.worst_slack(text, "min") == 0.2882


def test_slack_keeps_its_sign():
    text = case("sta_negative.log")
    assert flow_reports.worst_slack(text, "max") == -0.0520
    assert flow_reports.worst_slack(text, "min") == -0.0031


def test_slack_paths_not_swapped():
    text = case("sta_fast.log")
    assert flow_reports.worst_slack(text, "max") == 2.8111
    assert flow_reports.worst_slack(text, "min") == 0.1219


def test_worst_corner_in_both_orders():
    assert flow_reports.worst({"slow": 1.1154, "fast": 2.8111}) == (1.1154, "slow")
    assert flow_reports.worst({"fast": 2.8111, "slow": 1.1154}) == (1.1154, "slow")
    assert flow_reports.worst({"slow": 0.2882, "fast": -0.1219}) == (-0.1219, "fast")
    assert flow_reports.worst({"fast": -0.1219, "slow": 0.2882}) == (-0.1219, "fast")


def test_unconstrained_slack_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_slack(case("sta_unconstrained.log"), "max")


def test_garbled_slack_fails():
    text = case("sta_garbled.log")
    for path in ("max", "min"):
        with pytest.raises(ReportError):
            flow_reports.worst_slack(text, path)


def test_missing_slack_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_slack(case("sta_cut.log"), "min")
    with pytest.raises(ReportError):
        flow_reports.worst_slack("", "max")
    with pytest.raises(ReportError):
        flow_reports.worst({})


def test_slack_printed_twice_fails():
    text = case("sta_slow.log") + case("sta_fast.log")
    with pytest.raises(ReportError):
        flow_reports.worst_slack(text, "max")


# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

def test_design_known_answer():
    figures = flow_reports.design_figures(case("sta_slow.log"))
    assert figures == {"cells": 3665, "cell_area_um2": 53066.2, "core_area_um2": 156808.4}


def test_design_missing_or_garbled_fails():
    with pytest.raises(ReportError):
        flow_reports.design_figures(case("sta_cut.log"))
    with pytest.raises(ReportError):
        flow_reports.design_figures(case("sta_garbled.log"))


# ------------------------------------------------------------------------------
# Rule check
# ------------------------------------------------------------------------------

def test_clean_report_has_no_violation():
    assert flow_reports.drc_violations(case("drc_clean.rpt")) == 0


def test_violations_counted():
    assert flow_reports.drc_violations(case("drc_three.rpt")) == 3


def test_cut_or_garbled_rule_report_fails():
    for name in ("drc_cut.rpt", "drc_garbled.rpt"):
        with pytest.raises(ReportError):
            flow_reports.drc_violations(case(name))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_known_answer():
    power = flow_reports.power_by_corner(case("finish_power.rpt"), ["slow", "fast"])
    assert power == {"slow": pytest.approx(1.41e-3), "fast": pytest.approx(2.16e-3)}


def test_highest_power_in_both_orders():
    assert flow_reports.highest({"slow": 1.41e-3, "fast": 2.16e-3}) == (2.16e-3, "fast")
    assert flow_reports.highest({"fast": 2.16e-3, "slow": 1.41e-3}) == (2.16e-3, "fast")
    assert flow_reports.highest({"slow": 3.0e-3, "fast": 2.16e-3}) == (3.0e-3, "slow")


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        flow_reports.power_by_corner(case("finish_power_slow_only.rpt"), ["slow", "fast"])


def test_missing_power_section_fails():
    with pytest.raises(ReportError):
        flow_reports.power_by_corner(case("finish_no_power.rpt"), ["slow", "fast"])
    with pytest.raises(ReportError):
        flow_reports.highest({})


def test_garbled_power_fails():
    with pytest.raises(ReportError):
        flow_reports.power_by_corner(case("finish_power_garbled.rpt"), ["slow", "fast"])

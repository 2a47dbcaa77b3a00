from pathlib import Path

import pytest

from benches import load

CASES = Path(__file__).resolve().parent / "cases"

flow = load("flow")


def case(name):
    return (CASES / name).read_text()


# STATIC TIMING

def test_clean_corner():
    assert flow.sta_figures(case("flow_sta_clean.txt")) == {
        "setup_ns": 0.2918, "hold_ns": 0.2526, "cells": 2267, "area_um2": 22345.2}


def test_negative_setup_slack_is_kept():
    figures = flow.sta_figures(case("flow_sta_negative.txt"))
    assert figures["setup_ns"] == -0.1375
    assert figures["hold_ns"] == 0.1123


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_error.txt"])
def test_garbled_or_failed_corner_fails(name):
    with pytest.raises(flow.FlowBenchError):
        flow.sta_figures(case(name))


# ROUTING DRC

def test_clean_route_has_an_empty_report():
    assert flow.route_violations("", case("flow_route_clean.log")) == 0


def test_route_violations_are_counted():
    assert flow.route_violations(case("flow_route_violations.rpt"), case("flow_route_violations.log")) == 2


def test_route_report_and_log_must_agree():
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations("", case("flow_route_violations.log"))


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations(case("flow_route_garbled.rpt"), case("flow_route_violations.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations("", case("flow_antenna_violations.log").replace("Number of violations", "Violations"))


# FINAL DRC

def test_clean_drc():
    assert flow.drc_violations(case("flow_drc_clean.lyrdb")) == 0


def test_drc_markers_are_counted():
    assert flow.drc_violations(case("flow_drc_violations.lyrdb")) == 2


def test_garbled_drc_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.drc_violations(case("flow_drc_garbled.lyrdb"))


def test_drc_without_rules_fails():
    text = case("flow_drc_clean.lyrdb")
    start, end = text.index("<categories>"), text.index("</categories>") + len("</categories>")
    with pytest.raises(flow.FlowBenchError):
        flow.drc_violations(text[:start] + "<categories/>" + text[end:])


# ANTENNA

def test_last_antenna_check_counts():
    assert flow.antenna_violations(case("flow_antenna_violations.log")) == 1
    assert flow.antenna_violations(case("flow_route_clean.log")) == 0


def test_missing_antenna_check_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.antenna_violations(case("flow_route_violations.log"))

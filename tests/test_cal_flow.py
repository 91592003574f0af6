import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import cal_flow  # noqa: E402
from cal_flow import FlowError  # noqa: E402

ROUTED_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 122.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """  violation type: Short
    srcs: net:_104_ net:net7
    bbox = ( 31.05, 40.29 ) - ( 31.19, 40.43 ) on Layer met1
"""

FIGURES = """slack_max -0.0407
cells 282
cell_area_um2 2648.79
die_um 78.330 78.330
core_um 73.600 73.440
"""
KEYS = {"slack_max": 1, "cells": 1, "cell_area_um2": 1, "die_um": 2, "core_um": 2}


# FLOW VARIABLES
def test_variables_are_read_from_print_lines():
    text = "RESULTS_DIR: /tmp/run/results/sky130hd/fesk_cal/base\nSLOW_LIB_FILES: /a/ss.lib /a/extra.lib\n"
    found = cal_flow.read_make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found["SLOW_LIB_FILES"] == "/a/ss.lib /a/extra.lib"


def test_empty_variable_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        cal_flow.read_make_variables("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])


# ROUTING VIOLATIONS
def test_clean_route_gives_zero_from_an_empty_report():
    assert cal_flow.route_violations(ROUTED_LOG.format(last=0), "") == 0


def test_violations_are_counted_from_the_last_iteration():
    assert cal_flow.route_violations(ROUTED_LOG.format(last=2), VIOLATION * 2) == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="counts 0 violations and its report lists 1"):
        cal_flow.route_violations(ROUTED_LOG.format(last=0), VIOLATION)


def test_unknown_report_line_fails():
    with pytest.raises(FlowError, match="line 1 of the routing report"):
        cal_flow.route_violations(ROUTED_LOG.format(last=1), "garbage\n" + VIOLATION)


def test_unfinished_routing_fails():
    log = ROUTED_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="completed"):
        cal_flow.route_violations(log, "")


def test_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        cal_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# TIMING FIGURES
def test_figures_are_read():
    figures = cal_flow.read_figures(FIGURES, KEYS)
    assert cal_flow.slack(figures, "max") == pytest.approx(-0.0407)
    assert figures["die_um"] == [78.33, 78.33]


@pytest.mark.parametrize("text, message", [
    (FIGURES.replace("cells 282\n", ""), "lack cells"),
    (FIGURES + "cells 282\n", "given twice"),
    (FIGURES.replace("-0.0407", "INF"), "not finite"),
    (FIGURES.replace("-0.0407", "n/a"), "holds no number"),
    (FIGURES.replace("die_um 78.330 78.330", "die_um 78.330"), "not understood"),
    (FIGURES + "Warning: no clock\n", "not understood"),
])
def test_figures_that_cannot_be_read_fail(text, message):
    with pytest.raises(FlowError, match=message):
        cal_flow.read_figures(text, KEYS)


def test_slack_of_an_untimed_design_fails():
    figures = cal_flow.read_figures(FIGURES.replace("-0.0407", "1e+30"), KEYS)
    with pytest.raises(FlowError, match="no path was timed"):
        cal_flow.slack(figures, "max")

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def test_clean_route():
    assert flow.route_violations("", text("flow_route_clean.log")) == 0


def test_route_violations_are_counted():
    assert flow.route_violations(text("flow_route_drc_four.rpt"), text("flow_route_four.log")) == 4


@pytest.mark.parametrize("report, log", [
    ("flow_route_drc_four.rpt", "flow_route_clean.log"),
    ("", "flow_route_four.log"),
    ("flow_route_drc_cut.rpt", "flow_route_four.log"),
    ("flow_route_drc_four.rpt", "flow_route_unfinished.log"),
])
def test_route_disagreement_or_damage_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text(report) if report else "", text(log))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("violation type: Short\n\tbbox = (1.0, 2.0) - (3.0) on Layer Metal2\n",
                              text("flow_route_four.log").replace("= 4.", "= 1."))


def test_timer_figures():
    figures = flow.corner_figures(text("flow_timer_slow.log"))
    assert figures == {"setup": 6.869, "hold": 0.5637, "antennas": 0, "cells": 229}


def test_setup_and_hold_keep_their_names_in_either_order():
    figures = flow.corner_figures(text("flow_timer_hold_first.log"))
    assert figures["setup"] == 7.5052 and figures["hold"] == 0.1753
    assert figures["antennas"] == 2


@pytest.mark.parametrize("name", [
    "flow_timer_infinite.log",
    "flow_timer_no_hold.log",
    "flow_timer_garbled.log",
    "flow_timer_twice.log",
])
def test_broken_timer_output_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(text(name))


def test_empty_timer_output_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures("")

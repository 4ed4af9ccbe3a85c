import json
from pathlib import Path

import pytest

from benches import flow
from benches.flow import Check, FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ROUTING
# flow_route_metrics.json ends detailed routing on 3 violations after 12, 6 and 5 in earlier
# iterations; flow_route_drc.rpt lists the same 3.

def test_route_violations_are_the_final_count():
    assert flow.route_violations(case("flow_route_metrics.json"), case("flow_route_drc.rpt")) == 3


def test_clean_route_gives_zero():
    metrics = json.loads(case("flow_route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = 0
    assert flow.route_violations(json.dumps(metrics), "") == 0


def test_report_that_disagrees_with_the_metrics_fails():
    report = case("flow_route_drc.rpt")
    with pytest.raises(FlowError, match="lists 2"):
        flow.route_violations(case("flow_route_metrics.json"), report[:report.rindex("violation type:")])


@pytest.mark.parametrize("metrics", [
    "",
    '{"detailedroute__route__drc_errors__iter:0": 2}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": 0',
])
def test_missing_or_garbled_metrics_fail(metrics):
    with pytest.raises(FlowError):
        flow.route_violations(metrics, "")


# TIMING
# flow_timing_slow.log: worst setup 2.0257 ns at SDOUT, worst hold 0.3378 ns at STATE[10].

def test_worst_setup_at_slow_is_sdout():
    worst = flow.worst(flow.timing_checks(case("flow_timing_slow.log")), "setup")
    assert worst.slack == pytest.approx(2.0257, abs=1e-4)
    assert (worst.kind, worst.pin) == ("output", "SDOUT")


def test_worst_hold_is_the_shift_path():
    worst = flow.worst(flow.timing_checks(case("flow_timing_slow.log")), "hold")
    assert worst.slack == pytest.approx(0.3378, abs=1e-4)
    assert worst.pin == "STATE[10]$_DFF_NN0_/D"


def test_every_line_is_read_with_its_sign():
    text = "\n".join(["setup register A/D -0.2500", "setup gate G/B 1.0000", "hold register A/D 0.1000",
                      "hold gate G/B -1.5e-3"])
    assert flow.timing_checks(text) == [Check("setup", "register", "A/D", -0.25), Check("setup", "gate", "G/B", 1.0),
                                        Check("hold", "register", "A/D", 0.1), Check("hold", "gate", "G/B", -0.0015)]


@pytest.mark.parametrize("slacks", [(0.3, -0.4), (-0.4, 0.3)])
def test_worst_is_the_least_slack_in_either_order(slacks):
    checks = [Check("setup", "gate", "G/B", 5.0)]
    checks += [Check("setup", "register", f"R{index}/D", slack) for index, slack in enumerate(slacks)]
    assert flow.worst(checks, "setup").slack == -0.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_its_own_side(order):
    checks = [Check("setup", "register", "R/D", 3.0), Check("setup", "gate", "G/B", 4.0),
              Check("hold", "register", "R/D", 0.2), Check("hold", "gate", "G/B", 0.5)][::order]
    assert flow.worst(checks, "setup").slack == 3.0
    assert flow.worst(checks, "hold").slack == 0.2


def test_missing_clock_gate_check_fails():
    text = "\n".join(line for line in case("flow_timing_slow.log").splitlines() if " gate " not in line)
    with pytest.raises(FlowError, match="clock gate"):
        flow.worst(flow.timing_checks(text), "setup")


def test_missing_timing_report_fails():
    with pytest.raises(FlowError):
        flow.worst(flow.timing_checks(""), "hold")


@pytest.mark.parametrize("line", [
    "setup register STATE[0]$_DFF_NN0_/D 3.12ns",
    "setup register STATE[0]$_DFF_NN0_/D",
    "hold clock STATE[0]$_DFF_NN0_/CLK 0.4",
    "check_setup: Warning: There is 1 unconstrained endpoint.",
    "Error: timing.tcl, 12 invalid command name \"latch setup\"",
])
def test_garbled_or_unchecked_timing_fails(line):
    with pytest.raises(FlowError):
        flow.timing_checks(case("flow_timing_slow.log") + line + "\n")


# SIZE AND POWER

def test_size_and_power_are_read():
    assert flow.size_and_power(case("flow_power.log")) == {
        "cells": 38, "cell_area_um2": 1016.06, "block_area_um2": 2773.08, "annotated_pins": 150,
        "power_uw": 14.944}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("power_uw = 14.944\n", ""),
    lambda text: text.replace("annotated_pins = 150\n", ""),
    lambda text: text.replace("cells = 38", "cells = many"),
    lambda text: text + "cells = 39\n",
    lambda text: "",
])
def test_missing_or_garbled_size_and_power_fail(edit):
    with pytest.raises(FlowError):
        flow.size_and_power(edit(case("flow_power.log")))


# ACTIVITY
def test_activity_run_gives_cycles_and_counts():
    lines = ["VCD info: dumpfile activity.vcd opened for output.", "activity over 2000 cycles with 791 counted"]
    assert flow.activity_run(lines) == (2000, 791)


@pytest.mark.parametrize("lines", [
    [],
    ["VCD info: dumpfile activity.vcd opened for output."],
    ["activity over 2000 cycles with 1582 counted"],
    ["activity over 2000 cycles with 395 counted"],
    ["activity over 2000 cycles with 791 counted", "activity over 2000 cycles with 791 counted"],
    ["activity over 2000 cycles with many counted"],
])
def test_missing_garbled_or_off_scale_activity_fails(lines):
    with pytest.raises(FlowError):
        flow.activity_run(lines)

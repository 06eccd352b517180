import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read(CASES / name)


# routing

def test_violations_of_the_last_pass():
    assert flow.route_violations(case("flow_route.log")) == 3


def test_routing_that_did_not_complete_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_unfinished.log"))


def test_garbled_violation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_garbled.log"))


def test_empty_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("")


# slack

def test_negative_setup_slack():
    assert flow.worst_slacks(case("flow_sta_slow.rpt")) == (-0.1234, 0.4140)


def test_positive_slacks():
    assert flow.worst_slacks(case("flow_sta_fast.rpt")) == (0.6769, 0.1760)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    reports = {"slow": case("flow_sta_slow.rpt"), "fast": case("flow_sta_fast.rpt")}
    setup, hold = {}, {}
    for corner in order:
        setup[corner], hold[corner] = flow.worst_slacks(reports[corner])
    assert flow.worst_corner(setup) == (-0.1234, "slow")
    assert flow.worst_corner(hold) == (0.1760, "fast")


@pytest.mark.parametrize("name", ["flow_sta_garbled.rpt", "flow_sta_no_hold.rpt",
                                  "flow_sta_unconstrained.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case(name))


def test_slack_reported_twice_fails():
    text = case("flow_sta_fast.rpt")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text + "worst slack max 1.0000\n")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read(CASES / "flow_sta_typical.rpt")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


# the script without its flow

def test_script_without_flow_prints_no_figure():
    env = dict(os.environ, FLOW_HOME=str(CASES / "noflow"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout

# ----------------------------------------------------------------------------
# test_flowreport.py  known-answer tests of the flow's slack and route figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from model import flowreport

SCRIPT = Path(__file__).resolve().parents[1] / "model" / "flowreport.py"


def text(cases, name):
    return (cases / name).read_text()


# ---- One corner ------------------------------------------------------------

def test_slacks_of_one_corner(cases):
    corner, setup, hold = flowreport.corner_slacks(text(cases, "flow_timing_slow.log"))
    assert corner == "slow"
    assert setup == pytest.approx(1333.77)
    assert hold == pytest.approx(63.56)


def test_negative_slack_keeps_its_sign(cases):
    corner, setup, hold = flowreport.corner_slacks(text(cases, "flow_timing_negative.log"))
    assert setup == pytest.approx(-212.40)
    assert hold == pytest.approx(-35.08)


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_unconstrained.log"])
def test_unread_slack_fails(cases, name):
    with pytest.raises(ValueError):
        flowreport.corner_slacks(text(cases, name))


def test_missing_hold_slack_fails(cases):
    cut = text(cases, "flow_timing_fast.log").replace("worst slack min 19.59\n", "")
    with pytest.raises(ValueError, match="min"):
        flowreport.corner_slacks(cut)


def test_report_without_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        flowreport.corner_slacks("worst slack max 10.0\nworst slack min 1.0\n")


# ---- Worst over corners ----------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(cases, order):
    reports = [(name, text(cases, f"flow_timing_{name}.log")) for name in order]
    setup, hold, by_corner = flowreport.worst_slacks(reports)
    assert setup == pytest.approx(1.33377)
    assert hold == pytest.approx(0.01959)
    assert by_corner["fast"] == pytest.approx((2.70925, 0.01959))


@pytest.mark.parametrize("order", [("negative", "fast"), ("fast", "negative")])
def test_negative_corner_is_the_worst(cases, order):
    reports = [(name, text(cases, f"flow_timing_{name}.log")) for name in order]
    setup, hold, _ = flowreport.worst_slacks(reports)
    assert setup == pytest.approx(-0.21240)
    assert hold == pytest.approx(-0.03508)


def test_one_corner_is_not_enough(cases):
    with pytest.raises(ValueError):
        flowreport.worst_slacks([("slow", text(cases, "flow_timing_slow.log"))])


def test_corner_timed_twice_fails(cases):
    report = text(cases, "flow_timing_slow.log")
    with pytest.raises(ValueError, match="twice"):
        flowreport.worst_slacks([("a", report), ("b", report)])


# ---- Routing ---------------------------------------------------------------

def test_last_iteration_counts(cases):
    assert flowreport.route_violations(text(cases, "flow_route.log")) == 0
    assert flowreport.route_violations(text(cases, "flow_route_left.log")) == 3


def test_unfinished_route_fails(cases):
    with pytest.raises(ValueError, match="finish"):
        flowreport.route_violations(text(cases, "flow_route_unfinished.log"))


def test_garbled_count_fails(cases):
    garbled = text(cases, "flow_route.log").replace("violations = 0.", "violations = none.")
    with pytest.raises(ValueError, match="no number"):
        flowreport.route_violations(garbled)


# ---- Command line ----------------------------------------------------------

def run(*names, cases):
    return subprocess.run([sys.executable, str(SCRIPT), "figures", *[str(cases / name) for name in names]],
                          capture_output=True, text=True)


def test_figures_printed(cases):
    done = run("flow_route.log", "flow_timing_slow.log", "flow_timing_fast.log", cases=cases)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if not line.startswith("#")]
    assert lines == ["setup_slack_ns = 1.3338", "hold_slack_ns = 0.0196", "violations = 0"]


def test_missing_report_fails(cases):
    done = run("flow_route.log", "flow_timing_slow.log", "flow_timing_absent.log", cases=cases)
    assert done.returncode != 0
    assert "setup_slack_ns" not in done.stdout


def test_garbled_report_fails(cases):
    done = run("flow_route.log", "flow_timing_slow.log", "flow_timing_garbled.log", cases=cases)
    assert done.returncode != 0
    assert "hold_slack_ns" not in done.stdout

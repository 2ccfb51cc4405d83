import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow import reports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SLOW = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def case(name, changes=()):
    # Each change is a pair of exact strings, so a change that no longer
    # applies fails here and not silently.
    text = (CASES / name).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    return text


# DETAILED ROUTER

def test_route_last_count():
    assert reports.route_violations(case("route.log")) == 3


def test_route_count_after_antenna_rerun():
    assert reports.route_violations(case("route_rerun.log")) == 1


@pytest.mark.parametrize("changes", [
    [("[INFO DRT-0198] Complete detail routing.\n", "")],
    [("Number of violations = 3.", "Number of violations = three.")],
    [("Number of violations = 3.", "Number of violations = -3.")],
])
def test_route_unfinished_or_garbled_fails(changes):
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("route.log", changes))


def test_route_empty_log_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations("")


# TIMING

def test_timing_known_answers():
    assert reports.timing(case("slow.rpt"), "slow", SLOW) == {"setup": 12.3456, "hold": 0.6535}
    assert reports.timing(case("fast.rpt"), "fast", FAST) == {"setup": 9.8317, "hold": 0.1615}


def test_timing_picoseconds_scaled_to_ns():
    slack = reports.timing(case("slow.rpt", [(" time 1ns", " time 1ps")]), "slow", SLOW)
    assert slack["setup"] == pytest.approx(0.0123456, rel=1e-9)
    assert slack["hold"] == pytest.approx(0.0006535, rel=1e-9)


def test_timing_violated_slack_keeps_its_sign():
    slack = reports.timing(case("slow.rpt", [
        ("worst slack min 0.6535", "worst slack min -0.0421"),
        ("             0.6535   slack (MET)", "            -0.0421   slack (VIOLATED)"),
    ]), "slow", SLOW)
    assert slack["hold"] == -0.0421


def test_worst_in_both_orders():
    assert reports.worst([0.8184, 0.6535]) == 0.6535
    assert reports.worst([0.6535, 0.8184]) == 0.6535
    swapped = case("slow.rpt", [
        ("             0.6535   slack (MET)", "SECOND"),
        ("             0.8184   slack (MET)", "             0.6535   slack (MET)"),
        ("SECOND", "             0.8184   slack (MET)"),
    ])
    assert reports.timing(swapped, "slow", SLOW)["hold"] == 0.6535


def test_timing_other_corner_fails():
    with pytest.raises(reports.ReportError):
        reports.timing(case("slow.rpt"), "fast", FAST)
    with pytest.raises(reports.ReportError):
        reports.timing(case("slow.rpt"), "slow", FAST)


@pytest.mark.parametrize("changes", [
    [("== HOLD ==\n", "")],
    [("== END ==\n", "")],
    [("== CHECKS ==\n", "")],
    [(" time 1ns\n", "")],
    [("worst slack max 12.3456", "worst slack min 12.3456")],
    [("worst slack max 12.3456", "worst slack max 12.3x56")],
    [("worst slack max 12.3456", "worst slack max INF")],
    [("worst slack max 12.3456", "worst slack max 12.4456")],
    [("Path Type: max", "Path Type: min")],
    [("            12.3456   slack (MET)", "            12.3456   slack")],
    [("unannotated loaded drivers 0 ", "unannotated loaded drivers 1 _110_/X")],
    [("unannotated loaded drivers 0 ", "")],
    [("== CHECKS ==\n", "== CHECKS ==\nWarning: There is 1 unconstrained endpoint.\n")],
])
def test_timing_missing_or_garbled_fails(changes):
    with pytest.raises(reports.ReportError):
        reports.timing(case("slow.rpt", changes), "slow", SLOW)


def test_timing_empty_report_fails():
    with pytest.raises(reports.ReportError):
        reports.timing("", "slow", SLOW)


# COMMAND

def test_environment_drops_a_calling_make(tmp_path):
    from flow.__main__ import flow_environment
    base = {"PATH": "/usr/bin", "FLOW_HOME": "/flow", "MAKEFLAGS": "-j2 --jobserver-auth=fifo:/tmp/jobs",
            "MFLAGS": "-j2", "MAKELEVEL": "1", "MAKEOVERRIDES": "${-*-command-variables-*-}", "TMPDIR": "/a/long/dir"}
    env = flow_environment(base, tmp_path)
    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"} & set(env)
    assert env["PATH"] == "/usr/bin" and env["FLOW_HOME"] == "/flow"
    assert env["TMPDIR"] == "/tmp" and env["WORK_HOME"] == str(tmp_path)
    assert env["DESIGN_CONFIG"].endswith("flow/config.mk")
    assert base["MAKEFLAGS"].startswith("-j2")


def test_command_without_flow_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "flow"], cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from flow_report import ReportError, worst_slacks  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "flow_report.py")


def run(route, slack):
    return subprocess.run(
        [sys.executable, SCRIPT, os.path.join(CASES, route), os.path.join(CASES, slack)],
        capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


# KNOWN ANSWERS
def test_known_answer():
    values = figures(run("flow_route.txt", "flow_slack.txt"))
    assert values["route_violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(-0.3127, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.2059, abs=1e-4)


def test_known_answer_with_fast_corner_first():
    values = figures(run("flow_route.txt", "flow_slack_fast_first.txt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.1502, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1875, abs=1e-4)


# WORST CORNER
def test_worst_of_two_corners_in_both_orders():
    setup_at_slow = {("slow", "max"): [0.21], ("fast", "max"): [0.64],
                     ("slow", "min"): [0.33], ("fast", "min"): [0.12]}
    setup_at_fast = {("fast", "min"): [0.33], ("slow", "min"): [0.12],
                     ("fast", "max"): [0.21], ("slow", "max"): [0.64]}
    for corners in (["slow", "fast"], ["fast", "slow"]):
        assert worst_slacks(setup_at_slow, corners) == (0.21, 0.12)
        assert worst_slacks(setup_at_fast, corners) == (0.21, 0.12)


def test_corner_not_asked_for_fails():
    slacks = {("slow", "max"): [0.2], ("slow", "min"): [0.1], ("typ", "max"): [0.5]}
    with pytest.raises(ReportError):
        worst_slacks(slacks, ["slow"])


# BROKEN INPUT
def test_missing_file_fails():
    fails(run("flow_route.txt", "flow_slack_absent.txt"), "cannot read")
    fails(run("flow_route_absent.txt", "flow_slack.txt"), "cannot read")


def test_missing_section_fails():
    fails(run("flow_route.txt", "flow_slack_missing.txt"), "no hold paths at the fast corner")
    fails(run("flow_route_unfinished.txt", "flow_slack.txt"), "no detailed-route violation count")


def test_garbled_line_fails():
    fails(run("flow_route.txt", "flow_slack_garbled.txt"), "unreadable slack")
    fails(run("flow_route_garbled.txt", "flow_slack.txt"), "unreadable violation count")


def test_slack_against_its_verdict_fails(tmp_path):
    with open(os.path.join(CASES, "flow_slack.txt")) as file:
        text = file.read()
    wrong = tmp_path / "flow_slack_sign.txt"
    wrong.write_text(text.replace("-0.3127   slack (VIOLATED)", " 0.3127   slack (VIOLATED)"))
    fails(run("flow_route.txt", str(wrong)), "disagree")

"""Tests of the flow's figure parser on hand-written reports."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def run_figures(route, *slacks):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"), "--route", str(CASES / route),
         "--slack", *(str(CASES / slack) for slack in slacks)],
        capture_output=True, text=True, timeout=60,
    )


# route violations
def test_clean_route_counts_zero():
    assert figures.parse_route(read("route_clean.json")) == 0


def test_route_violations_are_counted():
    assert figures.parse_route(read("route_violations.json")) == 4


@pytest.mark.parametrize("name", ["route_missing.json", "route_null.json", "route_truncated.json"])
def test_unreadable_route_count_raises(name):
    with pytest.raises(FigureError):
        figures.parse_route(read(name))


# slack reports
def test_slack_report_is_read():
    corner, slacks = figures.parse_slack(read("slack_slow.rpt"))
    assert corner == "slow"
    assert slacks[("setup", "all")] == pytest.approx(1.3231)
    assert slacks[("hold", "to_outputs")] == pytest.approx(5.6826)


@pytest.mark.parametrize("name", [
    "slack_unconstrained.rpt",
    "slack_infinite.rpt",
    "slack_problems.rpt",
    "slack_truncated.rpt",
    "slack_garbled.rpt",
    "slack_no_corner.rpt",
    "slack_empty.rpt",
    "slack_inconsistent.rpt",
])
def test_broken_slack_report_raises(name):
    with pytest.raises(FigureError):
        figures.parse_slack(read(name))


# worst over corners
def test_worst_is_least_over_corners():
    reports = [figures.parse_slack(read(name)) for name in ("slack_slow.rpt", "slack_fast.rpt")]
    worst = figures.worst_slacks(reports)
    assert worst["setup"] == pytest.approx(1.3231)
    assert worst["hold"] == pytest.approx(0.1469)


def test_negative_slack_wins():
    reports = [figures.parse_slack(read(name)) for name in ("slack_fast.rpt", "slack_slow_negative.rpt")]
    assert figures.worst_slacks(reports)["setup"] == pytest.approx(-0.2174)


def test_missing_corner_raises():
    with pytest.raises(FigureError, match="fast"):
        figures.worst_slacks([figures.parse_slack(read("slack_slow.rpt"))])


def test_repeated_corner_raises():
    report = figures.parse_slack(read("slack_slow.rpt"))
    with pytest.raises(FigureError, match="twice"):
        figures.worst_slacks([report, report])


# command line
def test_command_prints_three_figures():
    result = run_figures("route_clean.json", "slack_slow.rpt", "slack_fast.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 1.3231",
        "hold_slack_ns = 0.1469",
    ]


@pytest.mark.parametrize("route, slacks", [
    ("route_missing.json", ["slack_slow.rpt", "slack_fast.rpt"]),
    ("route_clean.json", ["slack_slow.rpt"]),
    ("route_clean.json", ["slack_slow.rpt", "slack_unconstrained.rpt"]),
    ("no_such_file.json", ["slack_slow.rpt", "slack_fast.rpt"]),
])
def test_command_fails_without_figures(route, slacks):
    result = run_figures(route, *slacks)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("figures: ")

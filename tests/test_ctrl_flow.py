import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "ctrl_figures.tcl"
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
SLACKS = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"]


def tcl(command):
    """Runs one ctrl_figures command and returns (exit code, its result or error)."""
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = f"source {{{FIGURES}}}\nif {{[catch {{{command}}} result]}} {{puts stderr $result; exit 1}}\nputs $result\n"
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    return done.returncode, (done.stdout if done.returncode == 0 else done.stderr).strip()


# route violations
def test_violations_counted_in_drc_report():
    assert tcl(f"ctrl_figures::route_violations {CASES / 'drc_three.rpt'}") == (0, "3")


def test_empty_drc_report_is_clean():
    assert tcl(f"ctrl_figures::route_violations {CASES / 'drc_clean.rpt'}") == (0, "0")


@pytest.mark.parametrize("case", ["drc_missing.rpt", "drc_garbled.rpt"])
def test_missing_or_garbled_drc_report_fails(case):
    code, message = tcl(f"ctrl_figures::route_violations {CASES / case}")
    assert code != 0
    assert "route report" in message


@pytest.mark.parametrize("case, count", [("route_iterations.log", "0"), ("route_rising.log", "4")])
def test_router_log_gives_its_last_count(case, count):
    # 12, 3, 0 and then 0, 4: the last count stands, not the least or the largest
    assert tcl(f"ctrl_figures::router_log_violations {CASES / case}") == (0, count)


@pytest.mark.parametrize("case", ["route_no_count.log", "route_missing.log"])
def test_router_log_without_count_fails(case):
    assert tcl(f"ctrl_figures::router_log_violations {CASES / case}")[0] != 0


# slack
@pytest.mark.parametrize("value, expected", [("0.6689", "0.6689"), ("-0.042", "-0.0420"), ("2.5e-1", "0.2500")])
def test_slack_keeps_value_and_sign(value, expected):
    assert tcl(f"ctrl_figures::slack {value}") == (0, expected)


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "inf", "INF", "nan", "0.3ns", "{}"])
def test_slack_that_is_no_time_fails(value):
    code, message = tcl(f"ctrl_figures::slack {value}")
    assert code != 0
    assert "not a finite time" in message


def test_report_figures_known_answer():
    names = " ".join(SLACKS)
    code, result = tcl(f"dict get [ctrl_figures::report_figures {CASES / 'slack_report.log'} {{{names}}}]"
                       " hold_slack_fast_ns")
    assert (code, result) == (0, "-0.0420")
    code, result = tcl(f"dict get [ctrl_figures::report_figures {CASES / 'slack_report.log'} {{{names}}}]"
                       " setup_slack_slow_ns")
    assert (code, result) == (0, "0.6689")


@pytest.mark.parametrize("case, words", [
    ("slack_missing.log", "has no hold_slack_fast_ns"),
    ("slack_twice.log", "twice"),
    ("slack_unconstrained.log", "not a finite time"),
    ("slack_absent.log", "is missing"),
])
def test_report_figures_bad_report_fails(case, words):
    code, message = tcl(f"ctrl_figures::report_figures {CASES / case} {{{' '.join(SLACKS)}}}")
    assert code != 0
    assert words in message

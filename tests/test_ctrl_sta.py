import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "ctrl_figures.tcl"
BENCH = ROOT / "flow" / "ctrl_sta.tcl"
CASES = ROOT / "tests" / "cases" / "ctrl_sta"
SECTIONS = "setup_slow hold_slow setup_fast hold_fast"
KNOWN = {"setup_slow": "1.1614", "hold_slow": "0.2101", "setup_fast": "1.6552", "hold_fast": "0.0898"}


def path_slacks(case):
    """Reads one report with ctrl_figures::path_slacks and returns (exit code, dict or error)."""
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = (f"source {{{FIGURES}}}\n"
              f"if {{[catch {{ctrl_figures::path_slacks {{{CASES / case}}} {{{SECTIONS}}}}} result]}} "
              "{puts stderr $result; exit 1}\nputs $result\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    if done.returncode:
        return done.returncode, done.stderr.strip()
    words = done.stdout.split()
    return 0, dict(zip(words[::2], words[1::2]))


# known answers
@pytest.mark.parametrize("case", ["known.rpt", "known_swapped.rpt"])
def test_worst_path_of_each_section(case):
    # each section holds two paths, the worst one first in one case and last in the other
    assert path_slacks(case) == (0, KNOWN)


def test_negative_slack_is_the_worst():
    code, slacks = path_slacks("negative.rpt")
    assert code == 0
    assert slacks == dict(KNOWN, hold_fast="-0.0700")


# reports that must fail
@pytest.mark.parametrize("case, words", [
    ("absent.rpt", "is missing"),
    ("section_missing.rpt", "has no section hold_fast"),
    ("section_twice.rpt", "gives section hold_fast twice"),
    ("no_paths.rpt", "section hold_fast has no path"),
    ("unconstrained.rpt", "is unconstrained"),
    ("slack_missing.rpt", "has 0 slack lines"),
    ("garbled.rpt", "has 0 slack lines"),
    ("garbled_number.rpt", "not a finite time"),
    ("sign_mismatch.rpt", "marked MET"),
    ("wrong_corner.rpt", "is not at corner fast"),
])
def test_bad_report_fails(case, words):
    code, message = path_slacks(case)
    assert code != 0
    assert words in message


# the bench around the timer
@pytest.fixture
def fake_tools(tmp_path):
    """A make that does nothing and an openroad that writes a case report and prints a case log."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "make").write_text("#!/bin/sh\nexit 0\n")
    (bin_dir / "openroad").write_text(
        "#!/bin/sh\n[ -n \"$FAKE_REPORT\" ] && cp \"$FAKE_REPORT\" \"$CTRL_REPORT\"\ncat \"$FAKE_LOG\"\n"
        "exit \"${FAKE_STATUS:-0}\"\n")
    for tool in ("make", "openroad"):
        path = bin_dir / tool
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
               FLOW_HOME=os.environ.get("FLOW_HOME", "/unused"), PDK_ROOT=os.environ.get("PDK_ROOT", "/unused"),
               FAKE_REPORT=str(CASES / "known.rpt"), FAKE_LOG=str(CASES / "timer_known.log"))
    return env


def run_bench(env):
    return subprocess.run(["tclsh", str(BENCH)], capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def test_bench_prints_the_report_figures(fake_tools):
    done = run_bench(fake_tools)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [f"sim_{kind}_slack_{corner}_ns = {KNOWN[kind + '_' + corner]}"
                                        for kind, corner in (s.split("_") for s in SECTIONS.split())]


@pytest.mark.parametrize("change, words", [
    ({"FAKE_LOG": str(CASES / "timer_disagree.log")}, "the worst hold_fast path has slack 0.0898"),
    ({"FAKE_REPORT": ""}, "timing report"),
    ({"FAKE_STATUS": "1"}, "openroad failed"),
    ({"FAKE_REPORT": str(CASES / "garbled.rpt")}, "slack lines"),
])
def test_bench_fails_without_a_sound_report(fake_tools, change, words):
    done = run_bench(dict(fake_tools, **change))
    assert done.returncode != 0
    assert words in done.stderr
    assert "sim_" not in done.stdout


def test_bench_needs_the_flow():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = subprocess.run(["tclsh", str(BENCH)], capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr

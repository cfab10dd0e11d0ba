"""benches/bitcheck.py against hand-made logs with known answers."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bitcheck"


def run(checks, log, pat="0", vdd="1.2"):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bitcheck.py"), str(CASES / checks),
                           "--pat", pat, "--vdd", vdd, "--log", str(CASES / log)],
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = int(value)
    return done.returncode, values, done.stderr


def test_clean_log_has_no_errors():
    code, values, _ = run("three.checks", "clean.log")
    assert code == 0
    assert values == {"bit_errors": 0, "bits_checked": 1, "pre_errors": 0, "hold_errors": 0, "wake_errors": 0}


def test_inverse_pattern_flips_every_bit():
    code, values, _ = run("three.checks", "clean.log", pat="1")
    assert code == 0
    assert values["bit_errors"] == 3


def test_wrong_and_undecided_levels_count_by_kind():
    # the hold sample is a clean 0 where 1 is due, the wake sample sits mid-rail
    code, values, _ = run("three.checks", "wrong.log")
    assert code == 0
    assert values["hold_errors"] == 1 and values["wake_errors"] == 1 and values["pre_errors"] == 0
    assert values["bit_errors"] == 2


def test_threshold_follows_supply():
    # 1.19 V is a 1 on a 1.2 V supply and undecided on a 1.5 V one
    code, values, _ = run("three.checks", "clean.log", vdd="1.5")
    assert code == 0
    assert values["pre_errors"] == 1


def test_missing_sample_fails():
    code, _, error = run("three.checks", "short.log")
    assert code != 0 and "not measured" in error


def test_garbled_check_list_fails():
    code, _, error = run("garbled.checks", "clean.log")
    assert code != 0 and "expected 'measure kind 0|1'" in error


def test_missing_files_and_bad_arguments_fail():
    assert "cannot read" in run("absent.checks", "clean.log")[2]
    assert "cannot read" in run("three.checks", "absent.log")[2]
    assert run("three.checks", "clean.log", pat="2")[0] != 0
    assert run("three.checks", "clean.log", vdd="high")[0] != 0

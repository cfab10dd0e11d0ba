"""Runs the benches' post scripts as signoff would, and our Tcl procedures, and reads what they print."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_script(name, *files, env=None):
    done = subprocess.run([sys.executable, ROOT / "benches" / name, *map(str, files)], capture_output=True, text=True,
                          env=env, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {figure: float(value) for figure, value in figures.items()}, done.stderr


def tcl_sourced(path, script):
    """Runs Tcl with PATH sourced and returns what it printed. A Tcl error comes back as 'ERROR: ...'."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found on PATH")
    program = f"source {{{path}}}\nif {{[catch {{\n{script}\n}} message]}} {{ puts \"ERROR: $message\" }}\n"
    done = subprocess.run(["tclsh"], input=program, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()

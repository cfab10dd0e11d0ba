"""Runs one of the benches' post scripts as signoff would, and reads the figures it prints."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(name, *files, env=None):
    done = subprocess.run([sys.executable, ROOT / "benches" / name, *map(str, files)], capture_output=True, text=True,
                          env=env, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {figure: float(value) for figure, value in figures.items()}, done.stderr

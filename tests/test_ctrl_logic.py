import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "ctrl_logic.tcl"


def figure_of(text, name):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = (f"set argv0 {{}}\nsource {{{RUNNER}}}\n"
              f"if {{[catch {{figure_of [read stdin] {name}}} result]}} {{puts stderr $result; exit 1}}\nputs $result\n")
    script_file = Path(os.environ.get("TMPDIR", "/tmp")) / f"figure_of_{os.getpid()}.tcl"
    script_file.write_text(script)
    try:
        done = subprocess.run(["tclsh", str(script_file)], input=text, capture_output=True, text=True, timeout=30)
    finally:
        script_file.unlink()
    return done.returncode, (done.stdout if done.returncode == 0 else done.stderr).strip()


def test_figure_known_answer():
    assert figure_of("edges 880\nfailures = 3\n$finish called\n", "failures") == (0, "3")


@pytest.mark.parametrize("text", [
    "edges 880\n",
    "failures = 1\nfailures = 0\n",
    "failures = 2.5\n",
    "failures = -1\n",
    "failures = x\n",
    "  failures = 0 extra\n",
])
def test_missing_or_garbled_figure_fails(text):
    assert figure_of(text, "failures")[0] != 0


@pytest.fixture
def fake_tools(tmp_path):
    """iverilog that writes an empty image, and a vvp whose output and exit code the test sets."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "iverilog").write_text(
        "#!/bin/sh\nwhile [ $# -gt 0 ]; do if [ \"$1\" = -o ]; then : > \"$2\"; fi; shift; done\n")
    (bin_dir / "vvp").write_text(
        "#!/bin/sh\ncat \"$FAKE_VVP_OUTPUT\"\nexit \"${FAKE_VVP_STATUS:-0}\"\n")
    for tool in ("iverilog", "vvp"):
        path = bin_dir / tool
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    output = tmp_path / "vvp.out"
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", FAKE_VVP_OUTPUT=str(output),
               SIGNOFF_DIR=str(tmp_path / "run"))
    return env, output


def run_bench(bench, env):
    return subprocess.run(["tclsh", str(RUNNER), bench], capture_output=True, text=True, env=env, cwd=ROOT,
                          timeout=60)


def test_reset_figure_is_the_sum_over_its_four_runs(fake_tools):
    env, output = fake_tools
    output.write_text("samples = 14\nunknown_outputs = 2\n")
    done = run_bench("ctrl_reset", env)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "unknown_outputs = 8"


def test_bench_figure_passed_on(fake_tools):
    env, output = fake_tools
    output.write_text("FAIL something\nfailures = 5\n")
    done = run_bench("ctrl_bench", env)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "failures = 5"
    assert "rtl: FAIL something" in done.stdout


@pytest.mark.parametrize("text, status", [("failures = 0\n", 1), ("ctrl_bench: ran past 1 ms\n", 0), ("", 0)])
def test_crashed_or_silent_simulation_fails(fake_tools, text, status):
    env, output = fake_tools
    output.write_text(text)
    env["FAKE_VVP_STATUS"] = str(status)
    done = run_bench("ctrl_bench", env)
    assert done.returncode != 0
    assert "failures = " not in done.stdout


def test_unknown_bench_fails():
    done = subprocess.run(["tclsh", str(RUNNER), "ctrl_nothing"], capture_output=True, text=True, cwd=ROOT,
                          timeout=30)
    assert done.returncode != 0
    assert "usage" in done.stderr

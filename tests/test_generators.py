"""The scripts that type out the array, the tops and the bench inputs."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def tcl(script, *arguments, cwd=ROOT):
    return subprocess.run(["tclsh", str(ROOT / script), *map(str, arguments)], capture_output=True, text=True, cwd=cwd)


def instances(path, model):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X") and line.split()[-1] == model]


def test_array_has_every_cell_and_its_ring(tmp_path):
    output = tmp_path / "array.spice"
    assert tcl("cells/array.tcl", output).returncode == 0
    cells = instances(output, "bitcell")
    assert len(cells) == 18 * 18
    real = [words for words in cells if re.fullmatch(r"X\d+_\d+", words[0])]
    assert len(real) == 256
    # every real cell sits on its own row's wordline and its own column's bitlines
    for name, bl, blb, wl, *_ in real:
        row, column = name[1:].split("_")
        assert (bl, blb, wl) == (f"BL{column}", f"BLB{column}", f"WL{row}")
    # dummies never open
    assert all(words[3] == "VSS" for words in cells if words not in real)


def test_committed_array_matches_its_generator(tmp_path):
    output = tmp_path / "array.spice"
    tcl("cells/array.tcl", output)
    assert output.read_text() == (ROOT / "cells" / "array.spice").read_text()


def test_critical_top_has_row_and_column_15():
    cells = instances(ROOT / "macro" / "bailrail_crit.spice", "bitcell")
    assert len(cells) == 31
    for name, bl, blb, wl, *_ in cells:
        row, column = name[1:].split("_")
        assert row == "15" or column == "15"
        assert (bl, wl) == (f"BL{column}", f"WL{row}")


def test_stimulus_samples_only_real_cells():
    checks = (ROOT / "benches" / "stim" / "pattern_crit.checks").read_text().splitlines()
    wake = [line for line in checks if " wake " in line]
    assert len(wake) == 31
    full = (ROOT / "benches" / "stim" / "pattern_full.checks").read_text().splitlines()
    assert len([line for line in full if " wake " in line]) == 256


def sample_kinds(name):
    lines = (ROOT / "benches" / "stim" / f"{name}.checks").read_text().splitlines()
    return [line.split()[1] for line in lines if not line.startswith("#")]


def test_access_sequences_run_on_the_critical_netlist():
    # reads of rows 0 and 1 each followed by a write, and write 8 then read 9, on column 15's cells
    crit = sample_kinds("pattern_crit")
    assert crit.count("pre") == 3
    assert crit.count("hold") == 3 + 16
    full = sample_kinds("pattern_full")
    assert "pre" not in full
    assert full.count("hold") == 16


def test_bad_arguments_fail_clearly(tmp_path):
    done = tcl("benches/stimulus.tcl", "noprogram", cwd=tmp_path)
    assert done.returncode != 0 and "no program named 'noprogram'" in done.stderr
    done = tcl("cells/array.tcl", "one", "two")
    assert done.returncode != 0 and "usage" in done.stderr
    done = tcl("macro/tops.tcl", "extra")
    assert done.returncode != 0 and "usage" in done.stderr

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
    replicas = instances(output, "bitcell_replica")
    assert len(cells) == 18 * 18 - len(replicas)
    # every cell of the left dummy column holds 0 on RBL, and the ones at its bottom open on WLR
    assert [words[:3] for words in replicas] == [["XDL_B", "RBL", "VDDA"]] + [[f"XDL_{row}", "RBL", "VDDA"] for row in range(17)]
    on_wlr = [words[0] for words in replicas if words[3] == "WLR"]
    assert on_wlr == [f"XDL_{row}" for row in range(len(on_wlr))]
    assert 1 <= len(on_wlr) <= 16
    assert all(words[3] == "VSS" for words in replicas if words[0] not in on_wlr)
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


def test_critical_top_takes_the_extracted_section():
    top = ROOT / "macro" / "bailrail_crit.spice"
    text = top.read_text()
    assert ".include ../build/crit/array_crit.spice" in text.splitlines()
    arrays = instances(top, "array_crit")
    assert len(arrays) == 1
    assert arrays[0][1:-1] == [f"BL{i}" for i in range(16)] + [f"BLB{i}" for i in range(16)] + \
        [f"WL{i}" for i in range(16)] + ["RBL", "WLR", "VDDA", "VSS"]
    # no typed load on an array line
    assert not instances(top, "bitcell")
    assert not re.search(r"^X\S+ (BLB?|WL)\d+ VSS cparasitic|^X\S+ VDDA VSS cparasitic", text, re.MULTILINE)


def test_replica_cell_is_the_bitcell_with_qb_on_vdda():
    text = (ROOT / "cells" / "array.spice").read_text()
    replica = text.split(".subckt bitcell_replica BL BLB WL VDDA VSS\n")[1].split(".ends")[0].split("\n")
    cell = (ROOT / "cells" / "bitcell.spice").read_text()
    devices = [line.split() for line in cell.splitlines() if line.startswith("X")]
    assert [line.split() for line in replica if line] == [[("VDDA" if word == "QB" else word) for word in words]
                                                          for words in devices]


def test_bitcell_without_its_subcircuit_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    for name in ("array.tcl", "loads.tcl"):
        (tmp_path / "cells" / name).write_text((ROOT / "cells" / name).read_text())
    (tmp_path / "cells" / "bitcell.spice").write_text("* nothing here\n")
    done = subprocess.run(["tclsh", str(tmp_path / "cells" / "array.tcl"), str(tmp_path / "array.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no bitcell subcircuit" in done.stderr
    assert not (tmp_path / "array.spice").exists()


def split_lines(name):
    lines = (ROOT / "benches" / "stim" / f"{name}.inc").read_text().splitlines()
    return {m[1]: m[2] for m in (re.match(r"\.meas tran (\w+) (.*)$", line) for line in lines) if m}


def test_split_follows_the_stored_bit_on_each_read_of_row_15():
    # access reads row 15 from the inverse pattern, the pattern and the inverse again; bit 15 of
    # row 15 is 0 in the pattern, so a stored 1 (BLB low) reads positive at pat 0 on the first read
    measures = split_lines("access")
    splits = [measures[f"r15_{index}_split_mv"] for index in (1, 2, 3)]
    assert splits[0] == "param='(r15_1_bl-r15_1_blb)*(1-2*pat)*1000'"
    assert splits[1] == "param='(r15_2_bl-r15_2_blb)*(2*pat-1)*1000'"
    assert splits[2] == "param='(r15_3_bl-r15_3_blb)*(1-2*pat)*1000'"
    assert measures["r15_2_bl"] == "find v(xdut.bl15) when v(xdut.sae)='vsup/2' rise=1 td=64n"
    assert measures["r15_2_wl_rise"] == "when v(xdut.wl15)='vsup/2' rise=1 td=59n"
    assert measures["r15_2_wl_fall"] == "when v(xdut.wl15)='vsup/2' fall=1 td=59n"
    assert measures["split_sae_mv"] == "param='min(min(r15_1_split_mv,r15_2_split_mv),r15_3_split_mv)'"
    assert measures["wl_read_ns"] == "param='max(max(r15_1_wl_ns,r15_2_wl_ns),r15_3_wl_ns)'"


def test_pattern_crit_measures_both_reads_of_row_15():
    measures = split_lines("pattern_crit")
    assert measures["split_sae_mv"] == "param='min(r15_1_split_mv,r15_2_split_mv)'"
    assert measures["wl_read_ns"] == "param='max(r15_1_wl_ns,r15_2_wl_ns)'"
    # row 15 holds the pattern at both reads
    assert measures["r15_1_split_mv"].endswith("*(2*pat-1)*1000'")
    assert measures["r15_2_split_mv"].endswith("*(2*pat-1)*1000'")
    assert "split_sae_mv" not in split_lines("pattern_full") and "split_sae_mv" not in split_lines("wake")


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
    # reads of rows 0 and 1 each followed by a write, and write 8 then read 9, on column 15's
    # cells, then all of row 15 read into the sleep edge, whose Q takes no hold sample
    crit = sample_kinds("pattern_crit")
    assert crit.count("pre") == 3 + 16
    assert crit.count("hold") == 2 + 16
    full = sample_kinds("pattern_full")
    assert "pre" not in full
    assert full.count("hold") == 16


def test_macro_programs_run_at_the_default_tolerance():
    # every stretch of every program runs at ngspice's default trtol, so no stimulus sets one
    for path in (ROOT / "benches" / "stim").glob("*.inc"):
        text = path.read_text()
        assert "option trtol" not in text and "stop when" not in text, path.name
    for name in ("pattern_full", "active"):
        lines = (ROOT / "benches" / "stim" / f"{name}.inc").read_text().splitlines()
        start = lines.index(".control")
        assert lines[start + 1] == "run"
        assert lines.index(".endc") > start + 2


def test_benches_run_in_control_measure_there():
    # ngspice takes a deck's .meas at the first pause, before the samples exist
    for name in ("pattern_full", "active"):
        stimulus = (ROOT / "benches" / "stim" / f"{name}.inc").read_text()
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        assert ".control" in stimulus
        assert not re.search(r"^\.meas", stimulus + deck, re.MULTILINE | re.IGNORECASE)
        assert re.search(r"^quit\n\.endc\n\.end\n?$", deck, re.MULTILINE)
        assert "trtol" not in deck
    for name in ("pattern_crit", "wake", "access", "retention"):
        assert ".control" not in (ROOT / "benches" / "stim" / f"{name}.inc").read_text()


def test_bad_arguments_fail_clearly(tmp_path):
    done = tcl("benches/stimulus.tcl", "noprogram", cwd=tmp_path)
    assert done.returncode != 0 and "no program named 'noprogram'" in done.stderr
    done = tcl("cells/array.tcl", "one", "two")
    assert done.returncode != 0 and "usage" in done.stderr
    done = tcl("macro/tops.tcl", "extra")
    assert done.returncode != 0 and "usage" in done.stderr


def clock_points(name):
    stimulus = (ROOT / "benches" / "stim" / f"{name}.inc").read_text()
    pwl = re.search(r"^VCLK \S+ 0 PWL\((.*)\)$", stimulus, re.MULTILINE).group(1).split()
    return [(float(pwl[i].rstrip("n")), pwl[i + 1]) for i in range(0, len(pwl), 2)]


def test_clock_high_read_is_sampled_after_its_falling_edge():
    # the second read's rising edge is at 60 ns and the clock is held high 1 us after it
    points = clock_points("clock_high")
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == "0" and before != "0"]
    held = [time for time in falls if time > 60]
    assert held[0] == 1065.1
    stimulus = (ROOT / "benches" / "stim" / "clock_high.inc").read_text()
    # every bit of the held read is sampled 4.5 ns after the held high phase, none before it
    assert re.search(r"meas tran s2_15 find v\(Q15\) at=1069.5n", stimulus)
    assert not re.search(r"meas tran s2_\d+ find v\(Q\d+\) at=69.5n", stimulus)


def test_clock_high_column_leaks_against_row_15():
    stimulus = (ROOT / "benches" / "stim" / "clock_high.inc").read_text()
    states = dict(re.findall(r"v\(xdut\.xarr\.x(\d+)_15_q\)=\{vret\*(pat|\(1-pat\))\}", stimulus))
    assert len(states) == 16
    # at pat 0 row 15 holds 1 and the other 15 rows hold 0 in column 15
    assert states.pop("15") == "(1-pat)"
    assert set(states.values()) == {"pat"}
    checks = (ROOT / "benches" / "stim" / "clock_high.checks").read_text().splitlines()
    assert "s0_15 pre 1" in checks and "s2_15 pre 1" in checks
    # the rest of row 15 keeps the inverse checkerboard
    assert "s0_14 pre 0" in checks and "s0_13 pre 1" in checks

"""The critical section written from an extracted array (cells/crit_section.tcl)."""

import re
import subprocess
from pathlib import Path

import pytest

from scripts import tcl_sourced

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crit_section"
SCRIPT = ROOT / "cells" / "crit_section.tcl"
KEEP = "{row 1} {column 1}"


def section(tmp_path, netlist, keep=KEEP, nets=("BL0", "BLB0", "VDDA", "WL1")):
    output = tmp_path / "crit" / "array_crit.spice"
    arguments = ["tclsh", str(SCRIPT)] + (["-keep", keep] if keep is not None else [])
    done = subprocess.run(arguments + [str(netlist), str(output), *nets], capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, output, figures


def logical_lines(path):
    return re.sub(r"\n\+", " ", path.read_text()).splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def capacitors(lines):
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("C")}


def test_kept_cells_keep_their_six_devices(tmp_path):
    done, output, figures = section(tmp_path, CASES / "small.spice")
    assert done.returncode == 0, done.stderr
    extracted = devices(logical_lines(CASES / "small.spice"))
    written = devices(output.read_text().splitlines())
    for cell in ("1_0", "1_1", "0_1"):
        own = [name for name, line in extracted.items() if {f"x{cell}_q", f"x{cell}_qb"} & set(line.split())]
        assert len(own) == 6
        for name in own:
            assert written[name] == extracted[name]
    assert figures["kept_cells"] == 3 and figures["kept_devices"] == 18


def test_lumped_cells_keep_their_access_devices_on_vss(tmp_path):
    done, output, figures = section(tmp_path, CASES / "small.spice")
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    written = devices(text.splitlines())
    # cell 0_0 and the dummies: access devices only, storage side on VSS
    assert written["X0"] == "X0 VSS WL0 BL0 VSS sg13_lv_nmos w=0.22u l=0.13u"
    assert written["X1"] == "X1 BLB0 WL0 VSS VSS sg13_lv_nmos w=0.22u l=0.13u"
    assert written["X24"] == "X24 VSS VSS BL0 VSS sg13_lv_nmos w=0.22u l=0.13u"
    assert written["X31"] == "X31 BLB1 VSS VSS VSS sg13_lv_nmos w=0.22u l=0.13u"
    for name in ("X2", "X3", "X4", "X5", "X26", "X27", "X28", "X29", "X32", "X35"):
        assert name not in written
    assert not re.search(r"x0_0_q|xdt_\d_q", text)
    assert len(written) == 18 + 6
    assert (figures["lumped_cells"], figures["lumped_access_devices"], figures["removed_devices"]) == (3, 6, 12)
    assert re.search(r"^\.subckt array_crit BL0 BL1 BLB0 BLB1 WL0 WL1 VDDA VSS$", text, re.MULTILINE)
    assert text.rstrip().endswith(".ends array_crit")


def test_capacitors_follow_the_ties(tmp_path):
    done, output, figures = section(tmp_path, CASES / "small.spice")
    assert done.returncode == 0, done.stderr
    written = capacitors(output.read_text().splitlines())
    assert written["Cw1"] == ["BL0", "VSS", "0.5f"]
    assert written["Cw2"] == ["BL0", "x1_0_q", "0.25f"]
    assert written["Cw3"] == ["BL0", "BL1", "0.125f"]
    assert written["Cw7"] == ["VSS", "VDDA", "0.7f"]
    assert written["Cw8"] == ["WL0", "x0_1_q", "0.4f"]
    assert written["Cw10"] == ["VSS", "BLB0", "60a"]
    assert written["Cw11"] == ["x1_0_q", "x1_0_qb", "0.33f"]
    # both ends on VSS once cell 0_0 is tied
    assert "Cw4" not in written and "Cw5" not in written
    # VDDA is switched by the headers, so its capacitance to VSS stays
    assert written["Cw6"] == ["VDDA", "VSS", "10f"]
    assert (figures["capacitors"], figures["dropped_capacitors"]) == (10, 2)
    assert figures["BL0_cap_ff"] == pytest.approx(2.875, abs=1e-3)
    assert figures["BLB0_cap_ff"] == pytest.approx(0.06, abs=1e-3)
    assert figures["VDDA_cap_ff"] == pytest.approx(10.7, abs=1e-3)
    assert figures["WL1_cap_ff"] == pytest.approx(0.15, abs=1e-3)


def test_single_cells_and_dummy_rows_can_be_kept(tmp_path):
    done, output, figures = section(tmp_path, CASES / "small.spice", keep="{cell 0_0} {row dt}")
    assert done.returncode == 0, done.stderr
    assert figures["kept_cells"] == 3 and figures["lumped_cells"] == 3
    written = capacitors(output.read_text().splitlines())
    assert written["Cw4"] == ["x0_0_q", "x0_0_qb", "0.3f"]
    assert written["Cw2"] == ["BL0", "VSS", "0.25f"]
    assert "Cw11" not in written


def failure(tmp_path, netlist, keep=KEEP):
    done, output, figures = section(tmp_path, netlist, keep=keep)
    assert done.returncode != 0 and figures == {}
    assert not output.exists() and not output.with_name(output.name + ".tmp").exists()
    return done.stderr


def test_missing_netlist_fails(tmp_path):
    assert "no netlist" in failure(tmp_path, CASES / "nothing.spice")


def test_garbled_lines_fail(tmp_path):
    assert "unreadable value" in failure(tmp_path, CASES / "garbled_value.spice")
    assert "fewer than four terminals" in failure(tmp_path, CASES / "truncated.spice")


def test_netlist_without_array_fails(tmp_path):
    assert "no subcircuit array" in failure(tmp_path, CASES / "no_array.spice")


def test_missing_kept_cell_fails(tmp_path):
    assert "kept cell 15_0" in failure(tmp_path, CASES / "small.spice", keep=None)
    assert "kept cell 3_3" in failure(tmp_path, CASES / "small.spice", keep="{row 1} {cell 3_3}")
    assert "kept column dl" in failure(tmp_path, CASES / "small.spice", keep="{column dl}")


def test_unknown_devices_fail(tmp_path):
    assert "unknown device sg13_hv_pmos" in failure(tmp_path, CASES / "unknown_device.spice")
    assert "cannot classify X8" in failure(tmp_path, CASES / "unclassified.spice")


def test_default_list_keeps_row_and_column_15():
    kept = tcl_sourced(SCRIPT, "puts [lmap cell {{15 0} {15 15} {0 15} {3 3} {14 14}} {crit::keeps_cell {*}$cell}]")
    assert kept == "1 1 1 0 0"


def test_default_list_keeps_the_replica_column_only():
    kept = tcl_sourced(SCRIPT, "puts [lmap cell {dl_0 dl_b dl_16 dr_0 db_15 dt_15} {crit::keeps_dummy $cell}]")
    assert kept == "1 1 1 0 0 0"


REPLICA_NETS = ("RBL", "WLR", "BL0", "VDDA")


def test_replica_cell_is_kept_with_its_shorted_access_device(tmp_path):
    netlist = CASES / "replica.spice"
    done, output, figures = section(tmp_path, netlist, keep="{row 1} {column dl}", nets=REPLICA_NETS)
    assert done.returncode == 0, done.stderr
    extracted = devices(logical_lines(netlist))
    written = devices(output.read_text().splitlines())
    for name in ("X24", "X25", "X26", "X27", "X28", "X29", "X30", "X35"):
        assert written[name] == extracted[name]
    assert (figures["replica_cells"], figures["shorted_devices"]) == (1, 1)
    assert (figures["kept_cells"], figures["kept_devices"]) == (4, 6 * 4 - 1)
    assert figures["RBL_cap_ff"] == pytest.approx(1.8, abs=1e-3)
    assert figures["WLR_cap_ff"] == pytest.approx(0.8, abs=1e-3)


def test_lumped_replica_cell_keeps_its_read_path_on_vss(tmp_path):
    done, output, figures = section(tmp_path, CASES / "replica.spice", keep="{row 1}", nets=REPLICA_NETS)
    assert done.returncode == 0, done.stderr
    written = devices(output.read_text().splitlines())
    assert written["X24"] == "X24 VSS WLR RBL VSS sg13_lv_nmos w=0.22u l=0.13u"
    assert written["X30"] == "X30 VSS VSS RBL VSS sg13_lv_nmos w=0.22u l=0.13u"
    # the far access device touches no storage node and stays as it was
    assert written["X29"] == "X29 VDDA WLR VDDA VSS sg13_lv_nmos w=0.22u l=0.13u"
    for name in ("X25", "X26", "X27", "X28"):
        assert name not in written
    assert written["X31"] == "X31 VDDA VSS VSS VSS sg13_lv_nmos w=0.22u l=0.13u"
    assert (figures["lumped_cells"], figures["lumped_access_devices"]) == (4, 7)


def edited_case(tmp_path, drop=(), add=()):
    lines = [line for line in (CASES / "replica.spice").read_text().splitlines() if line.split()[:1] not in [[n] for n in drop]]
    ends = lines.index(".ends array")
    path = tmp_path / "edited.spice"
    path.write_text("\n".join(lines[:ends] + list(add) + lines[ends:]) + "\n")
    return path


def test_replica_cell_without_its_pull_down_fails(tmp_path):
    stderr = failure(tmp_path, edited_case(tmp_path, drop=["X26"]), keep="{column dl}")
    assert "replica cell dl_0 has 1 pulldown devices, 2 expected" in stderr


def test_shorted_device_beside_no_replica_cell_fails(tmp_path):
    stray = "X36 VDDA WL1 VDDA VSS sg13_lv_nmos w=0.22u l=0.13u"
    stderr = failure(tmp_path, edited_case(tmp_path, add=[stray]), keep="{column dl}")
    assert "2 devices with a shorted channel for 1 replica cells" in stderr


def test_critical_benches_reach_the_kept_cells():
    # needs make all, which writes the section from the extraction
    written = ROOT / "build" / "crit" / "array_crit.spice"
    assert written.exists(), "build/crit/array_crit.spice is missing: run make all"
    nets = set()
    for line in written.read_text().splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:5])
    replicas = len(re.findall(r"^X\S+ .* bitcell_replica$", (ROOT / "cells" / "array.spice").read_text(), re.MULTILINE))
    assert replicas > 0
    for name in ("access", "pattern_crit", "wake"):
        stimulus = (ROOT / "benches" / "stim" / f"{name}.inc").read_text()
        nodes = re.findall(r"v\(xdut\.xarr\.(x\w+)\)", stimulus)
        # row and column 15 with both nodes, the replica column's dummies with both and its replica
        # cells with Q alone
        assert len(nodes) == 62 + (18 - replicas) * 2 + replicas
        assert set(nodes) <= nets

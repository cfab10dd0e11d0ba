"""The metered top and the breakdown of supply current by block (benches/power_breakdown.tcl)."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power_breakdown"
SCRIPT = ROOT / "benches" / "power_breakdown.tcl"


def run(*arguments):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def figures(log, vsup=1.2):
    done = run("figures", log, vsup)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def meter(tmp_path, top, subckt="small"):
    output = tmp_path / "power" / "metered.spice"
    measures = tmp_path / "power" / "meters.inc"
    done = run("meter", top, subckt, output, measures, "xdut", "write", "read")
    return done, output, measures


def instance_lines(path):
    return {line.split()[0]: line.split() for line in path.read_text().splitlines() if line.startswith("X")}


def sources(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("Vmeter")]


def test_every_rail_pin_gets_its_own_meter(tmp_path):
    done, output, _ = meter(tmp_path, CASES / "top.spice")
    assert done.returncode == 0, done.stderr
    lines = instance_lines(output)
    assert lines["XPRE0"] == "XPRE0 BL0 BLB0 PRE_N VDDA__XPRE0 precharge".split()
    # continuation joined, both supplies and ground metered, signals left alone
    assert lines["XSA0"] == "XSA0 BL0 BLB0 SAE Q0 VDDP__XSA0 VDD__XSA0 VSS__XSA0 senseamp".split()
    assert lines["XW1"] == "XW1 PRE_N VSS__XW1 cparasitic c=13.70f".split()
    # the headers keep the rails they feed, and are metered on the rest
    assert lines["XHDR"] == "XHDR VDD__XHDR VDDL__XHDR VRET__XHDR VDDA VDDP VDDC RET PON VSS__XHDR headers".split()
    metered = {(words[0], words[1], words[2]) for words in sources(output)}
    assert ("Vmeter__XSA0__VDDP", "VDDP", "VDDP__XSA0") in metered
    assert ("Vmeter__XHDR__VDD", "VDD", "VDD__XHDR") in metered
    assert all(words[3] == "0" for words in sources(output))
    assert len(metered) == 15
    # the supply pins keep a path to VSS besides their meters
    ties = [line.split() for line in output.read_text().splitlines() if line.startswith("Rtie")]
    assert sorted(ties) == sorted([f"Rtie__{rail} {rail} VSS 1e15".split() for rail in ("VDD", "VDDL", "VRET")])
    # another subcircuit in the file is copied unmetered
    assert "XIN A VDDA inv" in output.read_text()


def test_includes_follow_the_copy(tmp_path):
    _, output, _ = meter(tmp_path, CASES / "top.spice")
    include = [line for line in output.read_text().splitlines() if line.startswith(".include")]
    assert len(include) == 1
    target = (output.parent / include[0].split()[1]).resolve()
    assert target == (CASES / ".." / "models" / "controller.spice").resolve()


def test_measures_name_what_the_table_reads(tmp_path):
    _, output, measures = meter(tmp_path, CASES / "top.spice")
    text = measures.read_text()
    names = re.findall(r"^meas tran (\S+) avg i\((\S+)\) from=\$&t_(\w+) to=\$&t_(\w+)_end$", text, re.MULTILINE)
    assert len(names) == 2 * len(sources(output))
    assert {window for _, _, window, _ in names} == {"write", "read"}
    assert all(start == end for _, _, start, end in names)
    assert ("write__xsa0__senseamp__vdd", "v.xdut.vmeter__xsa0__vdd", "write", "write") in names
    saved = set(re.findall(r"i\(v\.xdut\.\S+?\)", " ".join(line for line in text.splitlines() if line.startswith(".save"))))
    assert saved == {f"i({current})" for _, current, _, _ in names}

    # a log printed under those names reads back
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = 1e-6\n" for name, *_ in names))
    values = figures(log)
    assert values["write_senseamp_uw"] == pytest.approx(1.2)
    assert values["read_q_stage_uw"] == pytest.approx(1.2)


def test_known_currents_land_in_their_blocks():
    values = figures(CASES / "known.log")
    write = {name[len("write_"):]: value for name, value in values.items() if name.startswith("write_")}
    read = {name[len("read_"):]: value for name, value in values.items() if name.startswith("read_")}
    assert write["precharge_uw"] == pytest.approx(36.0, rel=1e-3)
    assert read["precharge_uw"] == pytest.approx(72.0, rel=1e-3)
    assert write["senseamp_uw"] == pytest.approx(48.0, rel=1e-3)
    assert read["senseamp_uw"] == pytest.approx(120.0, rel=1e-3)
    assert read["replica_uw"] == pytest.approx(12.0, rel=1e-3)
    assert read["q_stage_uw"] == pytest.approx(7.2, rel=1e-3)
    assert read["rowdec_uw"] == pytest.approx(19.2, rel=1e-3)
    assert read["cells_uw"] == pytest.approx(4.8, rel=1e-3)
    assert write["writedrv_uw"] == pytest.approx(0.0, abs=1e-9)
    # the headers keep what they take in less what they hand on
    assert write["headers_uw"] == pytest.approx(6.0012, rel=1e-3)
    assert read["headers_uw"] == pytest.approx(9.5976, rel=1e-3)
    # the controller is VDDL, with the VDDC header's loss
    assert write["controller_uw"] == pytest.approx(12.6, rel=1e-3)
    assert read["controller_uw"] == pytest.approx(8.4, rel=1e-3)
    # an unknown block keeps its own name
    assert read["replica_column_uw"] == pytest.approx(2.4, rel=1e-3)
    assert write["macro_uw"] == pytest.approx(122.4012, rel=1e-4)
    assert read["macro_uw"] == pytest.approx(247.1976, rel=1e-4)
    assert write["vdd_ua"] == pytest.approx(102.0, rel=1e-4)
    assert read["vret_ua"] == pytest.approx(-0.002, rel=1e-3)
    assert write["vdda_ua"] == pytest.approx(35.0, rel=1e-4)
    assert read["vddp_ua"] == pytest.approx(126.0, rel=1e-4)
    assert read["vddl_ua"] == pytest.approx(7.0, rel=1e-4)


def test_power_scales_with_the_supply():
    assert figures(CASES / "known.log", 0.6)["read_precharge_uw"] == pytest.approx(36.0, rel=1e-3)


def test_table_lists_ground_current_and_the_controller_last():
    done = run("table", CASES / "known.log", 1.2)
    assert done.returncode == 0, done.stderr
    rows = [line for line in done.stdout.splitlines() if line.startswith("| ")]
    assert rows[0] == "| block | rail | write uW | write VSS uA | read uW | read VSS uA |"
    body = [row for row in rows if "controller" in row or "write drivers" in row or "macro" in row]
    assert body[0] == "| write drivers | VSS only | 0.0 | 25.0 | 0.0 | 0.1 |"
    assert body[1].startswith("| controller (VDDL) |")
    assert body[2] == "| macro, controller left out | VDD, VRET | 122.4 | | 247.2 | |"


@pytest.mark.parametrize("case, message", [
    ("garbled.log", "not a number"),
    ("missing_meter.log", "different meters"),
    ("three_parts.log", "not window, instance"),
    ("no_meters.log", "no meter"),
    ("no_feeder.log", "instances of headers"),
    ("absent.log", "cannot read"),
])
def test_bad_logs_fail(case, message):
    done = run("table", CASES / case, 1.2)
    assert done.returncode != 0
    assert message in done.stderr


@pytest.mark.parametrize("case, subckt, message", [
    ("device_on_rail.spice", "small", "only instances are metered"),
    ("fed_port.spice", "small", "is a port of small"),
    ("top.spice", "absent", "no .subckt absent"),
])
def test_tops_that_cannot_be_metered_fail(tmp_path, case, subckt, message):
    done, output, _ = meter(tmp_path, CASES / case, subckt)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_bad_supply_fails():
    done = run("figures", CASES / "known.log", "1.2V")
    assert done.returncode != 0
    assert "not a voltage" in done.stderr

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wire_loads"


def loads(netlist, *nets):
    done = subprocess.run(["tclsh", ROOT / "layout" / "wire_loads.tcl", str(netlist), *nets], capture_output=True,
                          text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_known_sums_on_either_terminal():
    code, figures, _ = loads(CASES / "small.spice", "A", "B")
    assert code == 0
    assert figures["A_wire_ff"] == pytest.approx(4.5015, abs=0.001)
    assert figures["B_wire_ff"] == pytest.approx(2.5015, abs=0.001)


def test_order_of_nets_does_not_matter():
    _, first, _ = loads(CASES / "small.spice", "A", "B")
    _, second, _ = loads(CASES / "small.spice", "B", "A")
    assert first == second


def test_missing_netlist_fails():
    code, figures, message = loads(CASES / "nothing.spice", "A")
    assert code == 2 and figures == {}
    assert "no netlist" in message


def test_unreadable_value_fails():
    code, figures, message = loads(CASES / "garbled.spice", "A")
    assert code == 2 and figures == {}
    assert "unreadable value" in message


def test_netlist_without_capacitors_fails():
    code, figures, message = loads(CASES / "devices_only.spice", "A")
    assert code == 2 and figures == {}


def test_unknown_net_fails():
    code, figures, message = loads(CASES / "small.spice", "A", "WL9")
    assert code == 2
    assert "no capacitor on WL9" in message

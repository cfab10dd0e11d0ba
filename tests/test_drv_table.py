"""The DRV statistics typed from the drv bench into model/drv_mismatch.txt."""

from pathlib import Path

import pytest
from scripts import tcl_sourced

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "drv_table.tcl"
HEADER = "row,where,value,unit,netlist"


def tcl(script):
    return tcl_sourced(SCRIPT, script)


def table(path, values, corner="tt", header=HEADER, extra=()):
    rows = [f"drv_worst,{corner} temp=85 sample {sample},{value},mV,configured" for sample, value in values]
    path.write_text("\n".join([header, *extra, *rows]) + "\n")
    return path


def read(path, corner="tt"):
    return tcl(f"puts [drvtable::values {{{path}}} {corner}]")


def numbers(text):
    return [float(word) for word in text.split()]


def test_known_statistics():
    mean, sigma, worst = numbers(tcl("puts [drvtable::statistics [lmap i [lrepeat 40 0] {incr n}]]"))
    assert mean == pytest.approx(20.5, abs=1e-12)
    # sample sigma of 1 to 40, not the population sigma of 11.5434
    assert sigma == pytest.approx(11.690452, abs=1e-6)
    assert worst == 40


@pytest.mark.parametrize("values", [[130.5, 90.0, 88.25], [88.25, 90.0, 130.5]])
def test_worst_in_both_orders(values):
    assert numbers(tcl(f"puts [drvtable::statistics {{{' '.join(map(str, values))}}}]"))[2] == 130.5


def test_one_value_has_no_sigma():
    assert "at least two values" in tcl("puts [drvtable::statistics {100}]")


def test_samples_come_back_in_sample_order(tmp_path):
    values = [(sample, 50 + sample) for sample in range(40, 0, -1)]
    path = table(tmp_path / "values.csv", values, extra=["hold_snm,tt vret=0.52 sample 1,99,mV,configured"])
    assert numbers(read(path)) == [50 + sample for sample in range(1, 41)]


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:39], "39 samples of tt, expected 40"),
    (lambda rows: rows + [(40, 80.0)], "sample 40 appears twice"),
    (lambda rows: rows[:5] + [(6, "n/a")] + rows[6:], "'n/a mV' is not a DRV in mV"),
])
def test_bad_tables_fail(tmp_path, change, message):
    rows = change([(sample, 80.0 + sample) for sample in range(1, 41)])
    out = read(table(tmp_path / "values.csv", rows))
    assert out.startswith("ERROR") and message in out


def test_wrong_corner_or_temperature_fails(tmp_path):
    rows = [(sample, 80.0) for sample in range(1, 41)]
    assert "is not a sample of ss_cold at 85 C" in read(table(tmp_path / "tt.csv", rows), "ss_cold")
    cold = tmp_path / "cold.csv"
    cold.write_text(HEADER + "\n" + "\n".join(
        f"drv_worst,tt temp=27 sample {sample},80,mV,configured" for sample in range(1, 41)) + "\n")
    assert "is not a sample of tt at 85 C" in read(cold)


def test_missing_or_foreign_file_fails(tmp_path):
    assert "no such file" in read(tmp_path / "missing.csv")
    rows = [(sample, 80.0) for sample in range(1, 41)]
    assert "not a values table of signoff" in read(table(tmp_path / "other.csv", rows, header="a,b,c"))
    short = tmp_path / "short.csv"
    short.write_text(HEADER + "\ndrv_worst,tt temp=85 sample 1,80\n")
    assert "short.csv:2: expected five fields" in read(short)

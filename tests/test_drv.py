import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drv"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import drv  # noqa: E402
import snm  # noqa: E402
from scripts import run_script  # noqa: E402


def run(*files, env=None):
    return run_script("drv.py", *files, env=env)


def case(name):
    return CASES / f"{name}.dat"


# SNM table with a known zero at 123.4 mV

def line_through(drv_volts, rails):
    return [(rail, 0.45 * (rail - drv_volts)) for rail in rails]


@pytest.mark.parametrize("order", [1, -1])
def test_zero_crossing_of_a_linear_table(order):
    table = line_through(0.1234, [level / 100 for level in range(50, 2, -1)])
    assert drv.retention_voltage(table[::order]) == pytest.approx(0.1234, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_first_crossing_from_the_top_wins(order):
    # A cell far below its DRV can show a spurious lobe again, and that must not lower the result.
    table = line_through(0.1234, [level / 100 for level in range(50, 9, -1)])
    table += [(0.09, 0.004), (0.08, -0.002), (0.07, 0.003)]
    assert drv.retention_voltage(table[::order]) == pytest.approx(0.1234, abs=1e-9)


def test_table_without_a_crossing_fails():
    with pytest.raises(snm.InputError, match="still holds both states"):
        drv.retention_voltage(line_through(0.02, [0.5, 0.4, 0.3]))
    with pytest.raises(snm.InputError, match="no margin even at"):
        drv.retention_voltage(line_through(0.6, [0.5, 0.4, 0.3]))
    with pytest.raises(snm.InputError, match="at least two rails"):
        drv.retention_voltage([(0.5, 0.1)])


# Step inverters on rails from 300 mV down to 120 mV. The QB inverter trips at 213.7 mV on
# every rail, so the Q-low lobe is (rail - 213.7 mV) and closes at 213.7 mV.

@pytest.mark.parametrize("files", [("falling_q", "falling_qb"), ("rising_q", "rising_qb")])
def test_step_ladder_in_both_orders(files):
    code, figures, _ = run(*map(case, files))
    assert code == 0
    # Below the trip the lobe is exactly zero, so the result lands on the first rail under it.
    assert figures["drv_mv"] == pytest.approx(210, abs=0.01)


def test_step_ladder_table():
    table = dict(drv.margins(snm.read_table(case("falling_q"), 3), snm.read_table(case("falling_qb"), 3)))
    assert table[0.3] == pytest.approx(0.3 - 0.2137, abs=1e-4)
    assert table[0.22] == pytest.approx(0.22 - 0.2137, abs=1e-4)
    assert table[0.2] <= 0


@pytest.mark.parametrize("files, message", [
    (("garbled_q", "falling_qb"), "garbled_q.dat:31: expected 3 numbers"),
    (("falling_q", "missing"), "missing.dat: no such file"),
])
def test_bad_input_fails_with_a_clear_message(files, message):
    code, figures, error = run(*map(case, files))
    assert code != 0
    assert message in error
    assert not figures


def test_rail_in_two_blocks_fails(tmp_path):
    rows = case("falling_qb").read_text().splitlines(True)
    (tmp_path / "split_qb.dat").write_text("".join(rows + rows[:4]))
    code, figures, error = run(case("falling_q"), tmp_path / "split_qb.dat")
    assert code != 0 and "split_qb.dat: the rail 0.3 V appears in two separate blocks" in error and not figures


def test_rails_must_match(tmp_path):
    rows = case("falling_qb").read_text().splitlines(True)
    (tmp_path / "short_qb.dat").write_text("".join(rows[:-4]))
    code, figures, error = run(case("falling_q"), tmp_path / "short_qb.dat")
    assert code != 0 and "do not hold the same rails" in error and not figures


def test_dead_forcing_node_fails(tmp_path):
    rows = [line.split() for line in case("falling_qb").read_text().splitlines()]
    (tmp_path / "dead_qb.dat").write_text("".join(f"{forced} {rail} {rail}\n" for forced, _, rail in rows))
    code, figures, error = run(case("falling_q"), tmp_path / "dead_qb.dat")
    assert code != 0 and "does not seem to drive the cell" in error and not figures


def test_without_files_or_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, figures, error = run(env=env)
    assert code != 0 and "usage" in error and not figures

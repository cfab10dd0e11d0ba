import bisect
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import snm  # noqa: E402
from scripts import run_script  # noqa: E402


def run(*files, env=None):
    return run_script("snm.py", *files, env=env)


def case(name):
    return CASES / f"{name}.dat"


# known answers, step inverters on a 0.5 V rail sampled every 2 mV

def test_symmetric_steps_give_half_the_rail():
    code, figures, _ = run(case("step_q"), case("step_qb"))
    assert code == 0
    assert figures["snm_mv"] == pytest.approx(250, abs=4)
    assert figures["snm_hi_mv"] == pytest.approx(figures["snm_lo_mv"], abs=0.01)


def test_read_disturb_level_comes_off_both_lobes():
    code, figures, _ = run(case("disturbed"), case("disturbed"))
    assert code == 0
    assert figures["snm_mv"] == pytest.approx(150, abs=4)
    assert figures["snm_hi_mv"] == pytest.approx(figures["snm_lo_mv"], abs=0.01)


@pytest.mark.parametrize("other, small, large, closed", [
    ("late_qb", 200, 250, "snm_lo_mv"),   # QB inverter trips at 0.3 V, Q-low lobe is 0.5 - 0.3
    ("early_qb", 150, 250, "snm_hi_mv"),  # QB inverter trips at 0.15 V, Q-high lobe is 0.15
])
def test_unequal_lobes_give_the_smaller_in_both_orders(other, small, large, closed):
    code, figures, _ = run(case("step_q"), case(other))
    assert code == 0
    assert figures["snm_mv"] == pytest.approx(small, abs=4)
    assert figures[closed] == figures["snm_mv"]
    assert max(figures["snm_hi_mv"], figures["snm_lo_mv"]) == pytest.approx(large, abs=4)

    # Swapping the files mirrors the butterfly, so the lobes trade names and the smaller stays.
    code, swapped, _ = run(case(other), case("step_q"))
    assert code == 0
    assert swapped["snm_mv"] == figures["snm_mv"]
    assert (swapped["snm_hi_mv"], swapped["snm_lo_mv"]) == (figures["snm_lo_mv"], figures["snm_hi_mv"])


@pytest.mark.parametrize("files", [("soft_q", "lost_qb"), ("lost_qb", "soft_q")])
def test_lost_state_gives_no_positive_margin(files):
    # The QB inverter trips at the rail itself, so its curve never crosses the other on one side.
    code, figures, _ = run(*map(case, files))
    assert code == 0
    assert figures["snm_mv"] <= 0


def soft(trip):
    """A logistic inverter on a 0.5 V rail, 30 mV a decade, sampled every 2 mV."""
    return [(x / 1000, 0.5 / (1 + 10 ** ((x / 1000 - trip) / 0.03))) for x in range(0, 501, 2)]


def interpolate(points, x):
    keys = [point[0] for point in points]
    index = min(max(bisect.bisect_left(keys, x), 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def brute_force_high(forced_q, forced_qb):
    """Largest square above the forced-Q curve and left of the forced-QB curve, by search."""
    best = 0.0
    for step in range(501):
        x = step / 1000
        y = interpolate(forced_q, x)
        if x > interpolate(forced_qb, y):
            continue
        small, large = 0.0, 0.5
        for _ in range(40):
            side = (small + large) / 2
            fits = y + side <= 0.5 and x + side <= interpolate(forced_qb, y + side)
            small, large = (side, large) if fits else (small, side)
        best = max(best, small)
    return best


@pytest.mark.parametrize("trip", [0.25, 0.35, 0.44])
def test_soft_curves_match_a_brute_force_search(trip):
    high, low = snm.lobes(soft(0.25), soft(trip))
    assert high == pytest.approx(brute_force_high(soft(0.25), soft(trip)), abs=5e-4)
    assert low == pytest.approx(brute_force_high(soft(trip), soft(0.25)), abs=5e-4)


def test_closing_lobe_shrinks_to_zero_and_no_further():
    smaller = [min(snm.lobes(soft(0.25), soft(trip / 100))) for trip in range(40, 61, 2)]
    assert all(later < earlier for earlier, later in zip(smaller, smaller[1:]) if earlier > 0)
    assert smaller[0] > 0.05
    assert all(value <= 0 for value in smaller[5:])


@pytest.mark.parametrize("bad, message", [
    ("garbled_q", "garbled_q.dat:58: expected 2 numbers"),
    ("empty", "empty.dat: holds 0 data rows"),
    ("missing", "missing.dat: no such file"),
    ("kinked_q", "not monotonic"),
    ("flat_qb", "the forced node does not seem to drive the cell"),
])
def test_bad_curve_fails_with_a_clear_message(bad, message):
    for files in ((case(bad), case("step_q")), (case("step_q"), case(bad))):
        code, figures, error = run(*files)
        assert code != 0
        assert message in error
        assert not figures


def test_without_files_or_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, figures, error = run(env=env)
    assert code != 0 and "usage" in error and not figures


def test_reads_the_run_folder(tmp_path):
    for name, source in (("snm_q.dat", "step_q"), ("snm_qb.dat", "late_qb")):
        (tmp_path / name).write_text(case(source).read_text())
    code, figures, _ = run(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0
    assert figures["snm_mv"] == pytest.approx(200, abs=4)


def test_curves_older_than_the_deck_fail(tmp_path):
    for name in ("snm_q.dat", "snm_qb.dat"):
        (tmp_path / name).write_text(case("step_q").read_text())
        os.utime(tmp_path / name, (1e9, 1e9))
    (tmp_path / "run.sp").write_text("* deck\n")
    code, figures, error = run(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert code != 0 and "did not write it" in error and not figures

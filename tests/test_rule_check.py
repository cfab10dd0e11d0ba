import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def check(name):
    path = CASES / f"{name}.cif" if not name.startswith("/") else Path(name)
    done = subprocess.run([PYTHON, ROOT / "layout" / "rule_check.py", str(path)], capture_output=True, text=True,
                          cwd=ROOT)
    worst = {}
    for line in done.stdout.splitlines():
        found = re.match(r"(\S+)\s+worst (\d+\.\d+) um", line)
        if found:
            worst[found.group(1)] = float(found.group(2))
    violations = [line.split()[1].rstrip(":") for line in done.stdout.splitlines() if line.startswith("violation ")]
    return done.returncode, worst, violations, done.stdout + done.stderr


# known answers

def test_clean_layout_passes_with_its_margins():
    code, worst, violations, _ = check("clean")
    assert code == 0
    assert violations == []
    assert worst["LU.b"] == pytest.approx(11.0, abs=0.005)
    assert worst["M1.e"] == pytest.approx(0.25, abs=0.001)
    assert worst["M2.e"] == pytest.approx(0.30, abs=0.001)


def test_exactly_limit_width_and_short_run_are_not_wide_lines():
    _, worst, _, output = check("clean")
    assert "M3.e" not in worst and "no Metal3 wider than 0.39 um" in output
    assert "M4.e" not in worst


def test_far_n_plus_area_is_caught():
    code, worst, violations, _ = check("latchup")
    assert code == 1
    assert violations == ["LU.b"]
    assert worst["LU.b"] == pytest.approx(25.0, abs=0.005)


def test_uncontacted_p_island_is_no_tie():
    code, _, violations, output = check("untied")
    assert code == 1
    assert violations == ["LU.b"]
    assert "no substrate tie" in output


def test_n_plus_in_a_well_needs_no_tie():
    code, _, violations, output = check("welled")
    assert code == 0
    assert violations == []
    assert "no N+ area outside a well" in output


def test_metal1_wide_spacing_is_caught():
    code, worst, violations, _ = check("metal1_wide")
    assert code == 1
    assert violations == ["M1.e"]
    assert worst["M1.e"] == pytest.approx(0.20, abs=0.001)


def test_neighbour_whose_width_steps_along_the_run_is_caught():
    # the kit's deck reports M1.e here: the run faces the whole neighbour, not one of its pieces
    code, worst, violations, _ = check("metal1_step")
    assert code == 1
    assert violations == ["M1.e"]
    assert worst["M1.e"] == pytest.approx(0.20, abs=0.001)


def test_two_wide_lines_facing_each_other_are_caught():
    code, worst, violations, _ = check("metal5_pair")
    assert code == 1
    assert violations == ["M5.e"]
    assert worst["M5.e"] == pytest.approx(0.22, abs=0.001)


def test_ten_micron_rule_is_caught_where_the_narrow_rule_holds():
    code, worst, violations, _ = check("metal3_huge")
    assert code == 1
    assert violations == ["M3.f"]
    assert worst["M3.f"] == pytest.approx(0.50, abs=0.001)


def test_topmetal2_rule_is_caught():
    code, worst, violations, _ = check("topmetal2")
    assert code == 1
    assert violations == ["TM2.bR"]
    assert worst["TM2.bR"] == pytest.approx(4.0, abs=0.001)


# the worst figure whichever side it lies on

@pytest.mark.parametrize("name", ["metal2_below", "metal2_above"])
def test_closer_neighbour_is_the_worst_on_either_side(name):
    code, worst, violations, _ = check(name)
    assert code == 1
    assert violations == ["M2.e"]
    assert worst["M2.e"] == pytest.approx(0.23, abs=0.001)


@pytest.mark.parametrize("name", ["latchup_ordered", "latchup_swapped"])
def test_farther_area_is_the_worst_in_either_order(name):
    code, worst, violations, _ = check(name)
    assert code == 1
    assert violations == ["LU.b"]
    assert worst["LU.b"] == pytest.approx(31.0, abs=0.005)


# bad input

def test_missing_layout_fails():
    code, _, _, output = check("/nonexistent/array.gds")
    assert code == 2
    assert "no layout" in output


def test_garbled_layout_fails():
    code, _, _, output = check("garbled")
    assert code == 2
    assert "cannot read" in output


def test_layout_without_any_measured_layer_fails():
    code, _, _, output = check("no_layers")
    assert code == 2
    assert "no shape on any layer the check measures" in output


def test_empty_layout_fails(tmp_path):
    path = tmp_path / "empty.cif"
    path.write_text("DS 1 1 10;\n9 empty;\nDF;\nE\n")
    code, _, _, output = check(str(path))
    assert code == 2
    assert "empty" in output

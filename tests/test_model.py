"""The real-number model, its leakage fit and the model bench's readers."""

import math
import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest
from scripts import tcl_sourced

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
FIT = ROOT / "model" / "leakage_fit.tcl"
MODEL = ROOT / "model" / "bailrail_model.sv"
BENCH_TB = ROOT / "benches" / "model_tb.sv"

K_OVER_Q = 8.617333262e-5
T_REF = 300.15
CELLS = 324

LAW = {"is": 6e-5, "lambda": 0.03, "vb": 0.40, "ig": 4e-14, "vg": 0.20}


def law(params, volts, celsius):
    """The cell's leakage, written out again here so that a slip in either copy shows."""
    kelvin = celsius + 273.15
    vt = K_OVER_Q * kelvin
    channel = params["is"] * (kelvin / T_REF) ** 2 * math.exp((params["lambda"] * volts - params["vb"]) / vt)
    channel *= 1 - math.exp(-volts / vt)
    return channel + params["ig"] * math.exp(volts / params["vg"])


def grid(params, rails=(0.45, 0.55, 0.65), temperatures=(-20, 27, 85), scale=1.0):
    return [(volts, celsius, scale * law(params, volts, celsius)) for celsius in temperatures for volts in rails]


def tcl(script):
    return tcl_sourced(FIT, script)


def tcl_points(points):
    return " ".join("{%r %r %r}" % point for point in points)


def fit(points):
    out = tcl(f"puts [leakage::fit [list {tcl_points(points)}]]")
    assert not out.startswith("ERROR"), out
    words = out.split()
    return {name: float(value) for name, value in zip(words[::2], words[1::2])}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


def icarus(tmp_path, *sources, top=None, overrides=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    command = ["iverilog", "-g2012", "-o", str(tmp_path / "sim.vvp")]
    for name, value in (overrides or {}).items():
        command.append(f"-P{top}.{name}={value}")
    built = subprocess.run(command + [str(MODEL), *map(str, sources)], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "sim.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return figures(done.stdout)


# leakage fit

def test_fit_recovers_the_law():
    params = fit(grid(LAW))
    for name, value in LAW.items():
        assert params[name] == pytest.approx(value, rel=1e-6), name


def test_fit_does_not_depend_on_the_order_of_points():
    points = grid(LAW)
    random.Random(5).shuffle(points)
    assert fit(points) == pytest.approx(fit(grid(LAW)[::-1]), rel=1e-9)


def test_doubled_currents_double_both_amplitudes_only():
    params = fit(grid(LAW, scale=2.0))
    assert params["is"] == pytest.approx(2 * LAW["is"], rel=1e-6)
    assert params["ig"] == pytest.approx(2 * LAW["ig"], rel=1e-6)
    for name in ("lambda", "vb", "vg"):
        assert params[name] == pytest.approx(LAW[name], rel=1e-6)


def test_falling_dibl_term_keeps_its_sign():
    falling = dict(LAW, **{"lambda": -0.03})
    assert fit(grid(falling))["lambda"] == pytest.approx(-0.03, rel=1e-6)


def test_cell_law_in_tcl_matches_known_values():
    for volts, celsius in ((0.55, 85), (0.45, -20), (0.65, 27)):
        out = tcl(f"puts [leakage::cell {{{' '.join(f'{k} {v!r}' for k, v in LAW.items())}}} {volts} {celsius}]")
        assert float(out) == pytest.approx(law(LAW, volts, celsius), rel=1e-12)
    # the hot subthreshold part at 0.55 V, worked by hand: 6e-5 (358.15/300.15)^2 exp(-0.3835/0.0308632)
    assert law(LAW, 0.55, 85) - LAW["ig"] * math.exp(0.55 / 0.2) == pytest.approx(3.4e-10, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_keeps_the_larger_misfit_and_its_sign(order):
    exact = grid(LAW)
    points = list(exact)
    points[1] = (exact[1][0], exact[1][1], exact[1][2] / 1.03)
    points[7] = (exact[7][0], exact[7][1], exact[7][2] / 0.95)
    params = " ".join(f"{k} {v!r}" for k, v in LAW.items())
    out = tcl(f"puts [leakage::worst_residual_pct {{{params}}} [list {tcl_points(points[::order])}]]")
    assert float(out) == pytest.approx(-5.0, abs=1e-9)

    points[1] = (exact[1][0], exact[1][1], exact[1][2] / 1.05)
    points[7] = (exact[7][0], exact[7][1], exact[7][2] / 0.97)
    out = tcl(f"puts [leakage::worst_residual_pct {{{params}}} [list {tcl_points(points[::order])}]]")
    assert float(out) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("points, message", [
    ([(0.45, 27, 1e-11), (0.55, 27, 1.2e-11), (0.45, 85, 2e-10), (0.55, 85, 2.2e-10)], "three temperatures"),
    (grid(LAW)[:-1] + [(0.65, 85, -3e-10)], "not a positive current"),
    (grid(LAW)[:-1] + [(0.65, "85C", 3e-10)], "is not three numbers"),
    ([point for point in grid(LAW) if point[1] != -20 or point[0] == 0.55], "two rail voltages at -20 C"),
])
def test_fit_refuses_bad_points(points, message):
    out = tcl(f"puts [leakage::fit [list {' '.join('{%s %s %s}' % point for point in points)}]]")
    assert out.startswith("ERROR") and message in out


def test_fit_refuses_cold_points_below_the_subthreshold_law():
    points = [(volts, celsius, amps / 3 if celsius == -20 else amps) for volts, celsius, amps in grid(LAW)]
    out = tcl(f"puts [leakage::fit [list {tcl_points(points)}]]")
    assert out.startswith("ERROR") and "subthreshold law alone exceeds" in out


# error and settling

@pytest.mark.parametrize("model, schematic, expected", [
    (1.1e-9, 1.0e-9, 10.0),
    (0.9e-9, 1.0e-9, -10.0),
    (1.0e-9, 1.1e-9, -100 / 11),
    (2.0e-9, 1.0e-9, 100.0),
])
def test_error_is_relative_to_the_transistors(model, schematic, expected):
    assert float(tcl(f"puts [leakage::error_pct {model!r} {schematic!r}]")) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("model, schematic", [(1e-9, 0.0), (1e-9, -1e-9), (0.0, 1e-9), ("x", 1e-9)])
def test_error_refuses_non_positive_or_garbled_currents(model, schematic):
    assert tcl(f"puts [leakage::error_pct {model} {schematic}]").startswith("ERROR: leakage error")


def test_settled_current_is_the_later_window_with_its_sign_turned():
    assert float(tcl("puts [leakage::settled -1.000e-9 -1.005e-9 cell]")) == pytest.approx(1.005e-9)
    assert "not settled" in tcl("puts [leakage::settled -1.0e-9 -1.2e-9 cell]")
    assert "not a leakage" in tcl("puts [leakage::settled 1.0e-9 1.0e-9 cell]")


# ngspice logs and the DRV table

def test_measures_from_a_log():
    out = tcl(f"puts [leakage::measures {{{CASES / 'cell_27.log'}}} {{i_rail0 i_rail2}} 27]")
    values = dict(zip(out.split()[::2], map(float, out.split()[1::2])))
    assert values == {"i_rail0": -1.765285e-11, "i_rail2": -2.253874e-11}


@pytest.mark.parametrize("case, temperature, message", [
    ("garbled.log", 27, "measure i_rail1 reads '-1.99487x-11', not a number"),
    ("no_measure.log", 27, "no measure i_rail2"),
    ("timestep.log", 27, "Timestep too small"),
    ("hot.log", 27, "ran at 85.000000 C, not at 27 C"),
    ("missing.log", 27, "missing.log: no such file"),
])
def test_bad_logs_fail_with_a_clear_message(case, temperature, message):
    out = tcl(f"puts [leakage::measures {{{CASES / case}}} {{i_rail0 i_rail1 i_rail2}} {temperature}]")
    assert out.startswith("ERROR") and message in out


def test_drv_statistics_by_corner():
    assert tcl(f"puts [leakage::drv_statistics {{{CASES / 'drv_good.txt'}}} fs_hot]") == "0.17509 0.01591"
    assert "no DRV statistics for corner ss_cold" in tcl(
        f"puts [leakage::drv_statistics {{{CASES / 'drv_good.txt'}}} ss_cold]")
    assert "drv_garbled.txt:3: expected a corner and three numbers" in tcl(
        f"puts [leakage::drv_statistics {{{CASES / 'drv_garbled.txt'}}} tt]")
    assert "no such file" in tcl(f"puts [leakage::drv_statistics {{{CASES / 'missing.txt'}}} tt]")


def test_icarus_figures_missing_or_garbled():
    assert "no figure bits_lost" in tcl("puts [leakage::figures \"leak_model_na = 6.45\" {leak_model_na bits_lost}]")
    assert "not a number" in tcl("puts [leakage::figures \"leak_model_na = 6.4.5\" {leak_model_na}]")


# the bench around a simulator that gives bad output

@pytest.mark.parametrize("case, message", [
    ("garbled_cold.log", "measure i_rail1 reads '-1.99487x-11', not a number"),
    ("timestep.log", "Timestep too small"),
])
def test_bench_fails_on_bad_simulator_output(tmp_path, case, message):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").symlink_to(CASES / "fake_ngspice")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", MODEL_FAKE_LOG=str(CASES / case),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VRET="0.55",
                       SIGNOFF_VDD="1.2")
    done = subprocess.run(["tclsh", str(ROOT / "benches" / "model.tcl")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert message in done.stderr
    assert "leak_error_pct" not in done.stdout


def test_bench_needs_signoff_variables():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run(["tclsh", str(ROOT / "benches" / "model.tcl")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


# the model in Icarus

def normal_tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def test_model_yield_and_leakage_functions(tmp_path):
    found = icarus(tmp_path, CASES / "law_tb.sv")
    assert found["tail_0"] == pytest.approx(0.5, rel=1e-6)
    assert found["tail_3"] == pytest.approx(normal_tail(3), rel=1e-6)
    assert found["tail_6"] == pytest.approx(normal_tail(6), rel=1e-6)
    assert found["tail_minus_1"] == pytest.approx(normal_tail(-1), rel=1e-6)
    # ln Q(40) = -ln(40 sqrt(2 pi)) - 800 - 1/1600 + ..., far below what a double can hold
    assert found["ln_tail_40"] == pytest.approx(-math.log(40 * math.sqrt(2 * math.pi)) - 800 - 1 / 1600, abs=1e-3)
    assert found["yield_z4"] == pytest.approx((1 - normal_tail(4)) ** 32768, rel=1e-5)
    assert found["yield_z4"] == pytest.approx(0.3542, abs=1e-4)
    assert found["yield_z7"] == pytest.approx(1 - 32768 * normal_tail(7), rel=1e-9)
    assert found["log10_fails_z3"] == pytest.approx(math.log10(1e6 * 32768 * normal_tail(3)), abs=1e-6)
    assert found["cell_055_85"] == pytest.approx(law(LAW, 0.55, 85), rel=1e-9)
    assert found["cell_045_m20"] == pytest.approx(law(LAW, 0.45, -20), rel=1e-9)
    assert found["array_055_27"] == pytest.approx(CELLS * law(LAW, 0.55, 27), rel=1e-9)


def test_model_sleep_wake_and_access_timing(tmp_path):
    found = icarus(tmp_path, CASES / "sleep_tb.sv")
    assert found["reset_ready"] == 0
    assert found["reset_q"] == 0
    assert found["wake1_ready"] == 0
    assert found["wake2_ready"] == 1
    assert found["wake2_q"] == -1
    assert found["read_early_q"] == -1
    assert found["read_q"] == 0x1234
    assert found["sleep_set_ready"] == 0
    assert found["sleep_q"] == 0
    assert found["sleep_rail_mv"] == pytest.approx(550.0)


@pytest.mark.parametrize("mean, lost", [(0.60, 256), (0.30, 0)])
def test_bits_above_their_drv_hold_and_the_others_are_lost(tmp_path, mean, lost):
    overrides = {"DRV_MEAN": mean, "DRV_SIGMA": 0.005, "TEMP": 85.0, **{f"LEAK_{k.upper()}": v for k, v in LAW.items()}}
    found = icarus(tmp_path, BENCH_TB, top="model_tb", overrides=overrides)
    assert found["bits_checked"] == 256
    assert found["bits_lost"] == lost
    assert found["leak_model_na"] == pytest.approx(CELLS * law(LAW, 0.55, 85) * 1e9, rel=1e-5)
    assert found["drv_margin_sigma"] == pytest.approx((0.53 - mean) / 0.005, abs=1e-3)


def test_half_the_bits_go_when_the_drv_mean_sits_on_the_rail(tmp_path):
    found = icarus(tmp_path, BENCH_TB, top="model_tb", overrides={"DRV_MEAN": 0.53, "DRV_SIGMA": 0.01})
    # 256 draws at p = 0.5: 128 with a sigma of 8
    assert 128 - 32 < found["bits_lost"] < 128 + 32

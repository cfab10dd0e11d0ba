"""The real-number model, its leakage fit, its other retention terms and the model bench's readers."""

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
DEFAULTS = {"is": 6.234e-5, "lambda": 0.0288, "vb": 0.4036, "ig": 3.467e-14, "vg": 0.1875}


def law(params, volts, celsius):
    """The cell's leakage, written out again here so that a slip in either copy shows."""
    kelvin = celsius + 273.15
    vt = K_OVER_Q * kelvin
    channel = params["is"] * (kelvin / T_REF) ** 2 * math.exp((params["lambda"] * volts - params["vb"]) / vt)
    channel *= 1 - math.exp(-volts / vt)
    return channel + params["ig"] * math.exp(volts / params["vg"])


def grid(params, rails=(0.45, 0.50, 0.60, 0.65), temperatures=(-20, 27, 85), scale=1.0):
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
    ([point for point in grid(LAW) if point[1] != -20 or point[0] == 0.50], "two rail voltages at -20 C"),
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


# terms outside the array, sigma bound and device reader

def rail_term(low, high, volts, low_volts=0.50, high_volts=0.60):
    return float(tcl(f"puts [leakage::rail_term {low_volts} {low!r} {high_volts} {high!r} {volts}]"))


def test_rail_term_is_exponential_when_the_sign_holds():
    # 1 nA at 0.50 V and 4 nA at 0.60 V double every 50 mV
    assert rail_term(1e-9, 4e-9, 0.55) == pytest.approx(2e-9, rel=1e-12)
    assert rail_term(1e-9, 4e-9, 0.65) == pytest.approx(8e-9, rel=1e-12)
    assert rail_term(-1e-9, -4e-9, 0.55) == pytest.approx(-2e-9, rel=1e-12)
    assert rail_term(4e-9, 1e-9, 0.55) == pytest.approx(2e-9, rel=1e-12)


def test_rail_term_is_linear_across_zero():
    assert rail_term(1e-12, -3e-12, 0.55) == pytest.approx(-1e-12, rel=1e-12)
    assert rail_term(-3e-12, 1e-12, 0.55) == pytest.approx(-1e-12, rel=1e-12)
    assert rail_term(0.0, 2e-12, 0.65) == pytest.approx(3e-12, rel=1e-12)


@pytest.mark.parametrize("script, message", [
    ("leakage::rail_term 0.50 1e-9 0.60 4x-9 0.55", "'4x-9' is not a number"),
    ("leakage::rail_term 0.60 1e-9 0.50 4e-9 0.55", "not in order"),
])
def test_rail_term_refuses_bad_input(script, message):
    out = tcl(f"puts [{script}]")
    assert out.startswith("ERROR") and message in out


@pytest.mark.parametrize("count, factor", [(40, math.sqrt(39 / 25.695)), (200, math.sqrt(199 / 167.361)),
                                           (10, math.sqrt(9 / 3.325))])
def test_sigma_bound_against_chi_square_tables(count, factor):
    assert float(tcl(f"puts [leakage::sigma_bound 0.01 {count}]")) == pytest.approx(0.01 * factor, rel=2e-3)


@pytest.mark.parametrize("sigma, count, message", [(0.01, 2, "too few"), (0.01, "4o", "too few"),
                                                   (-0.01, 40, "not a sigma"), ("x", 40, "not a sigma")])
def test_sigma_bound_refuses_bad_input(sigma, count, message):
    out = tcl(f"puts [leakage::sigma_bound {sigma} {count}]")
    assert out.startswith("ERROR") and message in out


def test_device_reader(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\nXHA A B B B sg13_lv_nmos w=1u l=1u\n.ends\n"
                       ".subckt headers VDD VDDA\nXHA VDDA g VDD VDD sg13_lv_pmos w=40u\n+ l=0.5u ng=8\n"
                       "XHR VDDA\n.ends headers\n")
    assert tcl(f"puts [leakage::device {{{netlist}}} headers XHA]") == "sg13_lv_pmos w=40u l=0.5u ng=8"
    assert "XHR of headers is not a MOS instance" in tcl(f"puts [leakage::device {{{netlist}}} headers XHR]")
    assert "no XHP in subcircuit headers" in tcl(f"puts [leakage::device {{{netlist}}} headers XHP]")
    assert "no such file" in tcl(f"puts [leakage::device {{{tmp_path / 'none.spice'}}} headers XHA]")


def test_singular_node_warning_alone_passes_the_reader(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "cell_27.log").read_text()
    log.write_text("Warning: singular matrix:  check node xsa6.tail\n" + text)
    assert "i_rail0" in tcl(f"puts [leakage::measures {{{log}}} {{i_rail0}} 27]")
    log.write_text("Warning: singular matrix:  check node xsa6.tail\nWarning: Dynamic gmin stepping failed\n" + text)
    assert "gmin stepping failed" in tcl(f"puts [leakage::measures {{{log}}} {{i_rail0}} 27]")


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


def upper_quantile(p):
    low, high = 0.0, 40.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if normal_tail(middle) > p else (low, middle)
    return low


def test_model_tail_quantile_and_leakage_functions(tmp_path):
    found = icarus(tmp_path, CASES / "law_tb.sv")
    assert found["tail_0"] == pytest.approx(0.5, rel=1e-6)
    assert found["tail_3"] == pytest.approx(normal_tail(3), rel=1e-6)
    assert found["tail_6"] == pytest.approx(normal_tail(6), rel=1e-6)
    assert found["tail_minus_1"] == pytest.approx(normal_tail(-1), rel=1e-6)
    # ln Q(40) = -ln(40 sqrt(2 pi)) - 800 - 1/1600 + ..., far below what a double can hold
    assert found["ln_tail_40"] == pytest.approx(-math.log(40 * math.sqrt(2 * math.pi)) - 800 - 1 / 1600, abs=1e-3)
    # one bit in 32768 lies 4.009 sigma out, one in a thousand 3.090
    assert found["quantile_4kb"] == pytest.approx(upper_quantile(1 / 32768), abs=1e-5)
    assert found["quantile_4kb"] == pytest.approx(4.0088, abs=1e-3)
    assert found["quantile_1e3"] == pytest.approx(3.0902, abs=1e-3)
    assert found["drv_4kb"] == pytest.approx(0.1 + 0.02 * upper_quantile(1 / 32768), abs=1e-6)
    assert found["cell_055_85"] == pytest.approx(law(LAW, 0.55, 85), rel=1e-9)
    assert found["cell_045_m20"] == pytest.approx(law(LAW, 0.45, -20), rel=1e-9)
    assert found["array_055_27"] == pytest.approx(CELLS * law(LAW, 0.55, 27), rel=1e-9)
    columns = 5e-10 * math.sqrt(8 / 5)
    assert found["columns_055"] == pytest.approx(columns, rel=1e-9)
    assert found["columns_065"] == pytest.approx(5e-10 * (8 / 5) ** 1.5, rel=1e-9)
    headers = 1.5e-10 * math.sqrt(1.4 / 1.5) - 1e-12
    assert found["headers_055"] == pytest.approx(headers, rel=1e-9)
    assert found["vret_055_27"] == pytest.approx(CELLS * law(LAW, 0.55, 27) + columns - headers, rel=1e-9)
    assert (found["range_055_27"], found["range_120_27"], found["range_055_100"]) == (1, 0, 0)
    assert (found["range_040_27"], found["range_055_m40"]) == (0, 0)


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
    # the law is not used on the 1.2 V awake rail
    assert (found["awake_i_array"], found["awake_i_vret"], found["awake_leak_valid"]) == (-1, -1, 0)
    assert found["sleep_leak_valid"] == 1
    columns = 5.9e-10 * math.sqrt(6.7 / 5.9)
    headers = 1.4e-10 * math.sqrt(1.5 / 1.4) - 3e-12 * math.sqrt(3.5 / 3)
    assert found["sleep_i_vret_na"] == pytest.approx((CELLS * law(DEFAULTS, 0.55, 27) + columns - headers) * 1e9,
                                                     rel=1e-5)


@pytest.mark.parametrize("mean, lost", [(0.55, 256), (0.30, 0)])
def test_bits_above_their_drv_hold_and_the_others_are_lost(tmp_path, mean, lost):
    overrides = {"DRV_MEAN": mean, "DRV_SIGMA": 0.005, "TEMP": 85.0, **{f"LEAK_{k.upper()}": v for k, v in LAW.items()}}
    found = icarus(tmp_path, BENCH_TB, top="model_tb", overrides=overrides)
    assert found["bits_checked"] == 256
    assert found["bits_lost"] == lost
    assert found["leak_model_na"] == pytest.approx(CELLS * law(LAW, 0.55, 85) * 1e9, rel=1e-5)
    assert found["array_model_na"] == pytest.approx(found["leak_model_na"], rel=1e-9)
    assert found["drv_4kb_mv"] == pytest.approx((mean + 0.011 * upper_quantile(1 / 32768)) * 1e3, abs=0.01)
    assert found["drv_4kb_margin_mv"] == pytest.approx(500 - found["drv_4kb_mv"], abs=0.02)


def test_bench_terms_add_to_the_cells_and_headers_subtract(tmp_path):
    overrides = {"TEMP": 27.0, "COL_I_LOW": 4e-10, "COL_I_HIGH": 9e-10, "HA_I_LOW": 2e-10, "HA_I_HIGH": 2e-10,
                 **{f"LEAK_{k.upper()}": v for k, v in LAW.items()}}
    found = icarus(tmp_path, BENCH_TB, top="model_tb", overrides=overrides)
    assert found["columns_model_na"] == pytest.approx(0.6, rel=1e-5)
    assert found["headers_model_na"] == pytest.approx(0.2, rel=1e-5)
    assert found["leak_model_na"] == pytest.approx(CELLS * law(LAW, 0.55, 27) * 1e9 + 0.4, rel=1e-5)


def test_bench_stops_outside_the_fitted_range(tmp_path):
    command = ["iverilog", "-g2012", "-o", str(tmp_path / "sim.vvp"), "-Pmodel_tb.TEMP=100.0", str(MODEL),
               str(BENCH_TB)]
    assert subprocess.run(command, capture_output=True, text=True).returncode == 0
    done = subprocess.run(["vvp", "-n", str(tmp_path / "sim.vvp")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "outside the leakage law's range" in done.stdout + done.stderr
    assert "leak_model_na" not in done.stdout


def test_half_the_bits_go_when_the_drv_mean_sits_on_the_rail(tmp_path):
    found = icarus(tmp_path, BENCH_TB, top="model_tb", overrides={"DRV_MEAN": 0.50, "DRV_SIGMA": 0.01})
    # 256 draws at p = 0.5: 128 with a sigma of 8
    assert 128 - 32 < found["bits_lost"] < 128 + 32

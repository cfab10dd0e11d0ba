import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drv_fit"

# benches/drv.py is imported as drv by the bench's own tests, so the fit gets another name here
_spec = importlib.util.spec_from_file_location("drv_fit_model", ROOT / "model" / "drv.py")
drv = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(drv)

FAKE_NGSPICE = CASES / "fake_ngspice.py"


def cell(pull_down=(1.35, 10e-12), pull_up=(1.5, 1e-12), access=(1.45, 3e-12), temp_c=27.0, **overrides):
    kinds = {"pd": pull_down, "pu": pull_up, "pg": access}
    devices = {role: {"n": kinds[role[:2]][0], "ioff": kinds[role[:2]][1]} for role in drv.ROLES}
    for role, (slope_factor, off) in overrides.items():
        devices[role] = {"n": slope_factor, "ioff": off}
    return {"temp_c": temp_c, "devices": devices}


def mirrored(parameters):
    return {"temp_c": parameters["temp_c"],
            "devices": {role: dict(parameters["devices"][drv.MIRROR[role]]) for role in drv.ROLES}}


def with_sigmas(parameters, sigma_vth=0.012, sigma_beta=0.03):
    for device in parameters["devices"].values():
        device.update(sigma_vth=sigma_vth, sigma_beta=sigma_beta)
    return parameters


# known answers

@pytest.mark.parametrize("slope_factor,temp_c", [(1.5, 27.0), (1.2, 85.0), (1.35, -20.0)])
def test_symmetric_cell_without_access_leakage_closes_at_two_vt_ln_one_plus_n(slope_factor, temp_c):
    # Equal devices: the inverter gain at the trip point is (exp(VDD / 2vt) - 1) / n.
    parameters = cell((slope_factor, 1e-12), (slope_factor, 1e-12), (slope_factor, 1e-30), temp_c)
    expected = 2 * drv.thermal_voltage(temp_c) * math.log(1 + slope_factor)
    assert drv.retention_voltage(parameters) == pytest.approx(expected, abs=5e-5)


def test_initial_drv_of_equal_devices():
    # n = 1 and equal currents make the logarithm's argument 2 x (1 + 2) = 6
    parameters = cell((1.0, 2e-12), (1.0, 2e-12), (1.0, 2e-12))
    expected = drv.thermal_voltage(27.0) / 2 * math.log(6)
    assert drv.initial_retention_voltage(parameters) == pytest.approx(expected, rel=1e-12)


def test_initial_drv_follows_eq_9_with_unequal_devices():
    parameters = cell(pu_q=(1.6, 2e-12), pd_q=(1.3, 9e-12), pu_qb=(1.5, 1e-12), pd_qb=(1.4, 7e-12),
                      pg_q=(1.45, 4e-12), pg_qb=(1.45, 5e-12))
    vt = drv.thermal_voltage(27.0)
    argument = (1 / 1.5 + 1 / 1.4) * 7e-12 / (9e-12 * 1e-12) * (4e-12 / 1.3 + 2e-12 * (1 / 1.6 + 1 / 1.3))
    assert drv.initial_retention_voltage(parameters, "q") == pytest.approx(
        vt / (1 / 1.3 + 1 / 1.5) * math.log(argument), rel=1e-12)


def test_stored_nodes_follow_eqs_10_and_11():
    parameters = cell()
    vt = drv.thermal_voltage(27.0)
    low, high = drv.stored_nodes(parameters, 0.1)
    assert low == pytest.approx(vt * (1e-12 + 3e-12) / 10e-12 * math.exp(-0.1 / (1.35 * vt)), rel=1e-12)
    assert high == pytest.approx(0.1 - vt * 10 * math.exp(-0.1 / (1.5 * vt)), rel=1e-12)


def test_refined_drv_lies_above_drv0_for_the_kit_like_cell():
    parameters = cell((1.36, 7.2e-12), (1.53, 1.7e-12), (1.45, 1.4e-12))
    assert drv.retention_voltage(parameters) > 2 * drv.initial_retention_voltage(parameters)


# swapped roles

def test_exchanged_halves_give_the_same_drv():
    parameters = cell(pu_q=(1.6, 2e-12), pd_q=(1.3, 9e-12), pg_q=(1.45, 4e-12))
    swapped = mirrored(parameters)
    assert drv.retention_voltage(swapped) == pytest.approx(drv.retention_voltage(parameters), abs=2e-5)
    assert drv.initial_retention_voltage(swapped, "qb") == pytest.approx(
        drv.initial_retention_voltage(parameters, "q"), rel=1e-12)


@pytest.mark.parametrize("weak", ["q", "qb"])
def test_the_weaker_half_loses_its_state_in_both_orders(weak):
    # A leakier pull-down on the high node pulls that node down, so the state with the other node low goes.
    parameters = cell(**{f"pd_{'qb' if weak == 'q' else 'q'}": (1.35, 30e-12)})
    assert drv.lost_state(parameters, drv.retention_voltage(parameters)) == weak


def test_exchanged_pull_up_and_pull_down_without_access_leakage_keep_the_drv():
    # Without access leakage, V -> VDD - V maps the cell onto the one with the roles exchanged.
    parameters = cell((1.35, 10e-12), (1.5, 1e-12), (1.45, 1e-30))
    exchanged = cell((1.5, 1e-12), (1.35, 10e-12), (1.45, 1e-30))
    assert drv.retention_voltage(exchanged) == pytest.approx(drv.retention_voltage(parameters), abs=2e-5)


def test_exchanged_pull_up_and_pull_down_move_drv_as_eq_9_says():
    # The access leakage works against the pull-up (Ioff5 over Ioff3 in Eq. 9), so a cell whose
    # pull-up is the leakier device loses less to it.
    weak_pull_up = cell((1.35, 10e-12), (1.5, 1e-12), (1.45, 3e-12))
    strong_pull_up = cell((1.5, 1e-12), (1.35, 10e-12), (1.45, 3e-12))
    vt = drv.thermal_voltage(27.0)
    scale = vt / (1 / 1.35 + 1 / 1.5)
    shift = scale * math.log((3e-12 / 1.5 / 10e-12 + (1 / 1.35 + 1 / 1.5)) / (3e-12 / 1.35 / 1e-12 + (1 / 1.5 + 1 / 1.35)))
    assert (drv.initial_retention_voltage(strong_pull_up) - drv.initial_retention_voltage(weak_pull_up)
            == pytest.approx(shift, rel=1e-9))
    assert shift < -0.01
    assert drv.retention_voltage(strong_pull_up) < drv.retention_voltage(weak_pull_up) - 5e-5


def test_mismatch_spread_is_the_same_for_exchanged_halves():
    parameters = with_sigmas(cell(pu_q=(1.6, 2e-12), pd_q=(1.3, 9e-12)))
    coefficients = {role: (0.1 * index - 0.25, 0.01 * index) for index, role in enumerate(drv.ROLES)}
    assert drv.mismatch_spread(mirrored(parameters), coefficients) == pytest.approx(
        drv.mismatch_spread(parameters, coefficients), rel=1e-12)


def test_mismatch_spread_of_one_device_against_its_mirror():
    # A shift x in one state and -x in the other: the larger is |x|, mean sigma sqrt(2 / pi).
    parameters = with_sigmas(cell(), sigma_vth=0.01, sigma_beta=0.0)
    coefficients = {role: (0.0, 0.0) for role in drv.ROLES}
    coefficients["pd_q"] = (1.0, 0.0)
    coefficients["pd_qb"] = (-1.0, 0.0)
    mean, sigma = drv.mismatch_spread(parameters, coefficients)
    assert mean == pytest.approx(0.02 * math.sqrt(1 / math.pi), rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(2 * 1e-4 - mean ** 2), rel=1e-9)


def test_linear_form_recovers_the_dominant_devices():
    parameters = with_sigmas(cell((1.36, 7.2e-12), (1.53, 1.7e-12), (1.45, 1.4e-12)))
    coefficients = drv.sensitivity_fit(parameters, drv.retention_voltage(parameters), draws=60)
    # weaker pull-down on the low node and weaker pull-up on the high node both raise the DRV
    assert coefficients["pd_q"][0] > 0.2
    assert coefficients["pu_qb"][0] > 0.2
    assert coefficients["pd_qb"][0] < -0.2


# missing and garbled input

def test_missing_slope_factor_fails():
    parameters = cell()
    del parameters["devices"]["pd_qb"]["n"]
    with pytest.raises(drv.FitError, match="pd_qb has no slope factor n"):
        drv.retention_voltage(parameters)
    with pytest.raises(drv.FitError, match="pd_qb has no slope factor n"):
        drv.initial_retention_voltage(parameters)


@pytest.mark.parametrize("value", [None, 0, -1.3, float("nan"), "1.3"])
def test_unusable_slope_factor_fails(value):
    parameters = cell()
    parameters["devices"]["pu_q"]["n"] = value
    with pytest.raises(drv.FitError, match="pu_q"):
        drv.retention_voltage(parameters)


def test_missing_device_fails():
    parameters = cell()
    del parameters["devices"]["pg_q"]
    with pytest.raises(drv.FitError, match="no parameters for pg_q"):
        drv.initial_retention_voltage(parameters)


def run_model(*arguments, env=None):
    done = subprocess.run([sys.executable, ROOT / "model" / "drv.py", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=env)
    return done.returncode, done.stdout, done.stderr


def test_parameter_file_without_slope_factor_fails_on_the_command_line():
    code, out, error = run_model("--params", CASES / "missing_slope_factor.json")
    assert code != 0
    assert "pu_qb has no slope factor n" in error
    assert out == ""


def test_parameter_file_gives_figures(tmp_path):
    parameters = with_sigmas(cell((1.5, 1e-12), (1.5, 1e-12), (1.5, 1e-30)), sigma_vth=0.0, sigma_beta=0.0)
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(parameters))
    code, out, error = run_model("--params", path)
    assert code == 0, error
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["drv_mv"]) == pytest.approx(2000 * drv.thermal_voltage(27) * math.log(2.5), abs=0.05)
    assert float(figures["drv_3sigma_mv"]) == pytest.approx(float(figures["drv_mv"]), abs=0.01)


@pytest.mark.parametrize("name,message", [("garbled_sweep.dat", "expected 6 numbers"),
                                          ("short_sweep.dat", "points at 0.05 V"),
                                          ("no_such_sweep.dat", "no such file")])
def test_garbled_or_missing_sweep_fails(name, message):
    with pytest.raises(drv.FitError, match=message):
        drv.read_sweep(CASES / name, 2)


# subthreshold fit

@pytest.mark.parametrize("temp_c", [-20.0, 85.0])
def test_fit_of_an_exact_exponential(temp_c):
    vt = drv.thermal_voltage(temp_c)
    points = [(0.005 * step, 2e-12 * math.exp(0.005 * step / (1.4 * vt)) * (1 - math.exp(-0.1 / vt)))
              for step in range(161)]
    slope_factor, off = drv.fit_subthreshold(points, 0.1, temp_c)
    assert slope_factor == pytest.approx(1.4, rel=1e-9)
    assert off == pytest.approx(2e-12, rel=1e-9)


def test_fit_rejects_a_flat_sweep():
    with pytest.raises(drv.FitError, match="does not rise"):
        drv.fit_subthreshold([(0.005 * step, 1e-12) for step in range(161)], 0.1, 27.0)


def test_threshold_between_points():
    points = [(0.3, 1e-8), (0.4, 1e-6)]
    assert drv.threshold(points, 1e-7) == pytest.approx(0.35, abs=1e-12)
    with pytest.raises(drv.FitError, match="never reaches"):
        drv.threshold(points, 1e-5)


def test_kit_sigmas_over_the_root_of_the_area():
    mismatch = {"nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}}
    fit = {"dlnioff_dw": 0.0, "dlnioff_dl": 0.0}
    sigma_vth, sigma_beta = drv.device_sigmas(fit, "nmos", 0.5e-6, 0.18e-6, mismatch)
    assert sigma_vth == pytest.approx(0.0039 / math.sqrt(0.09), rel=1e-12)
    assert sigma_beta == pytest.approx(0.005 / math.sqrt(0.09), rel=1e-12)


# netlist roles

BITCELL = (ROOT / "cells" / "bitcell.spice").read_text()


def test_roles_of_the_bitcell():
    roles = drv.parse_cell(BITCELL)
    assert {role: roles[role]["name"] for role in drv.ROLES} == {
        "pu_q": "XPUL", "pd_q": "XPDL", "pu_qb": "XPUR", "pd_qb": "XPDR", "pg_q": "XPGL", "pg_qb": "XPGR"}
    assert roles["pd_q"]["w"] == pytest.approx(0.5e-6) and roles["pd_q"]["l"] == pytest.approx(0.18e-6)


def test_roles_follow_the_wiring_not_the_order_or_names():
    lines = BITCELL.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    renamed = [line.replace("XPDL", "XA").replace("XPUR", "XB") for line in reversed(devices)]
    text = "\n".join([".subckt bitcell BL BLB WL VDDA VSS", *renamed, ".ends bitcell"])
    roles = drv.parse_cell(text)
    assert roles["pd_q"]["name"] == "XA" and roles["pu_qb"]["name"] == "XB"


@pytest.mark.parametrize("old,new,message", [
    ("XPUL Q  QB VDDA", "XPUL Q  Q VDDA", "not gated by QB"),
    ("XPDL Q  QB VSS VSS sg13_lv_nmos w=0.50u", "XPDL Q  QB VSS VSS sg13_lv_nmos m=2 w=0.50u", "m=2"),
    ("XPGR BLB WL QB VSS sg13_lv_nmos", "XPGR BLB WL QB VSS nokit_nmos", "nokit_nmos"),
    ("XPGR BLB WL QB", "XPGR BLB WL Q", "node Q needs one pull-up"),
])
def test_miswired_cells_fail(old, new, message):
    assert old in BITCELL
    with pytest.raises(drv.FitError, match=message):
        drv.parse_cell(BITCELL.replace(old, new))


def test_extracted_cell_keeps_its_roles():
    # as Magic writes the drawn cell: lower-case nodes, numbered devices, junction areas, wiring capacitors
    text = """.subckt bitcell BL BLB WL VDDA VSS
X0 qb q VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.18u pre_layout=0
X1 BLB WL qb VSS sg13_lv_nmos ad=0.1054p pd=1.34u as=0.1054p ps=1.34u w=0.22u l=0.13u pre_layout=0
X2 q WL BL VSS sg13_lv_nmos ad=0.1054p pd=1.34u as=0.1054p ps=1.34u w=0.22u l=0.13u pre_layout=0
X3 VSS qb q VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.18u pre_layout=0
X4 VDDA qb q VDDA sg13_lv_pmos ad=63.2f pd=0.74u as=0.1082p ps=1.34u w=0.26u l=0.13u pre_layout=0
X5 qb q VDDA VDDA sg13_lv_pmos ad=0.1082p pd=1.34u as=63.2f ps=0.74u w=0.26u l=0.13u pre_layout=0
Cw0 BL BLB 1.297e-17
Cw18 q qb 3.0056e-16
.ends bitcell
"""
    roles = drv.parse_cell(text)
    assert {role: roles[role]["name"] for role in drv.ROLES} == {
        "pu_q": "X4", "pd_q": "X3", "pu_qb": "X5", "pd_qb": "X0", "pg_q": "X2", "pg_qb": "X1"}
    assert roles["pu_q"]["w"] == pytest.approx(0.26e-6) and roles["pu_q"]["l"] == pytest.approx(0.13e-6)


def test_stray_resistor_still_fails():
    with pytest.raises(drv.FitError, match="is not a kit MOS instance"):
        drv.parse_cell(BITCELL.replace(".ends bitcell", "R1 Q QB 1k\n.ends bitcell"))


def test_missing_subcircuit_fails():
    with pytest.raises(drv.FitError, match="no subcircuit 'bitcell'"):
        drv.parse_cell(BITCELL.replace("bitcell", "other"))


# the whole command, with a stand-in for ngspice

@pytest.fixture
def bench(tmp_path):
    """Environment of a command bench, with a kit holding only the mismatch parameters."""
    kit = tmp_path / "pdk" / drv.MISMATCH_LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text((CASES / "mismatch.lib").read_text())
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE_NGSPICE} \"$@\"\n")
    (tools / "ngspice").chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n")
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(tmp_path / "pdk"),
               SIGNOFF_NETLIST=str(ROOT / "cells" / "bitcell.spice"), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    return env, folder


def test_command_fits_the_stand_in_devices(bench):
    env, folder = bench
    code, out, error = run_model(env=dict(env, FAKE_NGSPICE="exact"))
    assert code == 0, error
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    # the stand-in gives n = 1.35 (nmos) and 1.5 (pmos), and 1 pA per square
    assert figures["n_pd"] == pytest.approx(1.35, rel=1e-6)
    assert figures["n_pu"] == pytest.approx(1.5, rel=1e-6)
    assert figures["ioff_pd_pa"] == pytest.approx(0.5 / 0.18, rel=1e-3)
    parameters = json.loads((folder / "drv_fit.json").read_text())
    assert figures["drv_mv"] == pytest.approx(1000 * drv.retention_voltage(parameters), abs=0.01)
    assert figures["drv0_mv"] < figures["drv_mv"] < figures["drv_3sigma_mv"]


@pytest.mark.parametrize("mode,message", [("fail", "ngspice failed"), ("garbled", "expected"),
                                          ("silent", "no such file"), ("error", "ngspice failed")])
def test_command_fails_on_a_bad_ngspice_run(bench, mode, message):
    env, _ = bench
    code, out, error = run_model(env=dict(env, FAKE_NGSPICE=mode))
    assert code != 0
    assert message in error
    assert out == ""


def test_command_without_the_kit_fails(bench):
    env, _ = bench
    code, out, error = run_model(env=dict(env, PDK_ROOT=str(Path(env["PDK_ROOT"]) / "nokit")))
    assert code != 0
    assert "mismatch" in error
    assert out == ""

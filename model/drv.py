#!/usr/bin/env python3
"""Subthreshold data-retention voltage of the bitcell, fitted to the kit's devices in ngspice."""

import argparse
import json
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# The stored state of the paper's Fig. 1 is Q low. Its roles by number: M1 pull-up, M2 pull-down and
# M5 access on the low node, M3 pull-up, M4 pull-down and M6 access on the high node.
ROLES = ("pu_q", "pd_q", "pu_qb", "pd_qb", "pg_q", "pg_qb")
MIRROR = {"pu_q": "pu_qb", "pd_q": "pd_qb", "pg_q": "pg_qb", "pu_qb": "pu_q", "pd_qb": "pd_q", "pg_qb": "pg_q"}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# sweep and fit window
VGS_STOP = 0.8
VGS_STEP = 0.005
VDS_FIT = 0.1
VDS_VTH = 0.05
FIT_WINDOW = (0.0, 0.1)
VTH_CURRENT_PER_SQUARE = 100e-9
DELTA_W = 20e-9
DELTA_L = 10e-9

# mismatch draws for the linear form
DRAWS = 200
SEED = 1

MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


# cell netlist

def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise FitError(f"'{text}' is not a plain number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def _subckt_lines(text, cell):
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    if ports is None:
        raise FitError(f"no subcircuit '{cell}' in the netlist")
    raise FitError(f"subcircuit '{cell}' has no .ends")


def parse_cell(text, cell="bitcell"):
    """The six devices of a 6T cell by role, from its subcircuit (ports BL BLB WL supply ground)."""
    ports, lines = _subckt_lines(text, cell)
    if len(ports) != 5:
        raise FitError(f"{cell} has {len(ports)} ports, a 6T cell has 5 (BL BLB WL supply ground)")
    bitline, bitline_bar, wordline, supply, ground = ports
    devices = []
    for line in lines:
        words = line.split()
        # An extracted cell brings its wiring capacitors, which a DC fit of the devices does not need.
        if words[0].lower().startswith("c") and len(words) == 4:
            continue
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise FitError(f"{cell}: '{line}' is not a kit MOS instance")
        name, nodes, model = words[0], words[1:5], words[5]
        if model not in KINDS:
            raise FitError(f"{cell}: {name} is a '{model}', the fit knows only {', '.join(KINDS)}")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for key in ("m", "ng"):
            if key in values and _number(values[key]) != 1:
                raise FitError(f"{cell}: {name} has {key}={values[key]}, which the fit does not model")
        if "w" not in values or "l" not in values:
            raise FitError(f"{cell}: {name} gives no w or l")
        drain, gate, source, bulk = nodes
        devices.append({"name": name, "kind": KINDS[model], "drain": drain, "gate": gate, "source": source,
                        "bulk": bulk, "w": _number(values["w"]), "l": _number(values["l"])})

    storage = {}
    for device in devices:
        ends = {device["drain"], device["source"]}
        if device["kind"] == "pmos":
            role, rail = "pu", supply
        elif ground in ends:
            role, rail = "pd", ground
        elif device["gate"] == wordline:
            role, rail = "pg", None
        else:
            raise FitError(f"{cell}: {device['name']} is neither pull-down nor access")
        if role == "pg":
            line_ends = ends & {bitline, bitline_bar}
            if len(line_ends) != 1:
                raise FitError(f"{cell}: access device {device['name']} does not join one bitline to a node")
            node = (ends - line_ends).pop()
            device["bitline"] = line_ends.pop()
        else:
            if rail not in ends or len(ends) != 2:
                raise FitError(f"{cell}: {device['name']} does not join {rail} to a node")
            node = (ends - {rail}).pop()
        device["node"] = node
        storage.setdefault(node, {}).setdefault(role, []).append(device)

    if len(storage) != 2:
        raise FitError(f"{cell}: expected two storage nodes, found {sorted(storage)}")
    for node, group in storage.items():
        if sorted(group) != ["pd", "pg", "pu"] or any(len(found) != 1 for found in group.values()):
            raise FitError(f"{cell}: node {node} needs one pull-up, one pull-down and one access device")

    # Q is the node on the first bitline
    first = next(node for node, group in storage.items() if group["pg"][0]["bitline"] == bitline)
    second = next(node for node in storage if node != first)
    for node, other in ((first, second), (second, first)):
        for role in ("pu", "pd"):
            if storage[node][role][0]["gate"] != other:
                raise FitError(f"{cell}: {storage[node][role][0]['name']} on {node} is not gated by {other}")
    cellmap = {}
    for suffix, node in (("q", first), ("qb", second)):
        for role in ("pu", "pd", "pg"):
            cellmap[f"{role}_{suffix}"] = storage[node][role][0]
    return cellmap


# ngspice sweeps

def geometries(cellmap):
    """Each distinct (kind, w, l) of the cell, and the W and L steps around it."""
    found = []
    for role in ROLES:
        device = cellmap[role]
        key = (device["kind"], device["w"], device["l"])
        if key not in found:
            found.append(key)
    return found


def sweep_devices(found):
    devices = []
    for kind, width, length in found:
        for step_w, step_l in ((0, 0), (-DELTA_W, 0), (DELTA_W, 0), (0, -DELTA_L), (0, DELTA_L)):
            devices.append((kind, width + step_w, length + step_l))
    return devices


def write_deck(path, header, netlist, devices):
    """One deck for every device: gate swept at two drain voltages, body tied to source."""
    lines = ["drv fit: subthreshold sweeps of the cell's devices",
             f".include {header}",
             f".include {netlist}",
             "",
             "vg g 0 0",
             f"vd d 0 {VDS_FIT}",
             "egp gp 0 g 0 -1"]
    for index, (kind, width, length) in enumerate(devices):
        sign, gate = (1, "g") if kind == "nmos" else (-1, "gp")
        lines.append(f"ed{index} d{index} 0 d 0 {sign}")
        lines.append(f"x{index} d{index} {gate} 0 0 sg13_lv_{kind} w={width * 1e6:.4f}u l={length * 1e6:.4f}u")
    currents = " ".join(f"i(ed{index})" for index in range(len(devices)))
    lines += ["",
              ".control",
              f"dc vg 0 {VGS_STOP} {VGS_STEP} vd {VDS_VTH} {VDS_FIT} {VDS_FIT - VDS_VTH}",
              f"wrdata sweep.dat v(d) {currents}",
              ".endc",
              ".end", ""]
    Path(path).write_text("\n".join(lines))


def run_ngspice(folder, deck):
    log = Path(folder, "fit.log")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.search(r"^\s*error|simulation interrupted|timestep too small|singular matrix", line, re.I)]
    if done.returncode != 0 or trouble:
        raise FitError(f"ngspice failed on {deck} (exit {done.returncode}): "
                       f"{trouble[0].strip() if trouble else 'see ' + str(log)}")


def read_sweep(path, count):
    """{(vds, device): [(vgs, |id|)]} from wrdata's columns: vg, vd, then vg and a current for each device."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file, so ngspice wrote no sweep")
    columns = 2 * (count + 1)
    table = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise FitError(f"{path}:{number}: expected {columns} numbers, found '{line.strip()[:60]}'")
        gate, drain = row[0], row[1]
        if any(abs(row[column] - gate) > 1e-9 for column in range(2, columns, 2)):
            raise FitError(f"{path}:{number}: the sweep columns disagree on the gate voltage")
        for device in range(count):
            table.setdefault((round(drain, 6), device), []).append((gate, abs(row[3 + 2 * device])))
    expected = round(VGS_STOP / VGS_STEP) + 1
    for drain in (VDS_VTH, VDS_FIT):
        for device in range(count):
            points = table.get((round(drain, 6), device), [])
            if len(points) != expected:
                raise FitError(f"{path}: {len(points)} points at {drain} V for device {device}, expected {expected}")
    return table


# fit

def fit_subthreshold(points, drain, temp_c):
    """Slope factor and off-current (A at Vgs = 0) from the points in the fit window, Eq. 8 of the paper."""
    vt = thermal_voltage(temp_c)
    window = [(gate, math.log(current / (1 - math.exp(-drain / vt))))
              for gate, current in points if FIT_WINDOW[0] - 1e-9 <= gate <= FIT_WINDOW[1] + 1e-9 and current > 0]
    if len(window) < 5:
        raise FitError(f"only {len(window)} positive currents in the fit window {FIT_WINDOW} V")
    count = len(window)
    mean_x = sum(x for x, _ in window) / count
    mean_y = sum(y for _, y in window) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in window) / sum((x - mean_x) ** 2 for x, _ in window)
    intercept = mean_y - slope * mean_x
    if slope * vt < 0.1:
        raise FitError("the drain current does not rise with the gate voltage in the fit window")
    worst = max(abs(y - intercept - slope * x) for x, y in window)
    if worst > 0.1:
        raise FitError(f"the current departs from an exponential by {100 * worst:.0f} % in the fit window")
    slope_factor = 1 / (slope * vt)
    if not 1.0 <= slope_factor <= 3.0:
        raise FitError(f"slope factor {slope_factor:.3f} is outside 1 to 3, so the sweep is not subthreshold")
    return slope_factor, math.exp(intercept)


def threshold(points, current):
    """Gate voltage at which the drain current reaches this value, interpolated in log current."""
    for (gate0, current0), (gate1, current1) in zip(points, points[1:]):
        if current0 < current <= current1:
            share = math.log(current / current0) / math.log(current1 / current0)
            return gate0 + share * (gate1 - gate0)
    raise FitError(f"the drain current never reaches {current:.3g} A")


def fit_devices(table, devices, temp_c):
    """Fit of each geometry, with d ln(Ioff)/dW and /dL from its neighbours."""
    vt = thermal_voltage(temp_c)
    fits = {}
    for start in range(0, len(devices), 5):
        results = []
        for index in range(start, start + 5):
            kind, width, length = devices[index]
            try:
                slope_factor, off = fit_subthreshold(table[(round(VDS_FIT, 6), index)], VDS_FIT, temp_c)
                vth = threshold(table[(round(VDS_VTH, 6), index)], VTH_CURRENT_PER_SQUARE * width / length)
            except FitError as error:
                raise FitError(f"{kind} {width * 1e6:.3f}/{length * 1e6:.3f} um: {error}") from None
            results.append((slope_factor, off, vth))
        kind, width, length = devices[start]
        slope_factor, off, vth = results[0]
        fits[(kind, width, length)] = {
            "n": slope_factor, "ioff": off, "vth": vth,
            "i0": off / ((width / length) * math.exp(-vth / (slope_factor * vt))),
            "dlnioff_dw": math.log(results[2][1] / results[1][1]) / (2 * DELTA_W),
            "dlnioff_dl": math.log(results[4][1] / results[3][1]) / (2 * DELTA_L),
        }
    return fits


def read_kit_mismatch(pdk_root):
    path = Path(pdk_root, MISMATCH_LIBRARY)
    if not path.is_file():
        raise FitError(f"{path}: no such file, so the kit's mismatch sigmas are unknown")
    values = dict(re.findall(r"^\.param\s+sg13g2_lv_(\w+?)_mm\s*=\s*(\S+)", path.read_text(), re.M))
    mismatch = {}
    for kind in ("nmos", "pmos"):
        try:
            mismatch[kind] = {key: float(values[f"{kind}_{key}"]) for key in ("delvto", "factuo", "dw", "dl")}
        except (KeyError, ValueError):
            raise FitError(f"{path}: no complete set of sg13g2_lv_{kind} mismatch parameters") from None
    return mismatch


def device_sigmas(fit, kind, width, length, mismatch):
    """Local sigma of Vth (V) and of ln(beta) for one device, as the kit's agauss draws them."""
    kit = mismatch[kind]
    area = width * length * 1e12
    sigma_vth = kit["delvto"] / math.sqrt(area)
    sigma_beta = math.sqrt((fit["dlnioff_dw"] * kit["dw"]) ** 2 + (fit["dlnioff_dl"] * kit["dl"]) ** 2
                           + (kit["factuo"] / math.sqrt(area)) ** 2)
    return sigma_vth, sigma_beta


def cell_parameters(cellmap, fits, mismatch, temp_c):
    cell = {"temp_c": temp_c, "devices": {}}
    for role in ROLES:
        device = cellmap[role]
        key = (device["kind"], device["w"], device["l"])
        sigma_vth, sigma_beta = device_sigmas(fits[key], *key, mismatch)
        cell["devices"][role] = {"kind": device["kind"], "w_um": device["w"] * 1e6, "l_um": device["l"] * 1e6,
                                 "n": fits[key]["n"], "ioff": fits[key]["ioff"], "vth": fits[key]["vth"],
                                 "i0": fits[key]["i0"], "sigma_vth": sigma_vth, "sigma_beta": sigma_beta}
    return cell


# model

def _checked(cell):
    """(thermal voltage, {role: (n, ioff)}) with every role present and positive."""
    if not isinstance(cell, dict) or "temp_c" not in cell or "devices" not in cell:
        raise FitError("the cell parameters need temp_c and devices")
    devices = {}
    for role in ROLES:
        device = cell["devices"].get(role)
        if device is None:
            raise FitError(f"no parameters for {role}")
        for key in ("n", "ioff"):
            value = device.get(key)
            if value is None:
                name = "slope factor n" if key == "n" else "off-current ioff"
                raise FitError(f"{role} has no {name}")
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise FitError(f"{role} has {key} = {value!r}, which must be a positive number")
        if device["n"] < 1:
            raise FitError(f"{role} has n = {device['n']}, below the ideal 1")
        devices[role] = (device["n"], device["ioff"])
    return thermal_voltage(cell["temp_c"]), devices


def _roles(devices, low):
    """Numbered roles 1 to 6 for the state in which node 'q' or 'qb' is low."""
    if low == "q":
        return {number: devices[role] for number, role in zip(range(1, 7), ROLES)}
    return {number: devices[MIRROR[role]] for number, role in zip(range(1, 7), ROLES)}


def initial_retention_voltage(cell, low="q"):
    """DRV(0), Eq. 9: unity loop gain with the stored nodes at the rails."""
    vt, devices = _checked(cell)
    (n1, i1), (n2, i2), (n3, i3), (n4, i4), (n5, i5), _ = _roles(devices, low).values()
    argument = (1 / n3 + 1 / n4) * i4 / (i2 * i3) * (i5 / n2 + i1 * (1 / n1 + 1 / n2))
    return vt / (1 / n2 + 1 / n3) * math.log(argument)


def stored_nodes(cell, rail, low="q"):
    """Low and high node voltages on this rail with the other node at its rail, Eqs. 10 and 11."""
    vt, devices = _checked(cell)
    (n1, i1), (n2, i2), (n3, i3), (n4, i4), (n5, i5), _ = _roles(devices, low).values()
    low_node = vt * (i1 + i5) / i2 * math.exp(-rail / (n2 * vt))
    high_node = rail - vt * i4 / i3 * math.exp(-rail / (n3 * vt))
    return low_node, high_node


def _current(device, gate_source, drain_source, vt):
    slope_factor, off = device
    return off * math.exp(gate_source / (slope_factor * vt)) * (1 - math.exp(-drain_source / vt))


def node_voltage(devices, side, other, rail, vt):
    """Voltage of node 'q' or 'qb' with the other node held at 'other', bitlines at the rail, WL low."""
    pull_up, pull_down, access = devices[f"pu_{side}"], devices[f"pd_{side}"], devices[f"pg_{side}"]

    def inflow(node):
        return (_current(pull_up, rail - other, rail - node, vt) + _current(access, -node, rail - node, vt)
                - _current(pull_down, other, node, vt))

    low, high = 0.0, rail
    while high - low > 1e-7 * rail:
        middle = 0.5 * (low + high)
        if inflow(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def states(cell, rail, points=160):
    """Fixed points of the cell on this rail, as node-q voltages, from the loop map q -> qb -> q."""
    vt, devices = _checked(cell)
    found, previous = [], None
    for step in range(points + 1):
        q = rail * step / points
        residue = node_voltage(devices, "q", node_voltage(devices, "qb", q, rail, vt), rail, vt) - q
        if previous is not None and (residue > 0) != (previous[1] > 0):
            q0, r0 = previous
            found.append(q0 + (q - q0) * r0 / (r0 - residue))
        previous = (q, residue)
    return found


def retention_voltage(cell, top=0.6, resolution=1e-5):
    """Refined DRV: the lowest rail on which the cell still has two stable states.

    The stored nodes are solved from Eqs. 2, 3 and 8 with the node currents in full, so the loop gain
    reaches one where a stored state meets the metastable point, not at the rails as in DRV(0).
    """
    _checked(cell)
    if len(states(cell, top)) < 3:
        raise FitError(f"the model holds no two states even on a {1000 * top:.0f} mV rail")
    low = max(0.25 * min(initial_retention_voltage(cell, "q"), initial_retention_voltage(cell, "qb")), 0.002)
    while len(states(cell, low)) >= 3:
        low *= 0.5
        if low < 1e-3:
            raise FitError("the model still holds two states below 1 mV")
    high = top
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if len(states(cell, middle)) >= 3:
            high = middle
        else:
            low = middle
    return high


def lost_state(cell, rail):
    """'q' or 'qb', the node that was low in the state that is gone just below this rail."""
    vt, devices = _checked(cell)
    below = rail * (1 - 1e-3)
    found = states(cell, below)
    if len(found) != 1:
        raise FitError(f"the cell still has {len(found)} fixed points {1000 * below:.3f} mV, just below its DRV")
    q = found[0]
    return "q" if q > node_voltage(devices, "qb", q, below, vt) else "qb"


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise FitError("the mismatch draws do not determine every coefficient of the linear form")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def sensitivity_fit(cell, matched, draws=DRAWS, seed=SEED):
    """Eq. 13 for the state with q low: {role: (dDRV/dVth, dDRV/d(dbeta/beta))}.

    The coefficients are fitted by least squares to the refined model over draws of the kit's local
    mismatch, as the paper fitted its own to SPICE. Each draw loses one of the two states, and a draw
    that loses the qb-low state enters with its devices mirrored, so one set of coefficients serves both.
    """
    vt, _ = _checked(cell)
    variables = [(role, key) for key in ("sigma_vth", "sigma_beta") for role in ROLES]
    sigmas = []
    for role, key in variables:
        sigma = cell["devices"][role].get(key)
        if sigma is None or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0:
            raise FitError(f"{role} has no usable {key}")
        sigmas.append(sigma)
    used = [index for index, sigma in enumerate(sigmas) if sigma > 0]
    if not used:
        return {role: (0.0, 0.0) for role in ROLES}

    generator = random.Random(seed)
    normal = [[0.0] * len(used) for _ in used]
    right = [0.0] * len(used)
    for _ in range(draws):
        shifts = {variable: generator.gauss(0.0, sigma) for variable, sigma in zip(variables, sigmas)}
        drawn = {"temp_c": cell["temp_c"], "devices": {}}
        for role in ROLES:
            device = cell["devices"][role]
            factor = math.exp(-shifts[(role, "sigma_vth")] / (device["n"] * vt) + shifts[(role, "sigma_beta")])
            drawn["devices"][role] = {"n": device["n"], "ioff": device["ioff"] * factor}
        rail = retention_voltage(drawn)
        mirrored = lost_state(drawn, rail) == "qb"
        row = []
        for index in used:
            role, key = variables[index]
            row.append(shifts[(MIRROR[role] if mirrored else role, key)] / sigmas[index])
        for i, value in enumerate(row):
            right[i] += value * (rail - matched)
            for j, other in enumerate(row):
                normal[i][j] += value * other
    solution = _solve(normal, right)
    coefficients = {role: [0.0, 0.0] for role in ROLES}
    for index, value in zip(used, solution):
        role, key = variables[index]
        coefficients[role][0 if key == "sigma_vth" else 1] = value / sigmas[index]
    return {role: tuple(pair) for role, pair in coefficients.items()}


def mismatch_spread(cell, coefficients):
    """Mean and sigma of the DRV shift under local mismatch, the worse of the two stored states.

    Each state's shift is the linear form, so the two are jointly normal with zero mean, and the larger
    of them follows Clark's moments of the maximum of two normal variables.
    """
    variances, covariance = [0.0, 0.0], 0.0
    for role in ROLES:
        device = cell["devices"][role]
        for index, key in enumerate(("sigma_vth", "sigma_beta")):
            first = coefficients[role][index] * device[key]
            second = coefficients[MIRROR[role]][index] * device[key]
            variances[0] += first * first
            variances[1] += second * second
            covariance += first * second
    spread = math.sqrt(max(variances[0] + variances[1] - 2 * covariance, 0.0))
    mean = spread / math.sqrt(2 * math.pi)
    return mean, math.sqrt(max(0.5 * (variances[0] + variances[1]) - mean * mean, 0.0))


def model(cell, draws=DRAWS):
    matched = retention_voltage(cell)
    coefficients = sensitivity_fit(cell, matched, draws)
    shift, sigma = mismatch_spread(cell, coefficients)
    return {"drv0": max(initial_retention_voltage(cell, low) for low in ("q", "qb")),
            "drv": matched, "drv_mean": matched + shift, "drv_sigma": sigma,
            "drv_3sigma": matched + shift + 3 * sigma, "coefficients": coefficients}


def figures(cell, result):
    lines = [f"{name}_mv = {1000 * result[name]:.2f}" for name in ("drv0", "drv", "drv_mean", "drv_3sigma")]
    lines.append(f"drv_sigma_mv = {1000 * result['drv_sigma']:.2f}")
    for role in ("pd_q", "pg_q", "pu_q"):
        device = cell["devices"][role]
        short = role[:2]
        lines.append(f"n_{short} = {device['n']:.4f}")
        if "vth" in device:
            lines.append(f"ioff_{short}_pa = {1e12 * device['ioff']:.4g}")
            lines.append(f"vth_{short}_mv = {1000 * device['vth']:.1f}")
    return lines


def describe(cell, result):
    vt, _ = _checked(cell)
    rows = ["role   kind  W/L um       n      Ioff pA   Vth mV  sigma Vth mV  sigma beta %  dDRV/dVth  dDRV/(dB/B) mV"]
    form = result["coefficients"]
    for role in ROLES:
        device = cell["devices"][role]
        size = f"{device.get('w_um', 0):.3f}/{device.get('l_um', 0):.3f}"
        rows.append(f"{role:6} {device.get('kind', '?'):5} {size:12} {device['n']:.3f} {1e12 * device['ioff']:9.4g} "
                    f"{1000 * device.get('vth', float('nan')):8.1f} {1000 * device.get('sigma_vth', float('nan')):12.2f} "
                    f"{100 * device.get('sigma_beta', float('nan')):13.2f} {form[role][0]:10.3f} "
                    f"{1000 * form[role][1]:14.2f}")
    rows.append(f"temperature {cell['temp_c']} C, kT/q {1000 * vt:.3f} mV")
    low, high = stored_nodes(cell, result["drv0"])
    rows.append(f"Eqs. 10 and 11 at DRV(0): low node {1000 * low:.2f} mV, high node {1000 * high:.2f} mV")
    for name in ("drv0", "drv", "drv_mean", "drv_3sigma", "drv_sigma"):
        rows.append(f"{name} {1000 * result[name]:.2f} mV")
    return "\n".join(rows)


# command line

def sized(cellmap, sizes):
    """The cell with some roles resized, 'pd=0.6/0.22' for both pull-downs and so on."""
    for text in sizes:
        try:
            role, size = text.split("=")
            width, length = (float(value) * 1e-6 for value in size.split("/"))
        except ValueError:
            raise FitError(f"'{text}' is not ROLE=W/L in um (pd, pg or pu)") from None
        if role not in ("pd", "pg", "pu"):
            raise FitError(f"'{role}' is not a role, use pd, pg or pu")
        for suffix in ("q", "qb"):
            cellmap[f"{role}_{suffix}"] = dict(cellmap[f"{role}_{suffix}"], w=width, l=length)
    return cellmap


def fitted_cell(netlist, header, folder, temp_c, pdk_root, cell_name="bitcell", sizes=()):
    netlist, header, folder = Path(netlist), Path(header), Path(folder)
    for path in (netlist, header):
        if not path.is_file():
            raise FitError(f"{path}: no such file")
    cellmap = sized(parse_cell(netlist.read_text(), cell_name), sizes)
    mismatch = read_kit_mismatch(pdk_root)
    devices = sweep_devices(geometries(cellmap))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "fit.sp"
    sweep = folder / "sweep.dat"
    if sweep.exists():
        sweep.unlink()
    write_deck(deck, header.resolve(), netlist.resolve(), devices)
    run_ngspice(folder, deck)
    fits = fit_devices(read_sweep(sweep, len(devices)), devices, temp_c)
    return cell_parameters(cellmap, fits, mismatch, temp_c)


def main(arguments):
    parser = argparse.ArgumentParser(prog="drv.py", description="DRV of the bitcell from a subthreshold fit")
    parser.add_argument("--params", help="cell parameters in JSON, in place of the ngspice fit")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--cell", default="bitcell")
    parser.add_argument("--size", action="append", default=[], help="ROLE=W/L in um, for a sizing study")
    options = parser.parse_args(arguments)

    if options.params:
        path = Path(options.params)
        if not path.is_file():
            raise FitError(f"{path}: no such file")
        try:
            cell = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: not JSON ({error})") from None
    else:
        for name in ("netlist", "header", "dir", "temp"):
            if getattr(options, name) in (None, ""):
                raise FitError(f"no --{name} given and no SIGNOFF_{name.upper()} set")
        if not os.environ.get("PDK_ROOT"):
            raise FitError("PDK_ROOT is not set, so the kit's mismatch sigmas are unknown")
        cell = fitted_cell(options.netlist, options.header, options.dir, float(options.temp),
                           os.environ["PDK_ROOT"], options.cell, options.size)
        Path(options.dir, "drv_fit.json").write_text(json.dumps(cell, indent=1) + "\n")

    result = model(cell)
    report = describe(cell, result)
    if options.dir and not options.params:
        Path(options.dir, "drv_fit.txt").write_text(report + "\n")
    print(report, file=sys.stderr)
    print("\n".join(figures(cell, result)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FitError as error:
        sys.exit(f"drv.py: {error}")

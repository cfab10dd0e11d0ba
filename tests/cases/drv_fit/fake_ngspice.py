"""Stands in for ngspice on the fit's deck; FAKE_NGSPICE picks what it does."""

import math
import os
import re
import sys
from pathlib import Path

mode = os.environ.get("FAKE_NGSPICE", "exact")
deck = Path(sys.argv[-1]).read_text()

if mode == "fail":
    print("Error: unknown subckt: x0 d0 g 0 0 nokit_nmos")
    sys.exit(1)
if mode == "error":
    print("Error on line 12 or its substitute:\n    Simulation interrupted due to error!")
    sys.exit(0)
if mode == "silent":
    sys.exit(0)
if mode == "garbled":
    Path("sweep.dat").write_text(" 0.0 5.0e-02 0.0 nan\n")
    sys.exit(0)

# Eq. 8 exactly: n = 1.35 (nmos) or 1.5 (pmos) and 1 pA per square
vt = 8.617333262e-5 * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
devices = re.findall(r"^x\d+ \S+ \S+ 0 0 sg13_lv_(nmos|pmos) w=([\d.]+)u l=([\d.]+)u", deck, re.M)
rows = []
for drain in (0.05, 0.1):
    for step in range(161):
        gate = 0.005 * step
        row = [gate, drain]
        for kind, width, length in devices:
            slope_factor = 1.35 if kind == "nmos" else 1.5
            current = 1e-12 * float(width) / float(length) * math.exp(gate / (slope_factor * vt))
            row += [gate, -current * (1 - math.exp(-drain / vt))]
        rows.append(" ".join(f"{value: .10e}" for value in row))
Path("sweep.dat").write_text("\n".join(rows) + "\n")

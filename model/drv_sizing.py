#!/usr/bin/env python3
"""DRV of candidate bitcell sizes by the fit of model/drv.py, as a Markdown table."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drv  # noqa: E402


def candidates(lengths, pull_ups, cell_ratio, access):
    """Pull-down lengths at a fixed cell ratio against the access device, crossed with pull-up widths."""
    width_over_length = cell_ratio * access[0] / access[1]
    for length in lengths:
        width = round(width_over_length * length / 0.01) * 0.01
        for pull_up in pull_ups:
            yield {"pd": (width, length), "pu": pull_up}


def gate_area(cell):
    return sum(device["w_um"] * device["l_um"] for device in cell["devices"].values())


def main(arguments):
    parser = argparse.ArgumentParser(prog="drv_sizing.py")
    parser.add_argument("--header", required=True, help="header.spice of a drv_fit run")
    parser.add_argument("--netlist", default="cells/bitcell.spice")
    parser.add_argument("--dir", default="build/drv_sizing")
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--lengths", default="0.18,0.22,0.26,0.30", help="pull-down L in um")
    parser.add_argument("--pull-ups", default="0.18/0.13,0.22/0.13,0.26/0.13,0.30/0.13", help="pull-up W/L in um")
    parser.add_argument("--cell-ratio", type=float, default=1.64)
    parser.add_argument("--access", default="0.22/0.13")
    parser.add_argument("--draws", type=int, default=drv.DRAWS)
    options = parser.parse_args(arguments)

    def pair(text):
        try:
            width, length = (float(value) for value in text.split("/"))
        except ValueError:
            raise drv.FitError(f"'{text}' is not W/L in um") from None
        return width, length

    if not os.environ.get("PDK_ROOT"):
        raise drv.FitError("PDK_ROOT is not set")
    lengths = [float(value) for value in options.lengths.split(",")]
    pull_ups = [pair(text) for text in options.pull_ups.split(",")]
    rows = ["| pull-down W/L (um) | pull-up W/L (um) | gate area (um2) | DRV(0) (mV) | DRV (mV) | "
            "mean (mV) | sigma (mV) | mean + 3 sigma (mV) |",
            "|---|---|---|---|---|---|---|---|"]
    for index, sizes in enumerate(candidates(lengths, pull_ups, options.cell_ratio, pair(options.access))):
        overrides = [f"{role}={width:.3f}/{length:.3f}" for role, (width, length) in sizes.items()]
        overrides.append(f"pg={options.access}")
        cell = drv.fitted_cell(options.netlist, options.header, Path(options.dir, str(index)), options.temp,
                               os.environ["PDK_ROOT"], sizes=overrides)
        result = drv.model(cell, options.draws)
        pull_down, pull_up = sizes["pd"], sizes["pu"]
        rows.append(f"| {pull_down[0]:.2f}/{pull_down[1]:.2f} | {pull_up[0]:.2f}/{pull_up[1]:.2f} | "
                    f"{gate_area(cell):.3f} | {1000 * result['drv0']:.1f} | {1000 * result['drv']:.1f} | "
                    f"{1000 * result['drv_mean']:.1f} | {1000 * result['drv_sigma']:.1f} | "
                    f"{1000 * result['drv_3sigma']:.1f} |")
        print(rows[-1], file=sys.stderr)
    print(f"Model at {options.temp:g} C, {options.draws} mismatch draws for the linear form.\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except drv.FitError as error:
        sys.exit(f"drv_sizing.py: {error}")

#!/usr/bin/env python3
"""Data-retention voltage: the rail at which the smaller hold SNM lobe of a bitcell closes."""

import sys

from snm import InputError, check_swing, curve_paths, lobes, read_table

CURVES = ("drv_q.dat", "drv_qb.dat")


def by_rail(rows, name):
    """{rail: [(forced, response)]} from rows of (forced, response, rail), one block for each rail."""
    blocks, last = {}, None
    for forced, response, rail in rows:
        key = round(rail, 6)
        if key != last and key in blocks:
            raise InputError(f"{name}: the rail {rail:.6g} V appears in two separate blocks")
        blocks.setdefault(key, []).append((forced, response))
        last = key
    return blocks


def margins(forced_q_rows, forced_qb_rows, names=("forced-Q curves", "forced-QB curves")):
    """[(rail, smaller lobe)] in volts, one for each rail swept."""
    first, second = by_rail(forced_q_rows, names[0]), by_rail(forced_qb_rows, names[1])
    if first.keys() != second.keys():
        odd = sorted(first.keys() ^ second.keys())
        raise InputError(f"{names[0]} and {names[1]} do not hold the same rails (for example {odd[0]:.6g} V)")
    table = []
    for rail in first:
        where = tuple(f"{name} at {rail:.6g} V" for name in names)
        table.append((rail, min(lobes(first[rail], second[rail], where))))
    return table


def retention_voltage(table):
    """The rail, in volts, below which the margin first drops to zero or less, coming down from the top."""
    if len({rail for rail, _ in table}) != len(table) or len(table) < 2:
        raise InputError("the SNM table needs at least two rails, each once")
    table = sorted(table, reverse=True)
    if table[0][1] <= 0:
        raise InputError(f"the cell holds no margin even at {1000 * table[0][0]:.0f} mV, the top of the sweep")
    for (upper, above), (lower, below) in zip(table, table[1:]):
        if below <= 0:
            return lower + (upper - lower) * below / (below - above)
    raise InputError(f"the cell still holds both states at {1000 * table[-1][0]:.0f} mV, the bottom of the sweep")


def main(arguments):
    paths = curve_paths(arguments, "drv.py [FORCED_Q_CURVES FORCED_QB_CURVES]", CURVES)
    curves = [read_table(path, 3) for path in paths]

    # Near the DRV an inverter hardly swings, so only the top rail is checked for a live node
    for rows, path in zip(curves, paths):
        top = max(row[2] for row in rows)
        check_swing([row[:2] for row in rows if row[2] == top], f"{path} at {top:.6g} V")
    table = margins(*curves, [str(path) for path in paths])
    print(f"drv_mv = {1000 * retention_voltage(table):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        sys.exit(f"drv.py: {error}")

#!/usr/bin/env python3
"""Static noise margin of a bitcell from its two forced-node transfer curves."""

import bisect
import math
import os
import sys
from pathlib import Path

CURVES = ("snm_q.dat", "snm_qb.dat")


class InputError(Exception):
    pass


def read_table(path, columns):
    """Rows of exactly this many finite numbers, as wrdata writes them."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            row = ()
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise InputError(f"{path}:{number}: expected {columns} numbers, found '{line.strip()[:60]}'")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: holds {len(rows)} data rows, a curve needs at least 2")
    return rows


def check_fresh(paths, folder):
    """A data file older than the run's deck is left over from an earlier run."""
    deck = Path(folder, "run.sp")
    if deck.is_file():
        for path in paths:
            if Path(path).is_file() and Path(path).stat().st_mtime < deck.stat().st_mtime:
                raise InputError(f"{path} is older than {deck}, so this run did not write it")


def check_swing(rows, name):
    """A forced node that reaches no device leaves the other node flat, which still gives a number."""
    low, high = min(rows), max(rows)
    span = high[0] - low[0]
    if low[1] - high[1] < span / 4:
        raise InputError(f"{name}: the response falls by {low[1] - high[1]:.4g} V over the {span:.4g} V swept, "
                         "less than a quarter, so the forced node does not seem to drive the cell")


def _along_diagonal(points, name):
    """c = x - y and x, in rising c, which must change monotonically along the sweep."""
    pairs = [(x - y, x) for x, y in points]
    steps = [later[0] - earlier[0] for earlier, later in zip(pairs, pairs[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        index = next(i for i, step in enumerate(steps) if step * steps[0] <= 0)
        x, y = points[index + 1]
        raise InputError(f"{name}: the curve is not monotonic along x - y (at x = {x:.6g}, y = {y:.6g})")
    return [list(column) for column in zip(*sorted(pairs))]


def _x_at(curve, c):
    keys, xs = curve
    index = min(max(bisect.bisect_left(keys, c), 1), len(keys) - 1)
    c0, c1, x0, x1 = keys[index - 1], keys[index], xs[index - 1], xs[index]
    return x0 + (x1 - x0) * (c - c0) / (c1 - c0)


def lobes(forced_q, forced_qb, names=("forced-Q curve", "forced-QB curve")):
    """Side of the largest square in each lobe, in volts, as (Q high, Q low).

    forced_q holds (V(Q), V(QB)) from sweeping Q, forced_qb holds (V(QB), V(Q)) from sweeping QB.
    A lobe that has closed gives zero or less.
    """
    first = _along_diagonal(forced_q, names[0])
    second = _along_diagonal([(q, qb) for qb, q in forced_qb], names[1])

    # Opposite corners of a square lie on one line x - y = c
    low = max(first[0][0], second[0][0])
    high = min(first[0][-1], second[0][-1])
    if low >= high:
        raise InputError(f"{names[0]} and {names[1]} share no range of x - y")
    cuts = sorted({low, high, *(c for c in first[0] + second[0] if low < c < high)})
    gaps = [_x_at(second, c) - _x_at(first, c) for c in cuts]

    # Split the butterfly at the metastable point, where the gap rises through zero, with the
    # Q-high lobe above it. Past each stable point the gap takes the far lobe's sign (by up to
    # the read disturb), so no other split will do. A cell that has lost a state has no such
    # zero, and the best split left then gives that lobe zero or less.
    above = gaps[:]
    for index in range(len(gaps) - 2, -1, -1):
        above[index] = max(gaps[index], above[index + 1])
    below, deepest = [], -math.inf
    for gap in gaps:
        deepest = max(deepest, -gap)
        below.append(deepest)
    splits = [0, len(gaps) - 1, *(index for index in range(len(gaps) - 1) if gaps[index + 1] >= gaps[index])]
    split = max(splits, key=lambda index: min(above[index], below[index]))
    return above[split], below[split]


def curve_paths(arguments, usage, names=CURVES):
    """The two curve files: given, or the run folder's own when signoff runs the script."""
    if len(arguments) == 2:
        return arguments
    if not arguments and os.environ.get("SIGNOFF_DIR"):
        paths = [Path(os.environ["SIGNOFF_DIR"], name) for name in names]
        check_fresh(paths, os.environ["SIGNOFF_DIR"])
        return paths
    raise InputError(f"usage: {usage}, or with SIGNOFF_DIR set to the run folder")


def main(arguments):
    paths = curve_paths(arguments, "snm.py [FORCED_Q_CURVE FORCED_QB_CURVE]")
    curves = [read_table(path, 2) for path in paths]
    for rows, path in zip(curves, paths):
        check_swing(rows, path)
    high, low = lobes(*curves, [str(path) for path in paths])
    for name, volts in (("snm_mv", min(high, low)), ("snm_hi_mv", high), ("snm_lo_mv", low)):
        print(f"{name} = {round(1000 * volts, 3) + 0.0:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        sys.exit(f"snm.py: {error}")

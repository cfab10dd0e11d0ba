#!/usr/bin/env python3
"""Compare the sampled Q bits of a macro bench with its check list.

usage: bitcheck.py CHECKS --pat 0|1 --vdd VOLTS [--log run.log]

A sample counts as a 1 above 90 % of the supply and as a 0 below 10 %; anything between is an
error. Prints bit_errors (all kinds), bits_checked (the samples of kind "wake"), and the errors of
each kind.
"""

import argparse
import os
import re
import sys
from pathlib import Path

KINDS = ("pre", "hold", "wake")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CheckError(Exception):
    pass


def read_checks(path):
    checks = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the check list {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in KINDS or words[2] not in ("0", "1"):
            raise CheckError(f"{path}:{number}: expected 'measure kind 0|1', got '{line}'")
        checks.append((words[0].lower(), words[1], int(words[2])))
    if not checks:
        raise CheckError(f"{path} lists no checks")
    return checks


def read_values(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read the simulation log {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def level(volts, supply):
    if volts > 0.9 * supply:
        return 1
    if volts < 0.1 * supply:
        return 0
    return None


def compare(checks, values, pat, supply):
    errors = dict.fromkeys(KINDS, 0)
    missing = [name for name, _, _ in checks if name not in values]
    if missing:
        raise CheckError(f"{len(missing)} samples were not measured, the first is {missing[0]}")
    for name, kind, base in checks:
        if level(values[name], supply) != base ^ pat:
            errors[kind] += 1
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("checks")
    parser.add_argument("--pat", required=True, help="0 for the checkerboard, 1 for its inverse")
    parser.add_argument("--vdd", required=True, help="supply of the Q outputs, volts")
    parser.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        try:
            pat = float(args.pat)
        except ValueError:
            pat = None
        if pat not in (0.0, 1.0):
            raise CheckError(f"--pat takes 0 or 1, not '{args.pat}'")
        try:
            supply = float(args.vdd)
        except ValueError:
            raise CheckError(f"--vdd takes volts, not '{args.vdd}'") from None
        if not 0.5 < supply < 2.0:
            raise CheckError(f"--vdd {supply} V is no supply of this macro")
        log = args.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if os.environ.get("SIGNOFF_DIR") else None)
        if log is None:
            raise CheckError("give --log, or run under signoff with SIGNOFF_DIR set")
        checks = read_checks(args.checks)
        errors = compare(checks, read_values(log), int(pat), supply)
    except CheckError as error:
        print(f"bitcheck: {error}", file=sys.stderr)
        return 2
    print(f"bit_errors = {sum(errors.values())}")
    print(f"bits_checked = {sum(kind == 'wake' for _, kind, _ in checks)}")
    for kind in KINDS:
        print(f"{kind}_errors = {errors[kind]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bit-weight error of the DAC array from the currents that benches/dac_weights.sp writes."""

import argparse
import math
import os
import sys
from pathlib import Path

SIDES = ("p", "n")
HALVES = ("h", "l")
BITS = tuple(range(8, -1, -1))
GROUPS = tuple(f"{side}{half}{bit}" for side in SIDES for half in HALVES for bit in BITS)
# the binary groups of one side hold 2 x 511 units
SIDE_UNITS = 2 * (2 ** len(BITS) - 1)


class MeasureError(Exception):
    pass


def read_currents(text):
    """Frequency and the (top_p, top_n) currents of every run, keyed base or group."""
    frequency = None
    currents = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "frequency" and len(fields) == 2:
                frequency = float(fields[1])
                continue
            if len(fields) != 3:
                raise ValueError
            name = fields[0].removeprefix("vsel_")
            values = (float(fields[1]), float(fields[2]))
        except ValueError:
            raise MeasureError(f"line {number} is not understood: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number} holds a value that is not finite")
        if name != "base" and name not in GROUPS:
            raise MeasureError(f"line {number} names no group: {name}")
        if name in currents:
            raise MeasureError(f"{name} is given twice")
        currents[name] = values
    if frequency is None or frequency <= 0:
        raise MeasureError("no positive stimulus frequency")
    missing = [name for name in ("base",) + GROUPS if name not in currents]
    if missing:
        raise MeasureError(f"no run for {', '.join(missing)}")
    return frequency, currents


def capacitances(frequency, currents):
    """Each group's capacitance to its own top plate: its run less the base run, 1 V stimulus."""
    omega = 2 * math.pi * frequency
    result = {}
    for group in GROUPS:
        column = SIDES.index(group[0])
        value = (currents[group][column] - currents["base"][column]) / omega
        if value <= 0:
            raise MeasureError(f"{group} has no capacitance to its top plate ({value:.3e} F)")
        result[group] = abs(value)
    return result


def weight_errors(capacitance):
    """Error of each group against its binary weight, in units of its side's mean unit (LSB)."""
    errors = {}
    for side in SIDES:
        members = [group for group in GROUPS if group[0] == side]
        unit = sum(capacitance[group] for group in members) / SIDE_UNITS
        for group in members:
            errors[group] = capacitance[group] / unit - 2 ** int(group[2:])
    return errors


def worst(errors):
    group = max(errors, key=lambda name: abs(errors[name]))
    return group, abs(errors[group])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="weights.txt (default: in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.file) if args.file else Path(os.environ.get("SIGNOFF_DIR", ".")) / "weights.txt"
    try:
        frequency, currents = read_currents(path.read_text())
        capacitance = capacitances(frequency, currents)
        errors = weight_errors(capacitance)
    except (OSError, MeasureError) as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        return 1
    for side in SIDES:
        members = [group for group in GROUPS if group[0] == side]
        unit = sum(capacitance[group] for group in members) / SIDE_UNITS
        print(f"# side {side}: mean unit {unit * 1e15:.4f} fF")
    for group in GROUPS:
        print(f"# {group}: {capacitance[group] * 1e15:9.3f} fF, error {errors[group]:+.4f} LSB")
    group, value = worst(errors)
    print(f"# worst group {group}")
    print(f"weight_error_lsb = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Linearity bench: dac_array weights at one mismatch seed, then DNL and INL of the model."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import block_runs  # noqa: E402
from scripts import model_parameters as parameters  # noqa: E402
from scripts import model_run  # noqa: E402
from scripts.model_parameters import GROUPS, HALVES, UNITS, WEIGHT_NAMES, weight_name  # noqa: E402

BITS = parameters.BITS
CODES = 1024
BINARY_TOLERANCE = 0.4
PARAMETER_NAMES = parameters.ARRAY_NAMES
MODEL_SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "ottsar_model.sv",
                 ROOT / "benches" / "linearity_tb.sv"]


class BenchError(RuntimeError):
    pass


def binary_deviations(weights):
    """Groups further than BINARY_TOLERANCE from their binary share of their half.

    Two exchanged groups are off by a factor of 2 at least, while mismatch moves a group by a
    few percent at most. Such groups are reported rather than refused, because a wrongly
    wired array must still show its DNL. Values that are no capacitance raise.
    """
    deviations = []
    for half in HALVES:
        values = {group: weights[weight_name(half, group)] for group in GROUPS}
        if not all(np.isfinite(value) and value > 0 for value in values.values()):
            raise BenchError(f"half {half} has a weight that is not a positive number")
        unit = sum(values.values()) / (CODES // 2)
        for group, value in values.items():
            ratio = value / (unit * UNITS[group])
            if abs(ratio - 1) > BINARY_TOLERANCE:
                deviations.append(f"{weight_name(half, group)} is {ratio:.3f} times its binary share")
    for side in "pn":
        if not weights[f"parasitic_{side}"] >= 0:
            raise BenchError(f"top-plate parasitic of side {side} is negative")
    return deviations


def unit_spread(weights):
    """Relative sigma of one unit, from the groups' errors over the root of their unit counts."""
    unit = sum(weights[name] for name in WEIGHT_NAMES) / (2 * CODES)
    errors = [(weights[weight_name(half, group)] - UNITS[group] * unit)
              / (unit * math.sqrt(UNITS[group])) for half in HALVES for group in GROUPS]
    return float(np.sqrt(np.mean(np.square(errors))))


def scale_mismatch(weights, factor):
    """Weights whose errors from the mean unit are multiplied by factor."""
    unit = sum(weights[name] for name in WEIGHT_NAMES) / (2 * CODES)
    scaled = dict(weights)
    for half in HALVES:
        for group in GROUPS:
            name = weight_name(half, group)
            scaled[name] = UNITS[group] * unit + factor * (weights[name] - UNITS[group] * unit)
    return scaled


# model

def write_parameters(path, weights):
    """The ideal parameter set with the array's weights and parasitics in place of its own."""
    missing = [name for name in PARAMETER_NAMES if name not in weights]
    if missing:
        raise BenchError(f"no value for {missing}")
    values = parameters.ideal() | {name: weights[name] for name in PARAMETER_NAMES}
    try:
        parameters.write(path, values, ["dac_array weights at this seed; the rest is the ideal set"])
    except parameters.ParameterError as error:
        raise BenchError(str(error)) from None


def read_parameters(path):
    """Weights and parasitics of a model parameter file."""
    try:
        values = parameters.read(path)
    except (parameters.ParameterError, OSError) as error:
        raise BenchError(str(error)) from None
    return {name: values[name] for name in PARAMETER_NAMES}


def read_transitions(text):
    """Transition voltages T(1) .. T(1023) from the testbench's `transition c volts` lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("transition"):
            continue
        words = line.split()
        try:
            code, value = int(words[1]), float(words[2])
        except (IndexError, ValueError) as error:
            raise BenchError(f"unreadable line {line!r}") from error
        if len(words) != 3 or not 1 <= code < CODES or code in found or not math.isfinite(value):
            raise BenchError(f"bad transition line {line!r}")
        found[code] = value
    if len(found) != CODES - 1:
        raise BenchError(f"{len(found)} transitions read, {CODES - 1} expected")
    return np.array([found[code] for code in range(1, CODES)])


def simulate_model(parameter_file, work):
    """Transitions of the model, noise off, with one parameter file."""
    try:
        binary = model_run.build(work, MODEL_SOURCES, "linearity_tb.vvp")
        output = model_run.simulate(binary, parameter_file, work, ["+ottsar_model_noise=0"])
    except model_run.ModelError as error:
        raise BenchError(str(error)) from None
    return read_transitions(output)


def run_model(weights, work):
    parameter_file = work / "ottsar_model.params"
    write_parameters(parameter_file, weights)
    return simulate_model(parameter_file, work)


# figures

def transfer_errors(transitions):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB.

    The LSB and the INL line are the endpoint ones, through the first and last transitions,
    as SAR datasheets usually give them.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise BenchError(f"{CODES - 1} finite transitions are needed")
    if np.any(np.diff(levels) < 0):
        raise BenchError("transitions go down, which a SAR without noise cannot do")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise BenchError("first and last transitions coincide")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl, lsb


def write_transfer(path, dnl, inl):
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, for the datasheet's plot."""
    lines = ["# code dnl_lsb inl_lsb (inl at the transition into the code)"]
    lines += [f"{code} {dnl[code - 1]:.5f} {inl[code - 1]:.5f}" for code in range(1, len(dnl) + 1)]
    Path(path).write_text("\n".join(lines) + "\n")


def best_fit_inl(transitions):
    codes = np.arange(1, CODES)
    slope, offset = np.polyfit(codes, transitions, 1)
    return (np.asarray(transitions) - (offset + slope * codes)) / slope


def largest(values):
    """Index and value of the entry of largest magnitude (the first one on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to take the largest of")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parameters",
                        help="take the weights from this parameter file, not from ngspice")
    parser.add_argument("--mismatch-scale", type=float, default=1.0,
                        help="multiply each weight's error from the mean unit")
    args = parser.parse_args()
    needed = ("dir",) if args.parameters else ("header", "netlist", "dir")
    for name in needed:
        if not getattr(args, name):
            sys.exit(f"linearity: no {name} given (SIGNOFF_{name.upper()} unset)")

    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.parameters:
            weights = read_parameters(args.parameters)
        else:
            weights = block_runs.measure_weights(args.header, args.netlist, work)
        deviations = binary_deviations(weights)
        spread = unit_spread(weights)
        if args.mismatch_scale != 1.0:
            weights = scale_mismatch(weights, args.mismatch_scale)
            deviations = binary_deviations(weights)
        transitions = run_model(weights, work)
        dnl, inl, lsb = transfer_errors(transitions)
        dnl_code, dnl_worst = largest(dnl)
        inl_code, inl_worst = largest(inl)
        _, fit_worst = largest(best_fit_inl(transitions))
        write_transfer(work / "transfer.txt", dnl, inl)
    except (BenchError, block_runs.BlockRunError) as error:
        sys.exit(f"linearity: {error}")

    if args.parameters or args.mismatch_scale != 1.0:
        print(f"# estimate: weights of {args.parameters or 'this seed'}, "
              f"errors scaled by {args.mismatch_scale:g}")
    else:
        print("# model with the dac_array weights measured at this seed, noise off")
    print("# offset, bit periods and settling are the ideal set's, which leave DNL and INL to the weights")
    for deviation in deviations:
        print(f"# not binary: {deviation}")
    print(f"# unit spread {100 * spread:.3f} % from the group errors, before any scaling")
    print(f"# top-plate parasitic {weights['parasitic_p'] * 1e15:.2f} fF (p), "
          f"{weights['parasitic_n'] * 1e15:.2f} fF (n)")
    print(f"# lsb {lsb * 1e3:.5f} mV, midscale transition {transitions[CODES // 2 - 1] / lsb:+.3f} LSB")
    print(f"# worst dnl {dnl_worst:+.4f} LSB at code {dnl_code + 1}, "
          f"worst inl {inl_worst:+.4f} LSB at transition {inl_code + 1}, "
          f"best-fit inl {abs(fit_worst):.4f} LSB")
    print(f"dnl_lsb = {abs(dnl_worst):.5f}")
    print(f"inl_lsb = {abs(inl_worst):.5f}")


if __name__ == "__main__":
    main()

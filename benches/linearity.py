"""Linearity bench: dac_array weights at one mismatch seed, then DNL and INL of the model core."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BITS = 9
CODES = 1024
HALVES = ("ph", "pl", "nh", "nl")
GROUPS = [str(k) for k in range(BITS - 1, -1, -1)] + ["dummy"]
UNITS = {str(k): 2 ** k for k in range(BITS)} | {"dummy": 1}
FREQUENCY = 1e6
BINARY_TOLERANCE = 0.4
GATES = ["gate_p", "gate_n", "gate_l", "gate_cm", "rp_dum", "rn_dum"] + [
    f"{switch}_{half}{k}" for half in HALVES for switch in ("rp", "rn") for k in range(BITS)]
SUPPLIES = ["vdd", "vss", "vrefp", "vrefn", "vinp", "vinn", "vcm", "top_p", "top_n"]
MODEL_SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "ottsar_model.sv",
                 ROOT / "benches" / "linearity_tb.sv"]


class BenchError(RuntimeError):
    pass


def weight_name(half, group):
    return f"{half}{group}" if group != "dummy" else f"{half}_dummy"


WEIGHT_NAMES = [weight_name(half, group) for half in HALVES for group in GROUPS]
PARAMETER_NAMES = WEIGHT_NAMES + ["parasitic_p", "parasitic_n"]


def subckt_ports(netlist_text, name):
    """Port names of one .subckt, with its continuation lines joined."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BenchError(f"no .subckt {name} in the netlist")


# weight measurement

def plate_gates(gates, half, k, reference):
    """Gate levels (1 = vdd) that put one plate on vrefp, on vrefn, or on neither."""
    gates[f"rp_{half}{k}"] = 0 if reference == "vrefp" else 1
    gates[f"rn_{half}{k}"] = 1 if reference == "vrefn" else 0


def switch_states(kind, group):
    """Gate levels and the driven node for one AC run.

    Groups of the H halves and the L dummy are driven from vrefn, groups of the L halves
    and the H dummy from vrefp, because each dummy has a switch to one reference only.
    Every other plate of the measured halves sits on the quiet reference, and the other
    halves sit on vin or vcm through their input switches, so that only the selected
    group of each side carries AC current into its top plate.
    """
    gates = {name: 0 for name in GATES}
    if kind == "parasitic":
        for k in range(BITS):
            for half in ("ph", "nh"):
                plate_gates(gates, half, k, "vrefp")
            for half in ("pl", "nl"):
                plate_gates(gates, half, k, "vrefn")
        gates["rp_dum"] = 0
        gates["rn_dum"] = 1
        return gates, "top"

    high = kind == "h"
    measured, parked = (("ph", "nh"), ("pl", "nl")) if high else (("pl", "nl"), ("ph", "nh"))
    if group == "dummy":
        driven = "vrefp" if high else "vrefn"
    else:
        driven = "vrefn" if high else "vrefp"
    quiet = "vrefp" if driven == "vrefn" else "vrefn"

    for half in measured:
        for k in range(BITS):
            plate_gates(gates, half, k, driven if str(k) == group else quiet)
    for half in parked:
        for k in range(BITS):
            plate_gates(gates, half, k, "neither")

    dummy_driven = group == "dummy"
    if high:
        gates["gate_l"] = 1
        gates["rp_dum"] = 0 if dummy_driven or quiet == "vrefp" else 1
    else:
        gates["gate_p"] = 1
        gates["gate_n"] = 1
        gates["rp_dum"] = 1
        gates["rn_dum"] = 1 if dummy_driven or quiet == "vrefn" else 0
    return gates, driven


def weight_runs():
    return [("h", group) for group in GROUPS] + [("l", group) for group in GROUPS] + [
        ("parasitic", "")]


def write_weight_deck(path, header, netlist, ports):
    missing = [name for name in GATES + SUPPLIES if name not in ports]
    unknown = [name for name in ports if name not in GATES + SUPPLIES]
    if missing or unknown:
        raise BenchError(f"dac_array ports: missing {missing}, unknown {unknown}")

    sources = [
        "vsrc_vdd vdd 0 {vdd}",
        "vsrc_vss vss 0 0",
        "vsrc_vrefp vrefp 0 dc {vrefp} ac 0",
        "vsrc_vrefn vrefn 0 dc {vrefn} ac 0",
        "vsrc_vinp vinp 0 {vcmi}",
        "vsrc_vinn vinn 0 {vcmi}",
        "vsrc_vcm vcm 0 {(vrefp + vrefn) / 2}",
        "vsrc_top_p top_p 0 dc {(vrefp + vrefn) / 2} ac 0",
        "vsrc_top_n top_n 0 dc {(vrefp + vrefn) / 2} ac 0",
    ] + [f"vgate_{name} {name} 0 0" for name in GATES]

    omega = 2 * math.pi * FREQUENCY
    control = []
    for kind, group in weight_runs():
        gates, driven = switch_states(kind, group)
        for name in GATES:
            control.append(f"alter vgate_{name} = {'$&vdd_level' if gates[name] else '0'}")
        for node in ("vrefp", "vrefn", "top_p", "top_n"):
            on = driven == node or (driven == "top" and node.startswith("top"))
            control.append(f"alter @vsrc_{node}[acmag] = {1 if on else 0}")
        control.append(f"alter @vsrc_top_n[acphase] = {180 if driven == 'top' else 0}")
        control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")

        # a driven top plate sources its current, and top_n is driven in antiphase
        if kind == "parasitic":
            names, signs = ("total_p", "total_n"), ("-", "")
        else:
            halves = ("ph", "nh") if kind == "h" else ("pl", "nl")
            names = tuple(f"w_{weight_name(half, group)}" for half in halves)
            signs = ("", "")
        for name, sign, node in zip(names, signs, ("top_p", "top_n")):
            control.append(f"let {name} = {sign}imag(i(vsrc_{node})) / {omega:.12e}")
            control.append(f"print {name}")

    deck = "\n".join([
        "ottsar linearity bench, dac_array weights by ac runs",
        f".include {header}",
        f".include {netlist}",
        "",
        *sources,
        "",
        f"xdut {' '.join(ports)} dac_array",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "let vdd_level = @vsrc_vdd[dc]",
        *control,
        ".endc",
        ".end",
        "",
    ])
    path.write_text(deck)


def read_weights(log_text):
    """Weights and top-plate parasitics in farads from the vectors that the AC runs print."""
    found = {}
    for match in re.finditer(r"^(w_\w+|total_[pn])\s*=\s*(\S+)\s*$", log_text, re.MULTILINE):
        name, value = match.group(1), match.group(2)
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{name} = {value} is not a number") from error

    weights = {}
    for name in WEIGHT_NAMES:
        if f"w_{name}" not in found:
            raise BenchError(f"{name} was not measured")
        weights[name] = found[f"w_{name}"]
    for side in "pn":
        if f"total_{side}" not in found:
            raise BenchError(f"total_{side} was not measured")
        side_sum = sum(weights[weight_name(half, group)] for half in (f"{side}h", f"{side}l")
                       for group in GROUPS)
        weights[f"parasitic_{side}"] = found[f"total_{side}"] - side_sum
    return weights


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


def measure_weights(header, netlist, work):
    ports = subckt_ports(Path(netlist).read_text(), "dac_array")
    deck = work / "weights.sp"
    write_weight_deck(deck, header, netlist, ports)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "weights.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed (exit {run.returncode}), see {work / 'weights.log'}")
    return read_weights(log)


# model core

def write_parameters(path, weights):
    missing = [name for name in PARAMETER_NAMES if name not in weights]
    if missing:
        raise BenchError(f"no value for {missing}")
    lines = ["# dac_array weights and top-plate parasitics, farads"]
    lines += [f"{name} {weights[name]:.12e}" for name in PARAMETER_NAMES]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Weights from a parameter file that write_parameters made."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in PARAMETER_NAMES or words[0] in values:
            raise BenchError(f"{path}: bad line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError as error:
            raise BenchError(f"{path}: bad value in {line!r}") from error
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path}: no value for {missing}")
    return values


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


def simulate_model(parameters, work):
    """Transitions of the model core with the weights of one parameter file."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not installed")
    binary = work / "linearity_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)]
                           + [str(source) for source in MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+ottsar_model_parameters={parameters}"],
                         cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / "model.log").write_text(output)
    if run.returncode != 0 or "FATAL" in output:
        raise BenchError(f"the model failed (exit {run.returncode}), see {work / 'model.log'}")
    return read_transitions(run.stdout)


def run_model(weights, work):
    parameters = work / "ottsar_model.params"
    write_parameters(parameters, weights)
    return simulate_model(parameters, work)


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
            weights = measure_weights(args.header, args.netlist, work)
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
    except BenchError as error:
        sys.exit(f"linearity: {error}")

    if args.parameters or args.mismatch_scale != 1.0:
        print(f"# estimate: weights of {args.parameters or 'this seed'}, "
              f"errors scaled by {args.mismatch_scale:g}")
    else:
        print("# model core with the dac_array weights measured at this seed")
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

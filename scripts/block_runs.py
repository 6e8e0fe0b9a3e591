"""Block runs that set the model's parameters at one corner, through the sign-off header and netlist."""

import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from scripts import comparator_measure
from scripts import model_parameters as parameters
from scripts.spice_raw import RawError, read_raw, signal

ROOT = Path(__file__).resolve().parent.parent
BITS = parameters.BITS
HALVES = parameters.HALVES
GROUPS = parameters.GROUPS
UNITS = parameters.UNITS
WEIGHT_NAMES = parameters.WEIGHT_NAMES
weight_name = parameters.weight_name

FREQUENCY = 1e6
GATES = ["gate_p", "gate_n", "gate_l", "gate_cm", "rp_dum", "rn_dum"] + [
    f"{switch}_{half}{k}" for half in HALVES for switch in ("rp", "rn") for k in range(BITS)]
SUPPLIES = ["vdd", "vss", "vrefp", "vrefn", "vinp", "vinn", "vcm", "top_p", "top_n"]
DRIVER_PORTS = ([f"up{k}" for k in range(BITS - 1, -1, -1)] + [f"dn{k}" for k in range(BITS - 1, -1, -1)]
                + ["drive"] + [f"{switch}_{half}{k}" for half in HALVES for switch in ("rp", "rn")
                               for k in range(BITS - 1, -1, -1)] + ["rp_dum", "rn_dum", "vdd", "vss"])

COMPARATOR_DECK = ROOT / "benches" / "comparator.sp"
# the comparator bench's residue, 0.25 LSB at the comparator
SETTLED_V = 0.37e-3
CODES = parameters.CODES
ZERO_CELSIUS = 273.15

# phases run: one clk edge, then track_req rises
PHASES_EDGE = 3e-9
PHASES_REQUEST = 12e-9
PHASES_STOP = 16e-9

# step run: up8 first, then dn7 to dn0, so that the residue halves at every step as in a
# conversion and the comparator stays near balance
STEP_EDGE = 14e-9
STEP_SPACING = 10e-9
STEP_GROUPS = list(range(BITS - 1, -1, -1))
STEP_STOP = STEP_EDGE + len(STEP_GROUPS) * STEP_SPACING
# each group is timed to this share of its own step, about 2 %, near the residue that the
# slowest group still has at the latch edge at ss_cold
SETTLED_SHARE = math.exp(-4)


class BlockRunError(RuntimeError):
    pass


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
    raise BlockRunError(f"no .subckt {name} in the netlist")


def wrap(words, first, indent="+"):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 110:
            lines.append(line)
            line = indent
        line += " " + word
    lines.append(line)
    return lines


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, work, name):
    """Runs one deck in work and returns its log; a failed run or an error line raises."""
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BlockRunError(f"{name}: ngspice failed (exit {run.returncode}), see {work / name}.log")
    return log


def printed_figures(log, names):
    """Values of `name = number` lines; each name must be printed once, as a finite number."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        name, value = match.groups()
        if name not in names:
            continue
        if name in found:
            raise BlockRunError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BlockRunError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise BlockRunError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"no value printed for {', '.join(missing)}")
    return found


# array weights

def plate_gates(gates, half, k, reference):
    """Gate levels (1 = vdd) that put one plate on vrefp, on vrefn, or on neither."""
    gates[f"rp_{half}{k}"] = 0 if reference == "vrefp" else 1
    gates[f"rn_{half}{k}"] = 1 if reference == "vrefn" else 0


def switch_states(kind, group, base=False):
    """Gate levels and the driven node for one AC run.

    Groups of the H halves and the L dummy are driven from vrefn, groups of the L halves
    and the H dummy from vrefp, because each dummy has a switch to one reference only.
    Every other plate sits on the quiet reference, as it would during a conversion, so
    that only the selected group of each side carries AC current into its top plate. A
    dummy that cannot reach the quiet reference is left open. The base run leaves the
    group on the quiet reference, or a dummy open, so that it takes the current that
    reaches the top plate by other paths.

    The input and vcm switches stay off, because with a plain vdd on their gates they
    hold a plate only weakly at the slow corner, and the plate then passes on what its
    wiring picks up from the driven group.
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
    measured = ("ph", "nh") if high else ("pl", "nl")
    if group == "dummy":
        driven = "vrefp" if high else "vrefn"
    else:
        driven = "vrefn" if high else "vrefp"
    quiet = "vrefp" if driven == "vrefn" else "vrefn"

    for half in HALVES:
        for k in range(BITS):
            selected = half in measured and str(k) == group and not base
            plate_gates(gates, half, k, driven if selected else quiet)

    dummy_run = group == "dummy"
    high_dummy = (driven if high and dummy_run else quiet) == "vrefp" and not (high and dummy_run and base)
    low_dummy = (driven if not high and dummy_run else quiet) == "vrefn" and not (
        not high and dummy_run and base)
    gates["rp_dum"] = 0 if high_dummy else 1
    gates["rn_dum"] = 1 if low_dummy else 0
    return gates, driven


def weight_runs():
    return [("h", group) for group in GROUPS] + [("l", group) for group in GROUPS] + [
        ("parasitic", "")]


def write_weight_deck(path, header, netlist, ports):
    missing = [name for name in GATES + SUPPLIES if name not in ports]
    unknown = [name for name in ports if name not in GATES + SUPPLIES]
    if missing or unknown:
        raise BlockRunError(f"dac_array ports: missing {missing}, unknown {unknown}")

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
        for base in (False, True) if kind != "parasitic" else (False,):
            gates, driven = switch_states(kind, group, base)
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
                prefix = "b" if base else "w"
                names = tuple(f"{prefix}_{weight_name(half, group)}" for half in halves)
                signs = ("", "")
            for name, sign, node in zip(names, signs, ("top_p", "top_n")):
                control.append(f"let {name} = {sign}imag(i(vsrc_{node})) / {omega:.12e}")
                control.append(f"print {name}")

    deck = "\n".join([
        "ottsar block run, dac_array weights by ac runs",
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
    """Weights and top-plate parasitics in farads from the vectors that the AC runs print.

    Each weight is its run less its base run.
    """
    found = {}
    for match in re.finditer(r"^([wb]_\w+|total_[pn])\s*=\s*(\S+)\s*$", log_text, re.MULTILINE):
        name, value = match.group(1), match.group(2)
        if name in found:
            raise BlockRunError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise BlockRunError(f"{name} = {value} is not a number") from error

    weights = {}
    for name in WEIGHT_NAMES:
        if f"w_{name}" not in found or f"b_{name}" not in found:
            raise BlockRunError(f"{name} was not measured")
        weights[name] = found[f"w_{name}"] - found[f"b_{name}"]
    for side in "pn":
        if f"total_{side}" not in found:
            raise BlockRunError(f"total_{side} was not measured")
        side_sum = sum(weights[weight_name(half, group)] for half in (f"{side}h", f"{side}l")
                       for group in GROUPS)
        weights[f"parasitic_{side}"] = found[f"total_{side}"] - side_sum
    return weights


def measure_weights(header, netlist, work):
    ports = subckt_ports(Path(netlist).read_text(), "dac_array")
    deck = work / "weights.sp"
    write_weight_deck(deck, header, netlist, ports)
    return read_weights(run_ngspice(deck, work, "weights"))


# comparator

def write_comparator_deck(path, header, netlist):
    """The comparator bench's own deck, with the header and netlist after its title line."""
    title, _, body = COMPARATOR_DECK.read_text().partition("\n")
    path.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")


def read_comparator(log):
    """Offset and noise in volts and recovery in seconds from the comparator deck's figures."""
    found = printed_figures(log, ["offset_mv", "noise_mv", "recovery_ns"])
    if not found["noise_mv"] >= 0 or not found["recovery_ns"] > 0:
        raise BlockRunError(f"comparator figures out of range: {found}")
    return {"comparator_offset": found["offset_mv"] * 1e-3,
            "comparator_noise": found["noise_mv"] * 1e-3,
            "comparator_recovery": found["recovery_ns"] * 1e-9}


def measure_comparator(header, netlist, work):
    deck = work / "comparator.sp"
    write_comparator_deck(deck, header, netlist)
    values = read_comparator(run_ngspice(deck, work, "comparator"))
    try:
        _, swept = comparator_measure.measure(work)
    except (OSError, RawError, comparator_measure.MeasureError) as error:
        raise BlockRunError(f"comparator sweep: {error}") from None
    return values | {"comparator_decision": swept["decision_ns"] * 1e-9}


# delay line

def write_delay_deck(path, header, netlist):
    """ckb high and low time at every code, from the second rise of ckb to the third.

    Each code's run stops a little after its third rise, estimated from the code below, and
    runs again to 160 ns if the rise is not there.
    """
    codes = [f"vcode{bit} code{bit} 0 0" for bit in range(3, -1, -1)]
    measures = ["    let second = -1", "    let fall = -1", "    let third = -1",
                "    meas tran second when v(ckb)=$&level rise=2",
                "    meas tran fall when v(ckb)=$&level fall=2",
                "    meas tran third when v(ckb)=$&level rise=3"]
    deck = "\n".join([
        "ottsar block run, delay line ckb high and low time at every code",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply vdd 0 {vdd}",
        "vsupply_bias vdd_bias 0 {vdd}",
        "vsupply_load vdd_load 0 {vdd}",
        "vref_p vrefp_source 0 {vrefp}",
        "rref_p vrefp_source vrefp 100",
        "vref_n vrefn_source 0 {vrefn}",
        "rref_n vrefn_source vrefn 100",
        "xbias vrefp vrefn vcm ibias_dl vdd_bias 0 bias",
        "",
        "venable enable_source 0 pwl(0 0 2n 0 3n {vdd})",
        "renable enable_source ring_en 100",
        "vdrive drive_source 0 pwl(0 0 5n 0 6n {vdd})",
        "rdrive drive_source drive 100",
        *codes,
        "xdelay ring_en drive code3 code2 code1 code0 ckb ibias_dl vdd 0 delay_line",
        "",
        "* comparator clock input and its routing",
        "xload vcm vcm ckb dec vdd_load 0 comparator",
        "cwire ckb 0 15f",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "option klu",
        "let supply = @vsupply[dc]",
        "let level = supply / 2",
        "let estimate = 14n",
        "let code = 0",
        f"while code < {CODES}",
        "  alter vcode0 dc = supply * (code % 2)",
        "  alter vcode1 dc = supply * (floor(code / 2) % 2)",
        "  alter vcode2 dc = supply * (floor(code / 4) % 2)",
        "  alter vcode3 dc = supply * (floor(code / 8) % 2)",
        "  let stop = 8n + 2.5 * (estimate + 3n)",
        "  let attempt = 0",
        "  let third = -1",
        "  while attempt < 2 and third < 0",
        "    tran 0.05n $&stop",
        *measures,
        "    let stop = 160n",
        "    let attempt = attempt + 1",
        "  end",
        "  let high = fall - second",
        "  let low = third - fall",
        "  if second < 0 or fall < 0 or third < 0",
        "    let high = -1",
        "    let low = -1",
        "  end",
        "  echo \"ckb_at_code $&code $&high $&low\"",
        "  let estimate = high + low",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])
    path.write_text(deck)


def read_delay(log):
    """ckb high and low time in seconds at codes 0 to 15 from the `ckb_at_code code high low` lines."""
    times = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "ckb_at_code":
            continue
        try:
            code, high, low = int(float(words[1])), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise BlockRunError(f"unreadable line {line!r}") from None
        if len(words) != 4 or not 0 <= code < CODES or code in times:
            raise BlockRunError(f"bad delay line {line!r}")
        for name, value in (("high", high), ("low", low)):
            if not 0.3e-9 < value < 1e-6:
                raise BlockRunError(f"no ckb {name} time at code {code} ({value:g} s)")
        times[code] = (high, low)
    if len(times) != CODES:
        raise BlockRunError(f"{len(times)} codes read, {CODES} expected")
    values = {f"ckb_high{code}": times[code][0] for code in range(CODES)}
    return values | {f"ckb_low{code}": times[code][1] for code in range(CODES)}


def measure_delay(header, netlist, work):
    deck = work / "delay_line.sp"
    write_delay_deck(deck, header, netlist)
    return read_delay(run_ngspice(deck, work, "delay_line"))


# front end of the phases and step runs

FRONT_END = [
    "xbias vrefp vrefn vcm ibias_dl vdd 0 bias",
    "xboot_p vinp gate_p track vdd 0 bootstrap",
    "xboot_n vinn gate_n track vdd 0 bootstrap",
    "xboot_l vcm gate_l track vdd 0 bootstrap",
    "xboot_cm vcm gate_cm track_top vdd 0 bootstrap",
    "xphases clk track_req track_top track drive vdd 0 phases",
    *wrap(DRIVER_PORTS[:-2] + ["vdd", "0", "dac_driver"], "xdriver"),
]

SUPPLIES_AND_INPUTS = [
    "vdd vdd 0 {vdd}",
    "vrefp_source vrefp_source 0 {vrefp}",
    "rrefp vrefp_source vrefp 100",
    "vrefn_source vrefn_source 0 {vrefn}",
    "rrefn vrefn_source vrefn 100",
    "vin_source vin_source 0 {vcmi}",
    "rinp vin_source vinp 100",
    "rinn vin_source vinn 100",
]

WIRE_LOADS = [
    "* wire loads between blocks as at the top level",
    "cw_clk clk 0 10f",
    "cw_track track 0 15f",
    "cw_track_top track_top 0 10f",
    "cw_drive drive 0 15f",
    "cw_ckb ckb 0 15f",
    "cw_dec dec 0 5f",
]


# phases

def write_phases_deck(path, header, netlist):
    """drive after one clk edge and after track_req rises, with the loads of the top level.

    The delay line is stopped and the array is left out, since drive and track only see gates.
    """
    edge = PHASES_EDGE * 1e9
    request = PHASES_REQUEST * 1e9
    selects = [f"v{name} {name} 0 0" for name in DRIVER_PORTS[:2 * BITS]]
    deck = [
        "ottsar block run, phases from clk and track_req to drive",
        f".include {header}",
        f".include {netlist}",
        "",
        *SUPPLIES_AND_INPUTS,
        "",
        "* clk with a 1 ns edge, and track_req falling after it as the controller lowers it",
        f"vclk clk_source 0 pwl(0 0 {edge - 1:g}n 0 {edge:g}n {{vdd}})",
        "rclk clk_source clk 100",
        f"vtrack_req track_req 0 pwl(0 {{vdd}} {edge:g}n {{vdd}} {edge + 0.2:g}n 0 "
        f"{request:g}n 0 {request + 0.2:g}n {{vdd}})",
        *selects,
        "vring_en ring_en 0 0",
        "vcode code 0 0",
        "",
        *FRONT_END,
        "xdelay ring_en drive code code code code ckb ibias_dl vdd 0 delay_line",
        "xcomp vcm vcm ckb dec vdd 0 comparator",
        "",
        *WIRE_LOADS,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "option klu",
        "let level = @vdd[dc] / 2",
        f"tran 0.02n {PHASES_STOP * 1e9:g}n",
        "let clk_at = -1",
        "let rise_at = -1",
        "let request_at = -1",
        "let fall_at = -1",
        "meas tran clk_at when v(clk)=$&level rise=1",
        "meas tran rise_at when v(drive)=$&level rise=1",
        f"meas tran request_at when v(track_req)=$&level rise=1 td={request - 5:g}n",
        "meas tran fall_at when v(drive)=$&level fall=1",
        "let clk_to_drive_ns = (rise_at - clk_at) * 1e9",
        "let track_req_to_drive_ns = (fall_at - request_at) * 1e9",
        "if clk_at < 0 or rise_at < 0 or request_at < 0 or fall_at < 0",
        "  echo \"phases: an edge is missing\"",
        "  let clk_to_drive_ns = -1",
        "  let track_req_to_drive_ns = -1",
        "end",
        "echo clk_to_drive_ns = $&clk_to_drive_ns",
        "echo track_req_to_drive_ns = $&track_req_to_drive_ns",
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(deck))


def read_phases(log):
    """clk to drive rising and track_req to drive falling, in seconds."""
    found = printed_figures(log, ["clk_to_drive_ns", "track_req_to_drive_ns"])
    for name, value in found.items():
        if not 0.05 < value < 50:
            raise BlockRunError(f"{name} = {value:g} is no delay")
    return {"clk_to_drive": found["clk_to_drive_ns"] * 1e-9,
            "track_req_to_drive": found["track_req_to_drive_ns"] * 1e-9}


def measure_phases(header, netlist, work):
    deck = work / "phases.sp"
    write_phases_deck(deck, header, netlist)
    return read_phases(run_ngspice(deck, work, "phases"))


# dac settling and sampling offset

def step_edges():
    """Driver input and edge time of each step, in the order of STEP_GROUPS."""
    return [(f"up{group}" if index == 0 else f"dn{group}", STEP_EDGE + index * STEP_SPACING)
            for index, group in enumerate(STEP_GROUPS)]


def write_step_deck(path, header, netlist):
    """Steps of every group of the array with its driver, in turn, from a zero input after sampling.

    The top-plate difference is saved, so that the level that sampling left and each group's
    settling are read from the waveform.
    """
    edges = step_edges()
    stepped = {name for name, _ in edges}
    selects = [f"v{name} {name} 0 0" for name in DRIVER_PORTS[:2 * BITS] if name not in stepped]
    steps = [f"v{name} {name} 0 pwl(0 0 {at * 1e9 - 0.1:g}n 0 {at * 1e9 + 0.1:g}n {{vdd}})"
             for name, at in edges]
    deck = [
        "ottsar block run, a step of every group of the dac array with its driver",
        f".include {header}",
        f".include {netlist}",
        "",
        *SUPPLIES_AND_INPUTS,
        "",
        "* one clk edge, track_req 1 ns after it, then a step of each group with a 0.2 ns edge",
        "vclk clk_source 0 pwl(0 0 2n 0 3n {vdd})",
        "rclk clk_source clk 100",
        "vtrack_req track_req 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)",
        *steps,
        *selects,
        "vckb ckb 0 0",
        "",
        *FRONT_END,
        *wrap(["top_p", "top_n", "vinp", "vinn", "vcm", "vrefp", "vrefn", "gate_p", "gate_n",
               "gate_l", "gate_cm"] + DRIVER_PORTS[2 * BITS + 1:-2] + ["vdd", "0", "dac_array"],
              "xdac"),
        "xcomp top_n top_p ckb dec vdd 0 comparator",
        "xdl_mirror ibias_dl ibias_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        *WIRE_LOADS,
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option klu",
        "save top_p top_n drive",
        f"tran 0.04n {STEP_STOP * 1e9:g}n",
        "write dac_step.raw",
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(deck))


def check_waveform(time, difference):
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 10 or time.size != difference.size or not np.all(np.isfinite(difference)):
        raise BlockRunError("the step waveform is empty or broken")
    if np.any(np.diff(time) <= 0):
        raise BlockRunError("the step waveform's time does not grow")
    return time, difference


def settling_tau(time, difference, edge, end, share=SETTLED_SHARE):
    """Time constant of one step from the edge to end, and the step's size.

    The final level is the mean of the last 0.5 ns before end, and it must move by less than
    a fifth of share of the step over the last 1 ns. The settling time runs from the edge to
    the last sample further than share of the step from that level, interpolated to the
    crossing, and the time constant takes the step to share in that time. A delay before the
    step moves therefore counts into the constant.
    """
    time, difference = check_waveform(time, difference)
    if not (time[0] < edge and edge + 4e-9 < end <= time[-1] + 1e-15):
        raise BlockRunError(f"the step waveform does not span the step at {edge * 1e9:g} ns")
    if not 0 < share < 0.5:
        raise BlockRunError(f"share {share} is not between 0 and 0.5")
    inside = (time > edge) & (time <= end)
    tail = inside & (time >= end - 0.5e-9)
    final = float(np.mean(difference[tail]))
    before = float(np.interp(edge, time, difference))
    step = abs(final - before)
    band = share * step
    if not step > 0:
        raise BlockRunError("the group does not step")
    drift = np.interp(end, time, difference) - np.interp(end - 1e-9, time, difference)
    if abs(drift) > band / 5:
        raise BlockRunError(f"the step at {edge * 1e9:g} ns still moves by {drift * 1e3:.4f} mV "
                            "in its last ns")
    error = np.abs(difference - final)
    outside = np.nonzero(inside & (error > band))[0]
    if outside.size == 0:
        raise BlockRunError("the step never leaves its settled band")
    last = outside[-1]
    if time[last] >= end - 1e-9:
        raise BlockRunError(f"the step at {edge * 1e9:g} ns has not settled {end * 1e9:g} ns")
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return (crossing - edge) / math.log(1 / share), step


def group_settling(time, difference):
    """Time constant and step of each group of STEP_GROUPS, each up to the next step."""
    result = {}
    for index, (_, edge) in enumerate(step_edges()):
        end = edge + STEP_SPACING
        result[STEP_GROUPS[index]] = settling_tau(time, difference, edge, end)
    return result


def sampling_offset(time, difference, edge=STEP_EDGE, settled=SETTLED_V):
    """top_p - top_n just before the first step, which sampled a zero input, once it has settled."""
    time, difference = check_waveform(time, difference)
    if not time[0] < edge - 2.1e-9:
        raise BlockRunError("the step waveform does not start 2 ns before the edge")
    level, earlier = np.interp([edge - 0.1e-9, edge - 2.1e-9], time, difference)
    if abs(level - earlier) > settled / 4:
        raise BlockRunError(f"the sampled level still moves by {(level - earlier) * 1e3:.3f} mV "
                            "in the 2 ns before the step")
    return float(level)


def measure_settling(header, netlist, work):
    deck = work / "dac_step.sp"
    write_step_deck(deck, header, netlist)
    run_ngspice(deck, work, "dac_step")
    try:
        raw = read_raw(work / "dac_step.raw")
        time = signal(raw, "time")
        difference = signal(raw, "v(top_p)") - signal(raw, "v(top_n)")
    except (RawError, OSError) as error:
        raise BlockRunError(f"dac step: {error}") from None
    figures = settling_figures(time, difference)
    lines = [f"group {group} step {step * 1e3:.4f} mV tau {tau * 1e9:.4f} ns"
             for group, (tau, step) in figures.pop("groups").items()]
    (work / "dac_step.txt").write_text("\n".join(lines) + "\n")
    return figures


def settling_figures(time, difference):
    """Each group's time constant and the sampling offset, with every group's figures."""
    groups = group_settling(time, difference)
    figures = {f"dac_tau{group}": tau for group, (tau, _) in groups.items()}
    return figures | {"sampling_offset": sampling_offset(time, difference), "groups": groups}


# all parameters of one corner

def model_parameters(header, netlist, work, celsius):
    """Every model parameter at the corner, and the CPU seconds that each block run took."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if not -60 <= celsius <= 200:
        raise BlockRunError(f"temperature {celsius} C is outside any corner")
    values = {"temperature": celsius + ZERO_CELSIUS}
    cpu = {}
    for name, measure in (("weights", measure_weights), ("comparator", measure_comparator),
                          ("delay_line", measure_delay), ("phases", measure_phases),
                          ("dac_step", measure_settling)):
        start = child_cpu_seconds()
        values |= measure(header, netlist, work)
        cpu[name] = child_cpu_seconds() - start
    try:
        parameters.check(values)
    except parameters.ParameterError as error:
        raise BlockRunError(str(error)) from None
    return values, cpu

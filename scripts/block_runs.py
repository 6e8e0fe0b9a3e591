"""Block runs that set the model's parameters at one corner, through the sign-off header and netlist."""

import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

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
# the comparator bench's residue, 0.25 LSB at the comparator, also ends the dac settling
SETTLED_V = 0.37e-3
CODES = parameters.CODES
STEP_EDGE = 14e-9
STEP_STOP = 26e-9
ZERO_CELSIUS = 273.15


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
    return read_comparator(run_ngspice(deck, work, "comparator"))


# delay line

def write_delay_deck(path, header, netlist):
    """Bit period at every code, from the second to the third rise of ckb.

    Each code's run stops a little after its third rise, estimated from the code below, and
    runs again to 160 ns if the rise is not there.
    """
    codes = [f"vcode{bit} code{bit} 0 0" for bit in range(3, -1, -1)]
    deck = "\n".join([
        "ottsar block run, delay line bit period at every code",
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
        "  tran 0.05n $&stop",
        "  let second = -1",
        "  let third = -1",
        "  meas tran second when v(ckb)=$&level rise=2",
        "  meas tran third when v(ckb)=$&level rise=3",
        "  if third < 0",
        "    tran 0.05n 160n",
        "    let second = -1",
        "    let third = -1",
        "    meas tran second when v(ckb)=$&level rise=2",
        "    meas tran third when v(ckb)=$&level rise=3",
        "  end",
        "  let period = third - second",
        "  if second < 0",
        "    let period = -1",
        "  end",
        "  echo \"tbit_at_code $&code $&period\"",
        "  let estimate = period",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])
    path.write_text(deck)


def read_delay(log):
    """Bit periods in seconds at codes 0 to 15 from the `tbit_at_code code seconds` lines."""
    periods = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "tbit_at_code":
            continue
        try:
            code, period = int(float(words[1])), float(words[2])
        except (IndexError, ValueError):
            raise BlockRunError(f"unreadable line {line!r}") from None
        if len(words) != 3 or not 0 <= code < CODES or code in periods:
            raise BlockRunError(f"bad delay line {line!r}")
        if not 1e-9 < period < 1e-6:
            raise BlockRunError(f"no bit period at code {code} ({period:g} s)")
        periods[code] = period
    if len(periods) != CODES:
        raise BlockRunError(f"{len(periods)} bit periods read, {CODES} expected")
    return {f"tbit{code}": periods[code] for code in range(CODES)}


def measure_delay(header, netlist, work):
    deck = work / "delay_line.sp"
    write_delay_deck(deck, header, netlist)
    return read_delay(run_ngspice(deck, work, "delay_line"))


# dac settling and sampling offset

def write_step_deck(path, header, netlist):
    """One bit 8 step of the array with its driver, from a zero input after sampling.

    The top-plate difference is saved, so that the level that sampling left and the
    settling time to SETTLED_V are read from the waveform.
    """
    selects = [f"v{name} {name} 0 0" for name in DRIVER_PORTS[:2 * BITS] if name != "up8"]
    edge = STEP_EDGE * 1e9
    deck = [
        "ottsar block run, a bit 8 step of the dac array with its driver",
        f".include {header}",
        f".include {netlist}",
        "",
        "vdd vdd 0 {vdd}",
        "vrefp_source vrefp_source 0 {vrefp}",
        "rrefp vrefp_source vrefp 100",
        "vrefn_source vrefn_source 0 {vrefn}",
        "rrefn vrefn_source vrefn 100",
        "vin_source vin_source 0 {vcmi}",
        "rinp vin_source vinp 100",
        "rinn vin_source vinn 100",
        "",
        "* one clk edge, track_req 1 ns after it, then up8 with a 0.2 ns edge",
        "vclk clk_source 0 pwl(0 0 2n 0 3n {vdd})",
        "rclk clk_source clk 100",
        "vtrack_req track_req 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)",
        f"vup8 up8 0 pwl(0 0 {edge - 0.1:g}n 0 {edge + 0.1:g}n {{vdd}})",
        *selects,
        "vckb ckb 0 0",
        "",
        "xbias vrefp vrefn vcm ibias_dl vdd 0 bias",
        "xboot_p vinp gate_p track vdd 0 bootstrap",
        "xboot_n vinn gate_n track vdd 0 bootstrap",
        "xboot_l vcm gate_l track vdd 0 bootstrap",
        "xboot_cm vcm gate_cm track_top vdd 0 bootstrap",
        "xphases clk track_req track_top track drive vdd 0 phases",
        *wrap(DRIVER_PORTS[:-2] + ["vdd", "0", "dac_driver"], "xdriver"),
        *wrap(["top_p", "top_n", "vinp", "vinn", "vcm", "vrefp", "vrefn", "gate_p", "gate_n",
               "gate_l", "gate_cm"] + DRIVER_PORTS[2 * BITS + 1:-2] + ["vdd", "0", "dac_array"],
              "xdac"),
        "xcomp top_n top_p ckb dec vdd 0 comparator",
        "xdl_mirror ibias_dl ibias_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* wire loads between blocks as at the top level",
        "cw_clk clk 0 10f",
        "cw_track track 0 15f",
        "cw_track_top track_top 0 10f",
        "cw_drive drive 0 15f",
        "cw_ckb ckb 0 15f",
        "cw_dec dec 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option klu",
        "save top_p top_n drive",
        f"tran 0.02n {STEP_STOP * 1e9:g}n",
        "write dac_step.raw",
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(deck))


def settling_tau(time, difference, edge=STEP_EDGE, settled=SETTLED_V):
    """Time constant that takes the step to settled in the time it took, from the edge.

    The final level is the mean of the last 3 ns. The settling time runs from the edge to
    the last sample further than settled from it, interpolated to the crossing.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 10 or time.size != difference.size or not np.all(np.isfinite(difference)):
        raise BlockRunError("the step waveform is empty or broken")
    if not time[0] < edge < time[-1] - 4e-9:
        raise BlockRunError("the step waveform does not span the edge and 4 ns after it")
    tail = time >= time[-1] - 3e-9
    final = float(np.mean(difference[tail]))
    before = float(np.interp(edge, time, difference))
    step = abs(final - before)
    if not step > 10 * settled:
        raise BlockRunError(f"the step is {step * 1e3:.3f} mV, too small to time")
    error = np.abs(difference - final)
    after = np.nonzero(time > edge)[0]
    outside = after[error[after] > settled]
    if outside.size == 0:
        raise BlockRunError("the step never leaves the settled band")
    last = outside[-1]
    if last + 1 >= time.size or np.any(tail[: last + 1] & (error[: last + 1] > settled)):
        raise BlockRunError("the step has not settled by the end of the run")
    t0, t1 = time[last], time[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (e0 - settled) * (t1 - t0) / (e0 - e1)
    return (crossing - edge) / math.log(step / settled), step


def sampling_offset(time, difference, edge=STEP_EDGE, settled=SETTLED_V):
    """top_p - top_n just before the step, which sampled a zero input, once it has settled."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 10 or time.size != difference.size or not np.all(np.isfinite(difference)):
        raise BlockRunError("the step waveform is empty or broken")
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
    tau, _ = settling_tau(time, difference)
    return {"dac_tau": tau, "sampling_offset": sampling_offset(time, difference)}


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
                          ("delay_line", measure_delay), ("dac_step", measure_settling)):
        start = child_cpu_seconds()
        values |= measure(header, netlist, work)
        cpu[name] = child_cpu_seconds() - start
    try:
        parameters.check(values)
    except parameters.ParameterError as error:
        raise BlockRunError(str(error)) from None
    return values, cpu

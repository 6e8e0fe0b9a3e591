"""Conversion bench: reset, delay search, then 16 DC levels on the whole converter.

Runs from the project root under signoff (SIGNOFF_* set) or by hand with
--header and --netlist. Prints its figures as `name = value` lines and exits
non-zero when the simulation or a measurement fails.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import adc_measure as measure  # noqa: E402
from scripts import block_runs  # noqa: E402
from scripts import model_parameters  # noqa: E402
from scripts import model_run  # noqa: E402
from scripts import sampling_measure as held  # noqa: E402
from scripts.spice_raw import read_raw, signal  # noqa: E402

PERIOD = 200e-9
FIRST_EDGE = 100e-9
RESET_RELEASE = 41e-9
SEARCH_CONVERSIONS = 9
LEVELS = 16
# one level beyond each end of the full scale, converted after the 16 and kept out of the fits
OVERRANGE = (1.6, -1.6)
INPUT_SPAN_VPP = 3.0
# the full scale must clear 3.0 Vpp at each end by the comparator's worst offset at the input
# over 20 mismatch seeds, which the comparator_offset row holds to the same figure
SOURCE_OHMS = 100
BITS = [f"data{k}" for k in range(9, -1, -1)]
UPS = [f"up{k}" for k in range(8, -1, -1)]
DOWNS = [f"dn{k}" for k in range(8, -1, -1)]
CODE_PINS = [f"code{k}" for k in range(3, -1, -1)]
# setup budget for dec, the co-simulation's dec bridge delay; the flow bench holds the routed
# controller's setup for dec to it (row flow_dec_setup)
DEC_SETUP_NS = 1.5
# make sweep converts at one condition with the code that the search found at another
FORCE_CODE = "OTTSAR_FORCE_CODE"
# bottom plates of the 256-unit groups; an extracted array is flat, so x1/n becomes x1_n
HIGH_PLATE = "xdut.xdac.xph.bottom8"
LOW_PLATE = "xdut.xdac.xpl.bottom8"


def plate_probes(netlist_text):
    """Names of the H and L bottom-plate probes in the array that the netlist holds."""
    if "xph_bottom8" in netlist_text and "xpl_bottom8" in netlist_text:
        return HIGH_PLATE.replace("xph.", "xph_"), LOW_PLATE.replace("xpl.", "xpl_")
    return HIGH_PLATE, LOW_PLATE


def level_order():
    """Levels from -1.45 V to +1.45 V, applied alternately from the two ends."""
    levels = np.linspace(-1.45, 1.45, LEVELS)
    order = []
    low, high = 0, LEVELS - 1
    while low <= high:
        order.append(levels[low])
        if high != low:
            order.append(levels[high])
        low, high = low + 1, high - 1
    return np.array(order)


def conversion_levels():
    return np.concatenate((level_order(), OVERRANGE))


def edge_time(index):
    """Rising clk edge that starts conversion index (1 is the first after reset)."""
    return FIRST_EDGE + (index - 1) * PERIOD


def input_pwl(vcmi, sign, schedule):
    points = [(0.0, vcmi)]
    for start, vdiff in schedule:
        if start <= 0:
            points = [(0.0, vcmi + sign * vdiff / 2)]
            continue
        value = vcmi + sign * vdiff / 2
        points.append((start, points[-1][1]))
        points.append((start + 1e-9, value))
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def bus(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count - 1, -1, -1))


def cosim_include():
    """The controller's wrapper, pointed at the vvp built in this tree."""
    text = (ROOT / "benches" / "sar_ctrl_cosim.inc").read_text()
    if "$ROOT/build/rtl/sar_ctrl_cosim.vvp" not in text:
        raise SystemExit("conversion: sar_ctrl_cosim.inc no longer names its vvp as expected")
    return text.replace("$ROOT", str(ROOT))


def forced_code_lines(code):
    """Sources on the delay line's code pins, with the controller's own code left open."""
    if code is None:
        return "", bus("code", 4)
    lines = [f"vforce_{pin} {pin} 0 {{vdd * {(code >> (3 - index)) & 1}}}"
             for index, pin in enumerate(CODE_PINS)]
    return "\n".join(["* code pins driven from the bench"] + lines) + "\n", bus("search_code", 4)


def write_deck(path, header, netlist, cosim, vcmi, vdd, schedule, stop, plates, code=None):
    first_level = SEARCH_CONVERSIONS + 1
    forced, controller_code = forced_code_lines(code)
    common = f"{bus('up', 9)} {bus('dn', 9)} ring_en track_req"
    ports = f"{common} {bus('code', 4)}"
    probes = ["clk", "ckb", "dec", "drive", "track_req", "cal_done", "valid", "vinp", "vinn",
              "xdut.top_p", "xdut.top_n", "xdut.vcm", *plates]
    probes += BITS + CODE_PINS + UPS + DOWNS
    saves = " ".join(f"v({name})" for name in probes)
    deck = f"""ottsar conversion bench
.include {header}
.include {netlist}
.include {ROOT / 'cells' / 'ottsar.spice'}
.include {cosim}

vsupply vdd 0 {{vdd}}
vref_p vrefp_source 0 {{vrefp}}
rref_p vrefp_source vrefp {SOURCE_OHMS}
vref_n vrefn_source 0 {{vrefn}}
rref_n vrefn_source vrefn {SOURCE_OHMS}

vin_p vinp_source 0 pwl({input_pwl(vcmi, 1, schedule)})
rin_p vinp_source vinp {SOURCE_OHMS}
vin_n vinn_source 0 pwl({input_pwl(vcmi, -1, schedule)})
rin_n vinn_source vinn {SOURCE_OHMS}

vclock clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 0.5e-9:.4e} 1n 1n 99n {PERIOD:.4e})
rclock clk_source clk {SOURCE_OHMS}
vreset rst_n 0 pwl(0 0 {RESET_RELEASE - 1e-9:.4e} 0 {RESET_RELEASE:.4e} {{vdd}})

xdut vinp vinn vrefp vrefn clk ckb dec {ports} vdd 0 ottsar
xctrl clk rst_n ckb dec {common} {controller_code} {bus('data', 10)} valid cal_done vdd 0 sar_ctrl_cosim
{forced}
.control
set num_threads=1
set filetype=binary
* trtol stays at the 1 that xspice sets: with 7 the latch regenerated from a wrongly
* integrated imbalance and flipped decisions on residues of several mV
option klu
save {saves} i(vsupply) i(vref_p) i(vref_n)
tran 0.1n {stop:.4e}
write conversion.raw
.endc
.end
"""
    path.write_text(deck)
    return first_level


def figures(raw, vdd, vrefp, vrefn, schedule, first_level, plates=(HIGH_PLATE, LOW_PLATE)):
    time = signal(raw, "time")
    half = vdd / 2
    wave = lambda name: signal(raw, f"v({name})")  # noqa: E731
    count = LEVELS + len(OVERRANGE)

    edges = measure.crossings(time, wave("clk"), half, "rise")
    if edges.size < first_level + count:
        raise measure.MeasureError(f"{edges.size} clk edges, {first_level + count} needed")

    done = measure.crossings(time, wave("cal_done"), half, "rise")
    done_at = done[0] if done.size else np.inf
    cal = measure.conversions_before(edges, RESET_RELEASE, done_at, 10e-9)

    bits = [wave(name) for name in BITS]
    ups = [wave(name) for name in UPS]
    downs = [wave(name) for name in DOWNS]
    codes, scaling, invalid, high_error, low_error = [], [], [], [], []
    first_state, final_state, final_at, moves, latches = [], [], [], [], []
    requests = measure.crossings(time, wave("track_req"), half, "rise")
    difference = wave("xdut.top_p") - wave("xdut.top_n")
    level_edges = edges[first_level - 1:first_level - 1 + count + 1]
    ckb_rises = measure.crossings(time, wave("ckb"), half, "rise")
    ckb_falls = measure.crossings(time, wave("ckb"), half, "fall")
    for index, (start, stop) in enumerate(zip(level_edges[:-1], level_edges[1:])):
        sampled = start - 0.2e-9
        high_error.append(measure.level_at(time, wave(plates[0]), sampled)
                          - measure.level_at(time, wave("vinp"), sampled))
        low_error.append(measure.level_at(time, wave(plates[1]), sampled)
                         - measure.level_at(time, wave("xdut.vcm"), sampled))
        read_at = stop + 20e-9
        if measure.level_at(time, wave("valid"), read_at) < half:
            invalid.append(index)
        codes.append(measure.read_code(time, bits, read_at, half))

        # held level: the final code less its residue over the array gain, as the sampling
        # bench reads it
        first_decision = ckb_rises[(ckb_rises > start) & (ckb_rises < stop)]
        if first_decision.size == 0:
            raise measure.MeasureError(f"no decision in the conversion at {start * 1e9:.1f} ns")
        request = requests[(requests > first_decision[0]) & (requests < stop)]
        if request.size == 0:
            raise measure.MeasureError(f"no track_req in the conversion at {start * 1e9:.1f} ns")
        top = measure.level_at(time, difference, first_decision[0] - 0.5e-9)
        first_state.append(top)
        final_at.append(request[0] - held.FINAL_READ_LEAD)
        final_state.append(measure.level_at(time, difference, final_at[-1]))
        level = schedule[first_level - 1 + index][1]
        scaling.append(top / level if abs(level) > 0.1 else np.nan)

        # each group's step and the latch edge that decides on it
        moves.append(measure.step_moves(time, ups, downs, start, request[0], half))
        latches.append([ckb_rises[ckb_rises > move][0] for move in moves[-1]])

    applied = np.array([level for _, level in schedule[first_level - 1:first_level - 1 + count]])
    codes = np.array(codes)
    vdiff, in_range = applied[:LEVELS], codes[:LEVELS]
    clipped = (codes == 0) | (codes == 1023)
    falls = ckb_falls
    margins = measure.end_margins(level_edges, falls)
    power = measure.average_power(
        time, [signal(raw, "i(vsupply)"), signal(raw, "i(vref_p)"), signal(raw, "i(vref_n)")],
        [vdd, vrefp, vrefn], level_edges[0], level_edges[-1])
    offset, ratio, error = measure.fit_levels(vdiff, in_range)

    # clipped samples leave a residue beyond the array's reach, so only the others are held
    kept = ~clipped
    levels = held.array_levels(time, ups, downs, np.array(final_at)[kept], half)
    gain = held.array_gain(levels, np.array(first_state)[kept], np.array(final_state)[kept])
    held_levels = held.reconstruct(levels, np.array(final_state)[kept], gain)
    ends = measure.full_scale_ends(applied[kept], held_levels)

    # a clipped sample's residue lies beyond the array's reach, so its steps are left out too
    settling = np.array([measure.settling_errors(time, difference, move, latch, gain)
                         for move, latch, out in zip(moves, latches, clipped) if not out])
    worst_group = 8 - int(np.argmax(np.max(settling, axis=0)))
    high, low = measure.high_times(ckb_rises, ckb_falls, level_edges[0], level_edges[-1])
    if high.size == 0 or low.size == 0:
        raise measure.MeasureError("no whole ckb pulse in the conversions")
    dec_edges = np.concatenate((measure.crossings(time, wave("dec"), half, "rise"),
                                measure.crossings(time, wave("dec"), half, "fall")))
    arrivals = measure.decision_delays(ckb_rises[(ckb_rises > level_edges[0])
                                                 & (ckb_rises < level_edges[-1])], ckb_falls, dec_edges)
    if arrivals.size == 0:
        raise measure.MeasureError("dec never changed during a ckb pulse")

    report = {
        "cal_conversions": cal,
        "delay_code": measure.read_code(time, [wave(name) for name in CODE_PINS],
                                        level_edges[-1], half),
        "end_margin_ns": float(np.min(margins)) * 1e9,
        "power_mw": power * 1e3,
        "dc_error_lsb": error,
        "fit_gain": ratio,
        "fs_range_vpp": measure.held_full_scale_vpp(applied[kept], held_levels),
        "fs_range_codes_vpp": measure.full_scale_vpp(ratio),
        "fs_margin_mv": measure.full_scale_margin(ends, INPUT_SPAN_VPP) * 1e3,
        "fit_offset_code": offset,
        "overrange_low_code": int(codes[LEVELS + int(np.argmin(OVERRANGE))]),
        "overrange_high_code": int(codes[LEVELS + int(np.argmax(OVERRANGE))]),
        "top_scaling": float(np.nanmean(scaling)) if scaling else np.nan,
        "high_plate_error_mv": float(np.max(np.abs(high_error))) * 1e3,
        "low_plate_error_mv": float(np.max(np.abs(low_error))) * 1e3,
        "settle_error_lsb": float(np.max(settling)),
        "settle_worst_group": worst_group,
        "ckb_high_min_ns": float(np.min(high)) * 1e9,
        "ckb_low_min_ns": float(np.min(low)) * 1e9,
        "dec_arrival_max_ns": float(np.max(arrivals)) * 1e9,
    }
    by_group = dict(zip(range(8, -1, -1), np.max(settling, axis=0)))
    return report, vdiff, in_range, invalid, by_group


# model agreement

def model_inputs(schedule):
    """Differential input of each conversion from the first edge after reset."""
    return np.array([level for _, level in schedule])


def model_codes(header, netlist, work, celsius, schedule, first_level):
    """Model codes of the levels, with parameters from block runs at this corner.

    Noise is left out, because the transistors' transient has none.
    """
    values, cpu = block_runs.model_parameters(header, netlist, work, celsius)
    parameter_file = work / "ottsar_model.params"
    model_parameters.write(parameter_file, values, ["block runs of the conversion bench"])
    codes, valid, delay_code = model_run.convert(parameter_file, model_inputs(schedule), work,
                                                 noise=False)
    levels = slice(first_level - 1, first_level - 1 + LEVELS)
    if codes[levels].size != LEVELS or not np.all(valid[levels]):
        raise model_run.ModelError("the model has no valid code for every level")
    return codes[levels], delay_code, cpu, values


def model_error_lsb(model, transistor):
    """Largest code difference between the model and the transistors, level by level."""
    model = np.asarray(model)
    transistor = np.asarray(transistor)
    if model.size == 0 or model.shape != transistor.shape:
        raise model_run.ModelError(f"{model.size} model codes for {transistor.size} levels")
    return int(np.max(np.abs(model.astype(int) - transistor.astype(int))))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    for name in ("header", "netlist", "dir"):
        if not getattr(args, name):
            sys.exit(f"conversion: no {name} given (SIGNOFF_{name.upper()} unset)")
    vvp = ROOT / "build" / "rtl" / "sar_ctrl_cosim.vvp"
    if not vvp.is_file():
        sys.exit(f"conversion: {vvp} is missing; run make rtl first")

    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vrefp = float(os.environ.get("SIGNOFF_VREFP", "1.275"))
    vrefn = float(os.environ.get("SIGNOFF_VREFN", "0.525"))
    vcmi = float(os.environ.get("SIGNOFF_VCMI", "0.9"))

    first_level = SEARCH_CONVERSIONS + 1
    schedule = [(edge_time(index) - PERIOD + 5e-9, 0.0) for index in range(1, first_level)]
    schedule += [(edge_time(first_level + index) - PERIOD + 5e-9, level)
                 for index, level in enumerate(conversion_levels())]
    stop = edge_time(first_level + LEVELS + len(OVERRANGE)) + 25e-9

    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    cosim = work / "sar_ctrl_cosim.inc"
    cosim.write_text(cosim_include())
    code = os.environ.get(FORCE_CODE)
    if code is not None:
        if not code.isdigit() or not 0 <= int(code) <= 15:
            sys.exit(f"conversion: {FORCE_CODE}={code!r} is not a code from 0 to 15")
        code = int(code)
        print(f"# delay code {code} driven from the bench", file=sys.stderr)
    plates = plate_probes(Path(args.netlist).read_text())
    deck = work / "conversion.sp"
    write_deck(deck, args.header, args.netlist, cosim, vcmi, vdd, schedule, stop, plates, code)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    (work / "conversion.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (work / "conversion.raw").is_file():
        sys.exit(f"conversion: ngspice failed (exit {run.returncode}), see {work / 'conversion.log'}")

    raw = read_raw(work / "conversion.raw")
    try:
        report, vdiff, codes, invalid, by_group = figures(raw, vdd, vrefp, vrefn, schedule,
                                                          first_level, plates)
    except measure.MeasureError as error:
        sys.exit(f"conversion: {error}")

    for level, code in zip(vdiff, codes):
        print(f"# level {level:+.4f} V  code {code:4d}", file=sys.stderr)
    print("# settling error at the latch edge by group, LSB: "
          + ", ".join(f"{group} {error:.3f}" for group, error in by_group.items()))
    for name, value in report.items():
        print(f"{name} = {value:.6g}")

    celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        model, model_code, cpu, values = model_codes(args.header, args.netlist, work / "model", celsius,
                                             schedule, first_level)
        agreement = model_error_lsb(model, codes)
    except (block_runs.BlockRunError, model_parameters.ParameterError, model_run.ModelError,
            OSError) as error:
        sys.exit(f"conversion: model: {error}")
    for level, transistor, modelled in zip(vdiff, codes, model):
        print(f"# level {level:+.4f} V  transistor {transistor:4d}  model {modelled:4d}", file=sys.stderr)
    print(f"# model without noise, delay code {model_code}, block runs "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))
    print(f"model_error_lsb = {agreement}")

    # the comparator block run above gives the decision time at a 0.1 LSB input
    decision = values["comparator_decision"] * 1e9
    print(f"# decision at 0.1 LSB {decision:.3f} ns (comparator block run), routed setup for dec "
          f"{DEC_SETUP_NS:.3f} ns (flow bench)")
    print(f"decision_margin_ns = {report['ckb_high_min_ns'] - decision - DEC_SETUP_NS:.6g}")
    if invalid:
        sys.exit(f"conversion: levels {invalid} were abandoned (valid low)")


if __name__ == "__main__":
    main()

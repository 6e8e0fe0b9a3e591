"""Figures of the comparator bench's sweep: decision time, energy per decision, kickback and power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.adc_measure import MeasureError, crossings  # noqa: E402
from scripts.spice_raw import RawError, read_raw, signal  # noqa: E402

LSB = 1.465e-3
PERIOD = 14e-9
HIGH_TIME = 5e-9
KICK_WINDOW = 1e-9
EDGE_TOLERANCE = 1e-9
DECISIONS = 11
RATE = 5e6
TINY = 0.1 * LSB
SMALL = 0.25 * LSB
LARGE = 0.1


def read_schedule(path):
    """vdd and the (nominal ckb edge, input difference) of each measured decision."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path} line {number}: {line!r} is not numbers") from None
    if len(values) < 2 or len(values[0]) != 1:
        raise MeasureError(f"{path}: vdd and at least one decision expected")
    if any(len(row) != 2 for row in values[1:]):
        raise MeasureError(f"{path}: a decision line needs its edge and its input")
    vdd = values[0][0]
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"{path}: vdd {vdd} V is out of range")
    return vdd, [(edge, value) for edge, value in values[1:]]


def clock_edges(time, ckb, vdd, nominal, tolerance=EDGE_TOLERANCE):
    """The rising ckb crossing of vdd/2 next to each nominal edge."""
    rising = crossings(time, ckb, vdd / 2, "rise")
    edges = []
    for when in nominal:
        near = rising[np.abs(rising - when) < tolerance]
        if near.size != 1:
            raise MeasureError(f"{near.size} ckb edges within {tolerance * 1e9:g} ns of {when * 1e9:.2f} ns")
        edges.append(float(near[0]))
    return np.array(edges)


def decision_times(time, dec, vdd, edges, inputs, high_time=HIGH_TIME):
    """ckb edge to dec crossing vdd/2 in the direction of the input's sign, within the high time."""
    rising = crossings(time, dec, vdd / 2, "rise")
    falling = crossings(time, dec, vdd / 2, "fall")
    times = []
    for edge, value in zip(edges, inputs):
        if value == 0:
            raise MeasureError("a decision at zero input has no right answer")
        candidates = rising if value > 0 else falling
        after = candidates[(candidates > edge) & (candidates <= edge + high_time)]
        if after.size == 0:
            raise MeasureError(f"dec did not {'rise' if value > 0 else 'fall'} within "
                               f"{high_time * 1e9:g} ns of the edge at {edge * 1e9:.2f} ns "
                               f"({value * 1e3:+g} mV)")
        times.append(after[0] - edge)
    return np.array(times)


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"no samples for {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2)


def energies(time, supply_current, vdd, edges, period=PERIOD):
    """Energy from vdd from each edge to the next; the source's current is negative while it delivers."""
    return np.array([-vdd * integral(time, supply_current, edge, edge + period) for edge in edges])


def kickbacks(time, top_difference, latch_clock, vdd, edges, window=KICK_WINDOW):
    """Largest move of the top-plate difference in the window after each latch clock edge."""
    rising = crossings(time, latch_clock, vdd / 2, "rise")
    moves = []
    for edge in edges:
        after = rising[(rising > edge) & (rising < edge + PERIOD)]
        if after.size == 0:
            raise MeasureError(f"the latch clock did not rise after the edge at {edge * 1e9:.2f} ns")
        start = after[0]
        if start + window > time[-1]:
            raise MeasureError("the run ends inside a kickback window")
        reference = np.interp(start, time, top_difference)
        inside = (time > start) & (time <= start + window)
        if not np.any(inside):
            raise MeasureError("no samples in a kickback window")
        moves.append(float(np.max(np.abs(top_difference[inside] - reference))))
    return np.array(moves)


def worst_at(inputs, values, amplitude, tolerance=0.01):
    """Largest value over the decisions at +amplitude and -amplitude; both must be there."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    match = np.abs(np.abs(inputs) - amplitude) <= tolerance * amplitude
    signs = set(np.sign(inputs[match]))
    if signs != {-1.0, 1.0}:
        raise MeasureError(f"the sweep lacks +-{amplitude * 1e3:g} mV")
    return float(np.max(values[match]))


def figures(inputs, times, energy, kick):
    small = worst_at(inputs, energy, SMALL)
    return {
        "decision_ns": worst_at(inputs, times, TINY) * 1e9,
        "energy_small_fj": small * 1e15,
        "energy_large_fj": worst_at(inputs, energy, LARGE) * 1e15,
        "kickback_lsb": float(np.max(kick)) / LSB,
        "power_uw": small * DECISIONS * RATE * 1e6,
    }


def write_sweep(path, inputs, energy, times):
    lines = ["# input difference (mV), energy from vdd per decision (fJ), ckb rising to dec at mid-supply (ns)"]
    lines += [f"{value * 1e3:.5g} {joules * 1e15:.2f} {seconds * 1e9:.4f}"
              for value, joules, seconds in zip(inputs, energy, times)]
    Path(path).write_text("\n".join(lines) + "\n")


def measure(folder):
    """Figures of the sweep in a run folder of the comparator deck, which also gets comparator_sweep.txt."""
    folder = Path(folder)
    vdd, schedule = read_schedule(folder / "comparator_schedule.txt")
    nominal = np.array([edge for edge, _ in schedule])
    inputs = np.array([value for _, value in schedule])
    data = read_raw(folder / "comparator_sweep.raw")
    time = signal(data, "time")
    edges = clock_edges(time, signal(data, "v(ckb)"), vdd, nominal)
    times = decision_times(time, signal(data, "v(dec)"), vdd, edges, inputs)
    energy = energies(time, signal(data, "i(vsupply_cmp)"), vdd, edges)
    kick = kickbacks(time, signal(data, "v(inp)") - signal(data, "v(inn)"),
                     signal(data, "v(xdut.clk_latch)"), vdd, edges)
    write_sweep(folder / "comparator_sweep.txt", inputs, energy, times)
    return inputs, figures(inputs, times, energy, kick)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))

    try:
        inputs, result = measure(folder)
    except (OSError, RawError, MeasureError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1

    print(f"# {len(inputs)} decisions from {np.abs(inputs).min() * 1e3:g} to {np.abs(inputs).max() * 1e3:g} mV, "
          "written to comparator_sweep.txt")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

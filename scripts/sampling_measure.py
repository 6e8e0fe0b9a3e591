"""Figures of the sampling bench: SFDR of the held samples and the largest bootstrap device voltage."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.adc_measure import MeasureError, crossings  # noqa: E402
from scripts.spice_raw import RawError, read_raw, signal  # noqa: E402

SAMPLES = 64
PERIOD = 200e-9
READ_DELAY = 2.5e-9
BOOTSTRAP_CELL = ROOT / "cells" / "bootstrap.spice"
DECK = ROOT / "benches" / "sampling.sp"
GROUNDS = {"0", "vss", "gnd"}


def held_samples(time, value, drive, threshold, delay=READ_DELAY, count=SAMPLES):
    """value a fixed delay after each rising edge of drive, for the last count edges."""
    edges = crossings(time, drive, threshold, "rise")
    if edges.size < count:
        raise MeasureError(f"{edges.size} drive edges, {count} needed")
    when = edges[-count:] + delay
    if when[-1] > time[-1]:
        raise MeasureError("the run ends before the last sample is read")
    return np.interp(when, time, value)


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("samples must be a finite 1-D record of at least 8 points")
    bins = np.fft.rfft(samples - samples.mean())
    power = np.abs(bins) ** 2
    power[0] = 0.0
    return power


def sfdr_db(samples, tone_bin=None):
    """Fundamental over the largest other bin of a coherent record, in dB."""
    power = spectrum(samples)
    if tone_bin is None:
        tone_bin = int(np.argmax(power))
    if not 0 < tone_bin < power.size:
        raise MeasureError(f"tone bin {tone_bin} is outside the spectrum")
    spurs = power.copy()
    spurs[tone_bin] = 0.0
    spur = spurs.max()
    if power[tone_bin] <= 0 or spur >= power[tone_bin]:
        raise MeasureError("no tone above the spurs")
    if spur == 0:
        return float("inf")
    return float(10 * np.log10(power[tone_bin] / spur))


def mosfets(netlist, cell):
    """(name, drain, gate, source, bulk) of each MOSFET in a subcircuit."""
    devices = []
    inside = False
    ports = None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = words[2:]
            continue
        if inside and head == ".ends":
            break
        if inside and head.startswith("x") and len(words) > 5 and re.search(r"[np]fet", words[5]):
            devices.append((words[0], *words[1:5]))
    if ports is None:
        raise MeasureError(f"subcircuit {cell} is missing")
    if not devices:
        raise MeasureError(f"subcircuit {cell} has no MOSFET")
    return ports, devices


def instances(deck, cell):
    """Instance name and its nets, for each instance of cell in a deck."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] == cell:
            found[words[0].lower()] = words[1:-1]
    if not found:
        raise MeasureError(f"no instance of {cell} in the deck")
    return found


def device_stress(waves, devices):
    """Largest |Vgs|, |Vgd|, |Vds|, |Vbs|, |Vbd| over devices and time.

    waves maps a node to its waveform; devices holds (name, drain, gate, source, bulk) node names.
    Returns the value, the device and the terminal pair.
    """
    worst = (-1.0, None, None)
    for name, drain, gate, source, bulk in devices:
        nodes = {"d": drain, "g": gate, "s": source, "b": bulk}
        for pair in ("gs", "gd", "ds", "bs", "bd"):
            first, second = (nodes[pair[0]], nodes[pair[1]])
            try:
                difference = np.asarray(waves[first]) - np.asarray(waves[second])
            except KeyError as error:
                raise MeasureError(f"node {error.args[0]} of {name} has no waveform") from error
            value = float(np.max(np.abs(difference)))
            if not np.isfinite(value):
                raise MeasureError(f"{name} has a non-finite voltage")
            if value > worst[0]:
                worst = (value, name, "V" + pair)
    if worst[1] is None:
        raise MeasureError("no device to judge")
    return worst


def bootstrap_waves(data, deck_text, cell_text):
    ports, devices = mosfets(cell_text, "bootstrap")
    time = signal(data, "time")
    zero = np.zeros_like(time)
    waves = {}
    flat = []
    for instance, nets in instances(deck_text, "bootstrap").items():
        if len(nets) != len(ports):
            raise MeasureError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
        local = dict(zip(ports, nets))

        def net(node, instance=instance, local=local):
            outer = local.get(node)
            if outer is not None:
                return outer
            return f"{instance}.{node}"

        for name, *terminals in devices:
            full = [net(node) for node in terminals]
            for node in full:
                if node in waves:
                    continue
                waves[node] = zero if node.lower() in GROUNDS else signal(data, f"v({node})")
            flat.append((f"{instance}.{name}", *full))
    return waves, flat


def average(time, value):
    if time.size < 2:
        raise MeasureError("too few points to average")
    area = np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: sampling.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    raw = Path(args.raw) if args.raw else Path(os.environ.get("SIGNOFF_DIR", ".")) / "sampling.raw"
    try:
        data = read_raw(raw)
        time = signal(data, "time")
        vdd = float(np.median(signal(data, "v(vdd)")))
        difference = signal(data, "v(top_p)") - signal(data, "v(top_n)")
        samples = held_samples(time, difference, signal(data, "v(drive)"), vdd / 2)
        sfdr = sfdr_db(samples)

        waves, devices = bootstrap_waves(data, DECK.read_text(), BOOTSTRAP_CELL.read_text())
        stress, device, pair = device_stress(waves, devices)

        window = time >= time[-1] - SAMPLES * PERIOD
        blocks = average(time[window], -signal(data, "i(vdd)")[window] * vdd)
        reference = average(
            time[window],
            -signal(data, "i(vrefp_source)")[window] * signal(data, "v(vrefp_source)")[window]
            - signal(data, "i(vrefn_source)")[window] * signal(data, "v(vrefn_source)")[window],
        )
    except (OSError, RawError, MeasureError) as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1

    print(f"# held samples from {samples.min():.4f} V to {samples.max():.4f} V")
    print(f"# largest device voltage on {device}, {pair}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"stress_v = {stress:.3f}")
    print(f"blocks_power_uw = {blocks * 1e6:.1f}")
    print(f"reference_power_uw = {reference * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

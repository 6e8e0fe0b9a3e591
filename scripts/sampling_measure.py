"""Figures of the sampling bench: SFDR of the held samples, bootstrap device voltages and well bias."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import sampling_stimulus as stimulus  # noqa: E402
from scripts.adc_measure import MeasureError, crossings  # noqa: E402
from scripts.spice_raw import RawError, read_raw, signal  # noqa: E402

SAMPLES = stimulus.SAMPLES
PERIOD = stimulus.PERIOD
BITS = 9
READ_DELAY = 2.5e-9
# the final code is read this long before track_req, after the plates have settled at it
FINAL_READ_LEAD = 1.0e-9
# the first state sets the array gain, so it is read just before the code arrives, once its step
# from the input has settled
FIRST_STATE_LEAD = 1.0e-9
# a residue past this many LSB means the codes do not belong to the samples
MAX_RESIDUE_LSB = 16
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


def settled_first_state(time, value, clk, drive, threshold, lead=FIRST_STATE_LEAD, count=SAMPLES):
    """value a fixed lead before the code arrives, after the clk edge that starts each of the last count drive edges."""
    clk_edges = crossings(time, clk, threshold, "rise")
    drive_edges = crossings(time, drive, threshold, "rise")
    if drive_edges.size < count:
        raise MeasureError(f"{drive_edges.size} drive edges, {count} needed")
    when = []
    for edge in drive_edges[-count:]:
        earlier = clk_edges[clk_edges < edge]
        if earlier.size == 0:
            raise MeasureError(f"no clk edge before the drive edge at {edge * 1e9:.1f} ns")
        read_at = earlier[-1] + stimulus.CODE_DELAY - lead
        if read_at <= edge:
            raise MeasureError(f"the code arrives before drive at {edge * 1e9:.1f} ns")
        when.append(read_at)
    return np.interp(when, time, value)


def final_read_times(time, drive, track_req, threshold, lead=FINAL_READ_LEAD, count=SAMPLES):
    """A fixed lead before the first track_req rise after each of the last count drive edges."""
    drive_edges = crossings(time, drive, threshold, "rise")
    requests = crossings(time, track_req, threshold, "rise")
    if drive_edges.size < count:
        raise MeasureError(f"{drive_edges.size} drive edges, {count} needed")
    when = []
    for edge in drive_edges[-count:]:
        later = requests[requests > edge]
        if later.size == 0:
            raise MeasureError(f"no track_req after the drive edge at {edge * 1e9:.1f} ns")
        if later[0] - lead <= edge + stimulus.CODE_DELAY:
            raise MeasureError(f"track_req at {later[0] * 1e9:.1f} ns comes before the code has settled")
        when.append(later[0] - lead)
    return np.array(when)


def array_levels(time, ups, downs, when, threshold):
    """DAC level in LSB set by up and dn at each instant; ups and downs run from bit 8 down to bit 0."""
    if len(ups) != BITS or len(downs) != BITS:
        raise MeasureError(f"{BITS} up and {BITS} dn waveforms are needed")
    levels = np.zeros(len(when))
    for bit, (up, down) in zip(range(BITS - 1, -1, -1), zip(ups, downs)):
        up_on = np.interp(when, time, up) > threshold
        down_on = np.interp(when, time, down) > threshold
        if np.any(up_on == down_on):
            index = int(np.argmax(up_on == down_on))
            raise MeasureError(f"bit {bit} is neither up nor dn alone at sample {index}")
        levels += np.where(up_on, 2**bit, -(2**bit))
    return levels


def array_gain(levels, first_state, final_state):
    """Residue per LSB of DAC level, from the step of each sample between its first state and its code."""
    levels = np.asarray(levels, dtype=float)
    step = np.asarray(final_state, dtype=float) - np.asarray(first_state, dtype=float)
    if levels.size < 3 or levels.size != step.size:
        raise MeasureError("the gain fit needs three samples at least, each with a level")
    if np.ptp(levels) == 0:
        raise MeasureError("every sample has the same level")
    slope, _ = np.polyfit(levels, step, 1)
    if not slope > 0:
        raise MeasureError(f"the residue falls as the DAC level rises (slope {slope:.3g} V/LSB)")
    return float(slope)


def reconstruct(levels, residues, gain, limit=MAX_RESIDUE_LSB):
    """Held samples in LSB: the DAC level of each code less its residue over the array gain."""
    levels = np.asarray(levels, dtype=float)
    residues = np.asarray(residues, dtype=float)
    if levels.size != residues.size or not gain > 0:
        raise MeasureError("each level needs a residue, and the gain must be positive")
    offsets = residues / gain
    worst = float(np.max(np.abs(offsets)))
    if worst > limit:
        raise MeasureError(f"a residue of {worst:.1f} LSB: the codes do not belong to the samples")
    return levels - offsets


def check_levels(levels, codes):
    expected = np.array([stimulus.dac_level(code) for code in codes], dtype=float)
    if expected.size != len(levels):
        raise MeasureError(f"{len(levels)} levels read for {expected.size} codes")
    wrong = np.nonzero(np.asarray(levels) != expected)[0]
    if wrong.size:
        raise MeasureError(
            f"{wrong.size} codes on the array differ from the stimulus, first at sample {wrong[0]};"
            " regenerate benches/sampling_codes.inc")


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


def subcircuit(netlist, cell):
    """Ports of a subcircuit and the words of each element line inside it."""
    ports = None
    elements = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is not None and head == ".ends":
            break
        if ports is not None:
            elements.append(words)
    if ports is None:
        raise MeasureError(f"subcircuit {cell} is missing")
    return ports, elements


def mosfets(netlist, cell):
    """(name, drain, gate, source, bulk) of each MOSFET in a subcircuit."""
    ports, elements = subcircuit(netlist, cell)
    devices = [(words[0], *words[1:5]) for words in elements
               if words[0].lower().startswith("x") and len(words) > 5 and re.search(r"[np]fet", words[5])]
    if not devices:
        raise MeasureError(f"subcircuit {cell} has no MOSFET")
    return ports, devices


def well_junctions(netlist, cell):
    """(name, anode, cathode) of each well diode in a subcircuit."""
    _, elements = subcircuit(netlist, cell)
    junctions = [(words[0], words[1], words[2]) for words in elements
                 if len(words) > 3 and (words[0].lower().startswith("d") or "parasitic__diode" in words[3])]
    if not junctions:
        raise MeasureError(f"subcircuit {cell} has no well junction")
    return junctions


def well_forward_bias(waves, junctions):
    """Largest anode-to-cathode voltage of any junction over time, with the junction."""
    worst = (-np.inf, None)
    for name, anode, cathode in junctions:
        try:
            value = float(np.max(np.asarray(waves[anode]) - np.asarray(waves[cathode])))
        except KeyError as error:
            raise MeasureError(f"node {error.args[0]} of {name} has no waveform") from error
        if not np.isfinite(value):
            raise MeasureError(f"{name} has a non-finite voltage")
        if value > worst[0]:
            worst = (value, name)
    if worst[1] is None:
        raise MeasureError("no junction to judge")
    return worst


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
    """Waveforms of every bootstrap terminal, with the devices and junctions on the deck's nets."""
    ports, devices = mosfets(cell_text, "bootstrap")
    junctions = well_junctions(cell_text, "bootstrap")
    time = signal(data, "time")
    zero = np.zeros_like(time)
    waves = {}
    flat = []
    flat_junctions = []
    for instance, nets in instances(deck_text, "bootstrap").items():
        if len(nets) != len(ports):
            raise MeasureError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
        local = dict(zip(ports, nets))

        def net(node, instance=instance, local=local):
            outer = local.get(node)
            if outer is not None:
                return outer
            return f"{instance}.{node}"

        for group, found in ((devices, flat), (junctions, flat_junctions)):
            for name, *terminals in group:
                full = [net(node) for node in terminals]
                for node in full:
                    if node not in waves:
                        waves[node] = zero if node.lower() in GROUNDS else signal(data, f"v({node})")
                found.append((f"{instance}.{name}", *full))
    return waves, flat, flat_junctions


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
        drive = signal(data, "v(drive)")

        # first state, up = dn = 0
        first_state = held_samples(time, difference, drive, vdd / 2)
        sfdr_first_state = sfdr_db(first_state)

        # each sample's own code, near balance
        when = final_read_times(time, drive, signal(data, "v(track_req)"), vdd / 2)
        bits = range(BITS - 1, -1, -1)
        ups = [signal(data, f"v(up{bit})") for bit in bits]
        downs = [signal(data, f"v(dn{bit})") for bit in bits]
        levels = array_levels(time, ups, downs, when, vdd / 2)
        check_levels(levels, stimulus.sample_codes()[-SAMPLES:])
        residues = np.interp(when, time, difference)
        settled = settled_first_state(time, difference, signal(data, "v(clk)"), drive, vdd / 2)
        gain = array_gain(levels, settled, residues)
        held = reconstruct(levels, residues, gain)
        sfdr = sfdr_db(held)

        waves, devices, junctions = bootstrap_waves(data, DECK.read_text(), BOOTSTRAP_CELL.read_text())
        stress, device, pair = device_stress(waves, devices)
        forward, junction = well_forward_bias(waves, junctions)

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

    offsets = levels - held
    print(f"# held samples from {held.min():.2f} to {held.max():.2f} LSB about mid-scale")
    print(f"# residues from {offsets.min():.2f} to {offsets.max():.2f} LSB, array gain {gain * 1e3:.4f} mV/LSB")
    print(f"# first-state difference from {first_state.min():.4f} V to {first_state.max():.4f} V")
    print(f"# largest device voltage on {device}, {pair}")
    print(f"# largest well forward bias on {junction}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"sfdr_first_state_db = {sfdr_first_state:.2f}")
    print(f"stress_v = {stress:.3f}")
    print(f"well_forward_v = {forward:.3f}")
    print(f"blocks_power_uw = {blocks * 1e6:.1f}")
    print(f"reference_power_uw = {reference * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the conversion bench, from sampled waveforms."""

import numpy as np

LSB_V = 3.0 / 1024
DECISIONS = 10


class MeasureError(ValueError):
    pass


def crossings(time, wave, threshold, edge):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise MeasureError("waveform is empty or its time axis does not match")
    above = wave > threshold
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, wave, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no sample at {when:.4g} s")
    return float(np.interp(when, time, wave))


def read_code(time, bits, when, threshold):
    """bits lists the waveforms of data[9] down to data[0]."""
    code = 0
    for wave in bits:
        code = 2 * code + int(level_at(time, wave, when) > threshold)
    return code


def fit_levels(vdiff, codes, lsb=LSB_V):
    """Offset and gain fit of codes against the differential input.

    Returns (offset_code, gain_ratio, largest error in LSB). The gain must be
    positive and within 20 % of 1/lsb, since a fit with a free sign or scale
    would also fit inverted or halved codes.
    """
    vdiff = np.asarray(vdiff, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vdiff.size < 3 or vdiff.size != codes.size:
        raise MeasureError("the fit needs at least three levels, each with a code")
    slope, offset = np.polyfit(vdiff, codes, 1)
    ratio = slope * lsb
    if not 0.8 <= ratio <= 1.2:
        raise MeasureError(f"fitted gain is {ratio:.3f} of nominal, outside 0.8 to 1.2")
    error = codes - (offset + slope * vdiff)
    return offset, ratio, float(np.max(np.abs(error)) / ratio)


def full_scale_vpp(gain_ratio, lsb=LSB_V, codes=1024):
    """Differential input span that covers every code, from the fitted gain.

    gain_ratio is the fitted slope in codes per volt over its nominal 1/lsb, so a
    converter whose reference shrinks has a ratio above 1 and a span below nominal.
    """
    if not np.isfinite(gain_ratio) or gain_ratio <= 0:
        raise MeasureError(f"fitted gain {gain_ratio!r} gives no full scale")
    return codes * lsb / gain_ratio


def held_full_scale_vpp(vdiff, held, lsb=LSB_V, codes=1024):
    """Differential input span that covers every code, from held levels in LSB.

    held is each level's input as the converter holds it, in LSB about mid-scale (its DAC level
    less the residue over the array gain), so the fit resolves the gain far below one code.
    """
    vdiff = np.asarray(vdiff, dtype=float)
    held = np.asarray(held, dtype=float)
    if vdiff.size < 3 or vdiff.size != held.size:
        raise MeasureError("the full scale needs at least three levels, each with a held value")
    if not np.all(np.isfinite(held)):
        raise MeasureError("a held level is not a number")
    slope = np.polyfit(vdiff, held, 1)[0]
    ratio = slope * lsb
    if not 0.8 <= ratio <= 1.2:
        raise MeasureError(f"held levels rise {ratio:.3f} times as fast as nominal, outside 0.8 to 1.2")
    return full_scale_vpp(ratio, lsb, codes)


def end_margins(sample_edges, ckb_falls, count=DECISIONS):
    """Time from the last decision of each conversion to the next sample.

    A conversion starts at sample_edges[i] and must register its count-th
    decision (ckb falling) before sample_edges[i + 1].
    """
    edges = np.asarray(sample_edges, dtype=float)
    falls = np.asarray(ckb_falls, dtype=float)
    if edges.size < 2:
        raise MeasureError("margins need two sampling edges at least")
    margins = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size < count:
            raise MeasureError(
                f"conversion at {start * 1e9:.1f} ns made {inside.size} decisions of {count}")
        margins.append(stop - inside[count - 1])
    return np.array(margins)


def conversions_before(sample_edges, start, done, guard):
    """Sampling edges after start whose conversions ran before done.

    The edge that ends the search comes within guard before done and is not
    counted, since its conversion runs with the chosen code.
    """
    edges = np.asarray(sample_edges, dtype=float)
    if not np.isfinite(done):
        raise MeasureError("the search never finished")
    return int(np.count_nonzero((edges > start) & (edges < done - guard)))


def average_power(time, currents, volts, start, stop):
    """Mean power delivered by sources, given each one's current into its + node."""
    time = np.asarray(time, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    axis = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for current, volt in zip(currents, volts):
        current = np.asarray(current, dtype=float)
        values = np.concatenate(([np.interp(start, time, current)], current[inside],
                                 [np.interp(stop, time, current)]))
        total -= volt * np.trapezoid(values, axis) / (stop - start)
    return total


def full_scale_ends(vdiff, held, lsb=LSB_V, codes=1024):
    """Inputs at the two ends of the code range, from held levels in LSB about mid-scale.

    The ends are where the fitted held level reaches -codes/2 and +codes/2, so their span is the
    full scale of held_full_scale_vpp and an offset moves both ends the same way.
    """
    held_full_scale_vpp(vdiff, held, lsb, codes)
    slope, offset = np.polyfit(np.asarray(vdiff, dtype=float), np.asarray(held, dtype=float), 1)
    return (-codes / 2 - offset) / slope, (codes / 2 - offset) / slope


def full_scale_margin(ends, span):
    """Smallest distance by which the ends of the code range lie beyond +-span/2."""
    low, high = ends
    if not np.isfinite(low) or not np.isfinite(high) or not low < high:
        raise MeasureError(f"the code range {low!r} to {high!r} is not an interval")
    return float(min(high - span / 2, -span / 2 - low))


def high_times(rises, falls, start, stop):
    """High and low times of a clock between start and stop, from its rising and falling edges.

    A high time runs from a rise to the next fall, a low time from a fall to the next rise, so a
    pulse cut by the window is not counted.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[(rises > start) & (rises < stop)]
    falls = falls[(falls > start) & (falls < stop)]
    high, low = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            high.append(later[0] - rise)
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            low.append(later[0] - fall)
    return np.array(high), np.array(low)


def step_moves(time, ups, downs, start, stop, threshold):
    """Time at which each group first moves after start, groups from bit 8 down to bit 0.

    A group moves when its up or its dn rises; a group that does not move before stop raises.
    """
    moves = []
    for bit, (up, down) in zip(range(len(ups) - 1, -1, -1), zip(ups, downs)):
        edges = np.concatenate((crossings(time, up, threshold, "rise"),
                                crossings(time, down, threshold, "rise")))
        edges = edges[(edges > start) & (edges < stop)]
        if edges.size == 0:
            raise MeasureError(f"group {bit} never moves in the conversion at {start * 1e9:.1f} ns")
        moves.append(float(np.min(edges)))
    if np.any(np.diff(moves) <= 0):
        raise MeasureError(f"the groups of the conversion at {start * 1e9:.1f} ns move out of order")
    return np.array(moves)


def settling_errors(time, difference, moves, latches, lsb_volts, spacing=1e-9, lead=0.1e-9):
    """Distance of each group's step from its settled value at the latch edge that decides on it, in LSB.

    Each step starts at moves[k] and is decided at latches[k], the first rising edge of ckb after
    it. The settled value is extrapolated from three samples spacing apart that end lead before
    the latch edge, as a single exponential (Aitken's delta squared), so that the comparator's
    kickback after the edge takes no part. A residue that does not decay geometrically over those
    samples counts both of its changes.
    """
    moves = np.asarray(moves, dtype=float)
    latches = np.asarray(latches, dtype=float)
    if moves.size == 0 or moves.size != latches.size or not lsb_volts > 0:
        raise MeasureError("each step needs a latch edge, and the LSB must be positive")
    if np.any(latches - lead - 2 * spacing <= moves) or np.any(moves[1:] <= latches[:-1]):
        raise MeasureError("a step leaves less than two sample spacings before its latch edge")
    errors = []
    for latch in latches:
        first, middle, last = np.interp(latch - lead - np.array([2, 1, 0]) * spacing, time, difference)
        earlier, later = middle - first, last - middle
        ratio = later / earlier if earlier != 0 else np.inf
        if 0 <= ratio < 1:
            errors.append(abs(later) * ratio / (1 - ratio))
        else:
            errors.append(abs(earlier) + abs(later))
    return np.array(errors) / lsb_volts


def decision_delays(rises, falls, dec_edges):
    """Time from each rising edge of ckb to a change of dec before the next falling edge."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    dec_edges = np.sort(np.asarray(dec_edges, dtype=float))
    delays = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            continue
        inside = dec_edges[(dec_edges > rise) & (dec_edges < later[0])]
        if inside.size:
            delays.append(inside[0] - rise)
    return np.array(delays)

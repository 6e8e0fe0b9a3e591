"""SNDR, SFDR and ENOB of a coherent single-tone record of ADC codes."""

import math
from pathlib import Path

import numpy as np

# bins next to the tone of a coherent record hold noise only; leakage of a tone off its bin
# by a thousandth of a bin already reaches this level
LEAKAGE_LIMIT_DBC = -60.0


class SpectrumError(ValueError):
    pass


def check_record(codes, cycles):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not np.all(np.isfinite(codes)):
        raise SpectrumError("the record must be a finite 1-D list of at least 16 codes")
    size = codes.size
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < size / 2:
        raise SpectrumError(f"{cycles} cycles is no tone bin of a {size}-point record")
    if math.gcd(int(cycles), size) != 1:
        raise SpectrumError(f"{cycles} cycles in {size} points repeat the same samples")
    return codes


def power_spectrum(codes, cycles):
    """One-sided power of each bin, DC cleared, of a coherent record without a window.

    The tone must be the largest bin and stand clear of its neighbours, so that a record
    that is not coherent or a tone in another bin fails here.
    """
    codes = check_record(codes, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    if int(np.argmax(power)) != cycles:
        raise SpectrumError(f"the largest bin is {int(np.argmax(power))}, not the tone's {cycles}")
    limit = power[cycles] * 10 ** (LEAKAGE_LIMIT_DBC / 10)
    neighbours = power[[cycles - 1, cycles + 1]]
    if np.any(neighbours > limit):
        raise SpectrumError("the bins next to the tone hold leakage: the record is not coherent")
    return power


def sndr_db(power, cycles):
    signal = power[cycles]
    rest = power.sum() - signal
    if not rest > 0:
        raise SpectrumError("the record holds no noise or distortion at all")
    return 10 * math.log10(signal / rest)


def sfdr_db(power, cycles):
    spurs = power.copy()
    spurs[cycles] = 0.0
    worst = spurs.max()
    if not worst > 0:
        raise SpectrumError("the record holds no spur at all")
    return 10 * math.log10(power[cycles] / worst), int(np.argmax(spurs))


def enob(sndr):
    return (sndr - 1.76) / 6.02


def figures(codes, cycles):
    power = power_spectrum(codes, cycles)
    sndr = sndr_db(power, cycles)
    sfdr, spur = sfdr_db(power, cycles)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": enob(sndr), "spur_bin": spur}, power


def write_spectrum(path, power, cycles, sample_rate):
    """Bin, frequency and level in dBc a line, for a datasheet plot."""
    size = 2 * (power.size - 1)
    floor = power[cycles] * 1e-20
    lines = [f"# {size}-point record, tone in bin {cycles}, sample rate {sample_rate:g} Hz",
             "# bin frequency_hz level_dbc"]
    for index in range(1, power.size):
        level = 10 * math.log10(max(power[index], floor) / power[cycles])
        lines.append(f"{index} {index * sample_rate / size:.6e} {level:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def coherent_tone(count, cycles, record, amplitude, phase=0.0):
    """count samples of a tone of cycles periods in every record samples."""
    index = np.arange(count)
    return amplitude * np.sin(2 * math.pi * cycles * index / record + phase)

import math

import numpy as np
import pytest

from scripts import dynamic_measure as measure
from scripts import model_run

RECORD = 4096
CYCLES = 2039


def quantised_tone(level_dbfs, bits=10, record=RECORD, cycles=CYCLES, phase=0.3):
    full = 2 ** bits
    amplitude = full / 2 * 10 ** (level_dbfs / 20)
    tone = measure.coherent_tone(record, cycles, record, amplitude, phase)
    return np.clip(np.floor(tone + full / 2), 0, full - 1)


# known answers

def test_ideal_quantiser_at_full_scale():
    figures, _ = measure.figures(quantised_tone(-0.001), CYCLES)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.2)
    assert figures["enob"] == pytest.approx(10.0, abs=0.04)


def test_ideal_quantiser_half_a_decibel_down():
    figures, _ = measure.figures(quantised_tone(-0.5), CYCLES)
    assert figures["sndr_db"] == pytest.approx(61.46, abs=0.2)


def test_fewer_bits_lose_six_decibels_each():
    eight, _ = measure.figures(quantised_tone(-0.001, bits=8), CYCLES)
    assert eight["sndr_db"] == pytest.approx(49.92, abs=0.3)


@pytest.mark.parametrize("second, third", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_planted_harmonics_give_the_larger_one_as_sfdr(second, third):
    index = np.arange(RECORD)
    phase = 2 * math.pi * CYCLES * index / RECORD
    codes = 500 * np.sin(phase) + 500 * second * np.sin(2 * phase) + 500 * third * np.sin(3 * phase)
    codes += 1e-6 * np.random.default_rng(3).standard_normal(RECORD)
    figures, _ = measure.figures(codes, CYCLES)
    worst = max(second, third)
    assert figures["sfdr_db"] == pytest.approx(-20 * math.log10(worst), abs=0.01)
    alias = lambda harmonic: min(harmonic * CYCLES % RECORD, RECORD - harmonic * CYCLES % RECORD)  # noqa: E731
    assert figures["spur_bin"] == alias(2 if second > third else 3)
    sndr = -10 * math.log10(second ** 2 + third ** 2)
    assert figures["sndr_db"] == pytest.approx(sndr, abs=0.01)


# records that must fail

def test_a_tone_in_another_bin_fails():
    codes = quantised_tone(-0.5, cycles=2029)
    with pytest.raises(measure.SpectrumError):
        measure.figures(codes, CYCLES)


def test_a_record_that_is_not_coherent_fails():
    index = np.arange(RECORD)
    codes = np.floor(511.5 * np.sin(2 * math.pi * (CYCLES + 0.01) * index / RECORD) + 512)
    with pytest.raises(measure.SpectrumError):
        measure.figures(codes, CYCLES)


@pytest.mark.parametrize("cycles", [0, 2048, 2040, 2039.0, -5])
def test_a_tone_bin_that_is_no_coherent_tone_fails(cycles):
    with pytest.raises(measure.SpectrumError):
        measure.figures(quantised_tone(-0.5), cycles)


@pytest.mark.parametrize("damage", ["nan", "short", "two-dimensional", "flat"])
def test_a_broken_record_fails(damage):
    codes = quantised_tone(-0.5)
    if damage == "nan":
        codes[100] = np.nan
    elif damage == "short":
        codes = codes[:8]
    elif damage == "two-dimensional":
        codes = codes.reshape(2, -1)
    else:
        codes = np.full(RECORD, 512.0)
    with pytest.raises(measure.SpectrumError):
        measure.figures(codes, CYCLES)


def test_spectrum_file_holds_every_bin_relative_to_the_tone(tmp_path):
    figures, power = measure.figures(quantised_tone(-0.5), CYCLES)
    measure.write_spectrum(tmp_path / "spectrum.txt", power, CYCLES, 5e6)
    rows = np.loadtxt(tmp_path / "spectrum.txt")
    assert rows.shape == (RECORD // 2, 3)
    assert rows[CYCLES - 1, 0] == CYCLES and rows[CYCLES - 1, 2] == 0.0
    assert rows[CYCLES - 1, 1] == pytest.approx(CYCLES / RECORD * 5e6)
    assert -np.max(np.delete(rows[:, 2], CYCLES - 1)) == pytest.approx(figures["sfdr_db"], abs=0.01)


# model output

def edge_text(count, data=512):
    return "".join(f"edge {index} data {data} valid 1 cal_done 1 code 9\n"
                   for index in range(1, count + 1))


def test_read_edges_in_order():
    text = "# delay code\n" + "".join(reversed(edge_text(5).splitlines(keepends=True)))
    edges = model_run.read_edges(text, 5)
    assert edges == [(512, 1, 1, 9)] * 5


@pytest.mark.parametrize("damage", ["missing", "repeated", "garbled", "unknown", "too large"])
def test_read_edges_fails_on_bad_output(damage):
    text = edge_text(5)
    if damage == "missing":
        text = text.replace("edge 3 ", "# edge 3 ")
    elif damage == "repeated":
        text += "edge 2 data 1 valid 1 cal_done 1 code 9\n"
    elif damage == "garbled":
        text = text.replace("edge 4 data 512", "edge 4 data 5x2")
    elif damage == "unknown":
        text = text.replace("edge 4 data 512 valid 1", "edge 4 data 512 valid x")
    else:
        text = text.replace("edge 5 data 512", "edge 5 data 1024")
    with pytest.raises(model_run.ModelError):
        model_run.read_edges(text, 5)

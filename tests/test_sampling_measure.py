import numpy as np
import pytest

from scripts import sampling_measure as measure

COUNT = 64
TONE_BIN = 31


def tone(spurs=()):
    index = np.arange(COUNT)
    wave = 0.75 * np.sin(2 * np.pi * TONE_BIN * index / COUNT + 0.3)
    for spur_bin, level_db in spurs:
        wave += 0.75 * 10 ** (level_db / 20) * np.sin(2 * np.pi * spur_bin * index / COUNT + 1.1)
    return wave


def test_third_harmonic_sets_sfdr():
    # the third harmonic of bin 31 folds to bin 29
    assert measure.sfdr_db(tone([(29, -70.0)])) == pytest.approx(70.0, abs=0.5)


def test_larger_spur_wins_in_either_order():
    assert measure.sfdr_db(tone([(3, -70.0), (20, -76.0)])) == pytest.approx(70.0, abs=0.5)
    assert measure.sfdr_db(tone([(3, -76.0), (20, -70.0)])) == pytest.approx(70.0, abs=0.5)


def test_small_tone_is_not_taken_for_the_fundamental():
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(tone([(5, 3.0)]), tone_bin=TONE_BIN)


def test_samples_are_read_after_rising_drive():
    time = np.linspace(0, 950e-9, 95001)
    drive = ((time % 200e-9) < 100e-9).astype(float) * 1.8
    drive[time < 50e-9] = 0.0
    value = time * 1e6
    samples = measure.held_samples(time, value, drive, 0.9, delay=1.5e-9, count=4)
    assert samples == pytest.approx([201.5e-3, 401.5e-3, 601.5e-3, 801.5e-3], abs=2e-5)


def test_too_few_drive_edges_fail():
    time = np.linspace(0, 100e-9, 1001)
    drive = np.where(time > 50e-9, 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.held_samples(time, time, drive, 0.9, count=2)


def test_stress_finds_largest_pair_in_any_order():
    waves = {
        "d": np.array([0.0, 3.2, 1.0]),
        "g": np.array([0.0, 1.8, 1.0]),
        "s": np.array([0.0, 1.6, 1.0]),
        "b": np.array([0.0, 0.0, 0.0]),
        "x": np.array([0.0, 1.0, 2.1]),
    }
    worst_bd = [("m1", "d", "g", "s", "b"), ("m2", "x", "x", "x", "x")]
    assert measure.device_stress(waves, worst_bd) == (pytest.approx(3.2), "m1", "Vbd")
    assert measure.device_stress(waves, worst_bd[::-1]) == (pytest.approx(3.2), "m1", "Vbd")

    waves["g"] = np.array([0.0, 1.8, -2.5])
    worst_gs = [("m1", "d", "g", "s", "b"), ("m2", "s", "s", "s", "s")]
    assert measure.device_stress(waves, worst_gs) == (pytest.approx(3.5), "m1", "Vgs")


def test_mosfets_are_read_from_a_subcircuit():
    text = """.subckt other a b
xm1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt bootstrap vin gate track vdd vss
* comment
xn1 gate track vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1 gate vin sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xp1 gate vin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends bootstrap
"""
    ports, devices = measure.mosfets(text, "bootstrap")
    assert ports == ["vin", "gate", "track", "vdd", "vss"]
    assert devices == [("xn1", "gate", "track", "vin", "vss"), ("xp1", "gate", "vin", "vdd", "vdd")]


def test_missing_raw_file_fails(tmp_path):
    assert measure.main([str(tmp_path / "none.raw")]) != 0


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "sampling.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 10\nVariables:\nBinary:\n\x00\x01")
    assert measure.main([str(raw)]) != 0

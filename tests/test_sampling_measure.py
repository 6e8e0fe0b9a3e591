import numpy as np
import pytest

from scripts import sampling_measure as measure
from scripts import sampling_stimulus as stimulus

COUNT = 64
TONE_BIN = 31
GAIN = 0.7e-3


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


def test_first_state_is_read_before_the_code_from_the_clk_edge():
    time = np.linspace(0, 950e-9, 95001)
    clk = ((time % 200e-9) < 100e-9).astype(float) * 1.8
    clk[time < 50e-9] = 0.0
    drive = np.roll(clk, 300)
    value = time * 1e6
    read = stimulus.CODE_DELAY - measure.FIRST_STATE_LEAD
    samples = measure.settled_first_state(time, value, clk, drive, 0.9, count=3)
    assert samples == pytest.approx([(edge + read) * 1e6 for edge in (400e-9, 600e-9, 800e-9)], abs=2e-5)
    # drive later than the code: the first state never settles and the read must fail
    late = np.roll(clk, 1500)
    with pytest.raises(measure.MeasureError):
        measure.settled_first_state(time, value, clk, late, 0.9, count=3)
    with pytest.raises(measure.MeasureError):
        measure.settled_first_state(time, value, np.zeros_like(clk), drive, 0.9, count=3)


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


def planted_record(third_db=-70.0):
    """Held samples in LSB with a planted third harmonic, their codes, levels and residues.

    The codes come from the held samples themselves, as the converter would find them, so the
    residues stay within one LSB, and the array is given an offset as well.
    """
    index = np.arange(COUNT)
    phase = 2 * np.pi * TONE_BIN * index / COUNT + 0.3
    amplitude = 500.0
    held = amplitude * np.sin(phase) + amplitude * 10 ** (third_db / 20) * np.sin(3 * phase + 0.7) + 0.3
    codes = [min(max(int(np.floor(value + 512)), 0), 1023) for value in held]
    levels = np.array([stimulus.dac_level(code) for code in codes], dtype=float)
    residues = GAIN * (levels - held) + 2e-3
    return held, levels, residues


def third_harmonic_dbc(samples):
    # the third harmonic of bin 31 folds to bin 29
    power = measure.spectrum(samples)
    return 10 * np.log10(power[29] / power[TONE_BIN])


def known_answer_holds(held, reconstructed):
    """The planted record comes back: samples within 0.01 LSB, third harmonic within 1 dB."""
    shape = np.asarray(reconstructed) - np.mean(reconstructed)
    if np.max(np.abs(shape - (held - np.mean(held)))) > 0.01:
        return False
    return abs(third_harmonic_dbc(reconstructed) - third_harmonic_dbc(held)) < 1.0


def test_planted_third_harmonic_comes_back():
    held, levels, residues = planted_record()
    reconstructed = measure.reconstruct(levels, residues, GAIN)
    assert known_answer_holds(held, reconstructed)
    assert third_harmonic_dbc(reconstructed) == pytest.approx(-70.0, abs=1.0)
    assert measure.sfdr_db(reconstructed) == pytest.approx(70.0, abs=1.0)


def test_codes_shifted_by_one_sample_miss():
    held, levels, residues = planted_record()
    assert not known_answer_holds(held, measure.reconstruct(np.roll(levels, 1), residues, GAIN))


def test_array_holding_the_next_sample_code_fails():
    held, levels, _ = planted_record()
    residues = GAIN * (np.roll(levels, 1) - held)
    with pytest.raises(measure.MeasureError):
        measure.reconstruct(np.roll(levels, 1), residues, GAIN)


def test_residue_of_wrong_sign_misses():
    held, levels, residues = planted_record()
    assert not known_answer_holds(held, measure.reconstruct(levels, -residues, GAIN))


def test_gain_is_the_step_from_first_state_per_level():
    held, levels, residues = planted_record()
    first_state = -GAIN * held + 5e-3
    assert measure.array_gain(levels, first_state, residues) == pytest.approx(GAIN, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.array_gain(levels, residues, first_state)


def test_large_residue_fails():
    with pytest.raises(measure.MeasureError):
        measure.reconstruct([0.0, 10.0], [0.0, 20 * GAIN], GAIN)


def bit_waves(time, codes, starts):
    """up and dn waveforms, bit 8 first, holding each code from its start time."""
    ups, downs = [], []
    for bit in range(8, -1, -1):
        up = np.zeros_like(time)
        for code, start in zip(codes, starts):
            up[time >= start] = 1.8 * ((code >> (bit + 1)) & 1)
        ups.append(up)
        downs.append(np.where(time >= starts[0], 1.8 - up, 0.0))
    return ups, downs


def test_levels_are_read_from_up_and_dn():
    time = np.linspace(0, 400e-9, 4001)
    codes = [1023, 0, 513]
    ups, downs = bit_waves(time, codes, [10e-9, 110e-9, 210e-9])
    levels = measure.array_levels(time, ups, downs, [50e-9, 150e-9, 250e-9], 0.9)
    assert list(levels) == [511, -511, 1]
    assert list(levels) == [stimulus.dac_level(code) for code in codes]


def test_bit_without_up_or_dn_fails():
    time = np.linspace(0, 400e-9, 4001)
    ups, downs = bit_waves(time, [700], [10e-9])
    downs[4] = np.zeros_like(time)
    ups[4] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.array_levels(time, ups, downs, [50e-9], 0.9)


def test_levels_that_differ_from_the_stimulus_fail():
    codes = [100, 600, 900]
    levels = [stimulus.dac_level(code) for code in codes]
    measure.check_levels(levels, codes)
    with pytest.raises(measure.MeasureError):
        measure.check_levels(levels[1:] + levels[:1], codes)


def test_final_read_precedes_each_track_request():
    time = np.linspace(0, 1000e-9, 100001)
    phase = time % 200e-9
    drive = np.where((phase > 5e-9) & (phase < 180e-9), 1.8, 0.0)
    track_req = np.where(phase > 179e-9, 1.8, 0.0)
    when = measure.final_read_times(time, drive, track_req, 0.9, lead=1e-9, count=3)
    assert when == pytest.approx([578e-9, 778e-9, 978e-9], abs=0.05e-9)


def test_missing_track_request_fails():
    time = np.linspace(0, 1000e-9, 100001)
    phase = time % 200e-9
    drive = np.where((phase > 5e-9) & (phase < 180e-9), 1.8, 0.0)
    track_req = np.where((phase > 179e-9) & (time < 700e-9), 1.8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.final_read_times(time, drive, track_req, 0.9, count=3)


def test_well_forward_bias_takes_the_worst_junction_in_any_order():
    waves = {
        "well": np.array([0.0, 2.8, 0.1]),
        "deep": np.array([1.8, 2.5, 1.8]),
        "sub": np.array([0.0, 0.0, 0.0]),
    }
    junctions = [("x1", "well", "deep"), ("x2", "sub", "deep")]
    assert measure.well_forward_bias(waves, junctions) == (pytest.approx(0.3), "x1")
    assert measure.well_forward_bias(waves, junctions[::-1]) == (pytest.approx(0.3), "x1")
    # a junction wired backwards reads the reverse bias as forward
    assert measure.well_forward_bias(waves, [("x1", "deep", "well")]) == (pytest.approx(1.8), "x1")


def test_well_junctions_are_read_from_a_subcircuit():
    text = """.subckt bootstrap vin gate track vdd vss
xn1 gate track vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xwell mid top sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=22
xdeep vss top sky130_fd_pr__model__parasitic__diode_ps2dn area=140 perim=51
dlow low top pw2dn_junction area=30 pj=22
.model pw2dn_junction d level=3
.ends bootstrap
"""
    assert measure.well_junctions(text, "bootstrap") == [
        ("xwell", "mid", "top"), ("xdeep", "vss", "top"), ("dlow", "low", "top")]
    with pytest.raises(measure.MeasureError):
        measure.well_junctions(text.replace("parasitic__diode", "cap").replace("dlow", "xlow"), "bootstrap")

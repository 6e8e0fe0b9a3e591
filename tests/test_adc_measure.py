import numpy as np
import pytest

from scripts.adc_measure import (LSB_V, MeasureError, average_power, conversions_before,
                                 crossings, decision_delays, end_margins, fit_levels,
                                 full_scale_ends, full_scale_margin, full_scale_vpp,
                                 held_full_scale_vpp, high_times, read_code, settling_errors,
                                 step_moves)


def ideal_codes(vdiff):
    return np.clip(np.floor(np.asarray(vdiff) / LSB_V) + 512, 0, 1023)


LEVELS = np.linspace(-1.45, 1.45, 16)


def test_crossings_rise_and_fall_are_not_swapped():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time > 2) & (time < 7), 1.0, 0.0)
    rises = crossings(time, wave, 0.5, "rise")
    falls = crossings(time, wave, 0.5, "fall")
    assert rises == pytest.approx([2.005], abs=0.01)
    assert falls == pytest.approx([7.0], abs=0.011)


def test_crossings_interpolates_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.0, 2.0])
    assert crossings(time, wave, 0.5, "rise") == pytest.approx([1.25])


def test_crossings_rejects_bad_input():
    with pytest.raises(MeasureError):
        crossings([0.0], [1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_read_code_msb_first():
    time = np.array([0.0, 1.0])
    high = np.array([1.8, 1.8])
    low = np.zeros(2)
    bits = [high] + [low] * 8 + [high]
    assert read_code(time, bits, 0.5, 0.9) == 513


def test_ideal_quantiser_fits_within_half_lsb():
    offset, ratio, error = fit_levels(LEVELS, ideal_codes(LEVELS))
    assert ratio == pytest.approx(1.0, abs=0.01)
    assert offset == pytest.approx(512, abs=1)
    assert error <= 0.6


def test_full_scale_of_a_shrunk_reference():
    # a reference at 0.7366 V of 0.75 V converts with 1.018 times the nominal slope
    vref_ratio = 0.7366 / 0.75
    codes = np.clip(np.floor(LEVELS / (LSB_V * vref_ratio)) + 512, 0, 1023)
    ratio = fit_levels(LEVELS, codes)[1]
    assert full_scale_vpp(ratio) == pytest.approx(3.0 * vref_ratio, abs=0.005)
    assert full_scale_vpp(0.5) == pytest.approx(6.0)
    assert full_scale_vpp(2.0) == pytest.approx(1.5)


def test_held_levels_resolve_the_full_scale_below_a_code():
    # codes alone cannot tell 2.997 from 3.0 Vpp on 16 levels; held levels can
    for full_scale in (2.997, 3.0, 3.003):
        held = LEVELS * 1024 / full_scale
        assert held_full_scale_vpp(LEVELS, held) == pytest.approx(full_scale, abs=1e-4)
    shifted = LEVELS * 1024 / 2.997 + 37.0
    assert held_full_scale_vpp(LEVELS, shifted) == pytest.approx(2.997, abs=1e-4)


def test_held_full_scale_rejects_inverted_halved_and_missing_levels():
    held = LEVELS * 1024 / 3.0
    with pytest.raises(MeasureError):
        held_full_scale_vpp(LEVELS, -held)
    with pytest.raises(MeasureError):
        held_full_scale_vpp(LEVELS, held / 2)
    with pytest.raises(MeasureError):
        held_full_scale_vpp(LEVELS, held * 2)
    with pytest.raises(MeasureError):
        held_full_scale_vpp(LEVELS, held[:-1])
    garbled = held.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        held_full_scale_vpp(LEVELS, garbled)


def test_full_scale_rejects_a_bad_gain():
    for ratio in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasureError):
            full_scale_vpp(ratio)


def test_one_wrong_code_shows_in_the_error():
    codes = ideal_codes(LEVELS)
    codes[5] += 3
    assert fit_levels(LEVELS, codes)[2] > 2.5
    codes = ideal_codes(LEVELS)
    codes[12] -= 3
    assert fit_levels(LEVELS, codes)[2] > 2.5


def test_inverted_codes_fail():
    with pytest.raises(MeasureError):
        fit_levels(LEVELS, 1023 - ideal_codes(LEVELS))


def test_half_and_double_gain_fail():
    with pytest.raises(MeasureError):
        fit_levels(LEVELS, ideal_codes(LEVELS / 2))
    with pytest.raises(MeasureError):
        fit_levels(LEVELS / 2, ideal_codes(LEVELS))


def test_fit_needs_codes_for_every_level():
    with pytest.raises(MeasureError):
        fit_levels(LEVELS, ideal_codes(LEVELS)[:-1])
    with pytest.raises(MeasureError):
        fit_levels([], [])


def test_end_margin_takes_the_tenth_fall_and_the_worst_in_either_order():
    edges = np.array([0.0, 200.0, 400.0])
    early = 3.0 + 16.0 * np.arange(1, 11)
    late = 203.0 + 17.0 * np.arange(1, 11)
    margins = end_margins(edges, np.concatenate((early, late)))
    assert margins == pytest.approx([200 - 163.0, 400 - 373.0])
    assert min(margins) == pytest.approx(27.0)
    swapped = end_margins(edges, np.concatenate((late - 200 + 0, early + 200)))
    assert swapped == pytest.approx([200 - 173.0, 400 - 363.0])


def test_end_margin_ignores_falls_after_the_tenth():
    edges = np.array([0.0, 200.0])
    falls = 3.0 + 16.0 * np.arange(1, 13)
    assert end_margins(edges, falls) == pytest.approx([37.0])


def test_end_margin_fails_on_an_unfinished_conversion():
    edges = np.array([0.0, 200.0])
    falls = 3.0 + 21.0 * np.arange(1, 10)
    with pytest.raises(MeasureError):
        end_margins(edges, falls)


def test_conversions_before_done():
    edges = 100.0 + 200.0 * np.arange(12)
    assert conversions_before(edges, 40.0, 1901.0, 3.0) == 9
    with pytest.raises(MeasureError):
        conversions_before(edges, 40.0, np.inf, 3.0)


def test_average_power_of_known_currents():
    time = np.linspace(0, 1e-6, 101)
    supply = np.full(time.size, -100e-6)
    reference = np.where(time < 0.5e-6, -20e-6, 0.0)
    power = average_power(time, [supply, reference], [1.8, 1.275], 0.0, 1e-6)
    assert power == pytest.approx(180e-6 + 12.75e-6, rel=0.01)


def test_average_power_window_must_lie_in_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        average_power(time, [np.zeros(11)], [1.8], 0.0, 2e-6)


def held_of(vdiff, offset_lsb=0.0, span=3.0):
    return offset_lsb + np.asarray(vdiff) * 1024 / span


def test_full_scale_ends_of_a_wide_range():
    low, high = full_scale_ends(LEVELS, held_of(LEVELS, span=3.024))
    assert low == pytest.approx(-1.512) and high == pytest.approx(1.512)
    assert full_scale_margin((low, high), 3.0) == pytest.approx(0.012)


def test_an_offset_takes_the_margin_from_one_end_either_way():
    lsb = 3.024 / 1024
    for sign in (1, -1):
        ends = full_scale_ends(LEVELS, held_of(LEVELS, sign * 2.0, span=3.024))
        assert ends[0] == pytest.approx(-1.512 - sign * 2 * lsb)
        assert full_scale_margin(ends, 3.0) == pytest.approx(0.012 - 2 * lsb)


def test_a_narrow_range_gives_a_negative_margin():
    assert full_scale_margin(full_scale_ends(LEVELS, held_of(LEVELS, span=2.99)), 3.0) \
        == pytest.approx(-0.005)


def test_full_scale_ends_reject_inverted_and_broken_levels():
    with pytest.raises(MeasureError):
        full_scale_ends(LEVELS, -held_of(LEVELS))
    with pytest.raises(MeasureError):
        full_scale_ends(LEVELS, held_of(LEVELS)[:-1])
    with pytest.raises(MeasureError):
        full_scale_margin((1.5, -1.5), 3.0)


def test_high_and_low_times_of_a_one_third_pulse():
    rises = np.arange(5) * 15.0 + 2.0
    falls = rises + 5.0
    high, low = high_times(rises, falls, 0.0, 100.0)
    assert high == pytest.approx([5.0] * 5)
    assert low == pytest.approx([10.0] * 4)
    # swapped edges give the complement, not the same figures
    high, low = high_times(falls, rises, 0.0, 100.0)
    assert high == pytest.approx([10.0] * 4)


def test_high_times_skip_pulses_cut_by_the_window():
    rises = np.array([2.0, 17.0, 32.0])
    falls = np.array([7.0, 22.0, 37.0])
    high, low = high_times(rises, falls, 5.0, 35.0)
    assert high == pytest.approx([5.0])
    assert low == pytest.approx([10.0, 10.0])


def step_waves(order):
    """Nine up waves that rise one after another at 10, 20, ... ns in the order given, dn flat."""
    time = np.linspace(0.0, 120.0, 12001)
    ups, downs = [], []
    for bit in range(8, -1, -1):
        at = 10.0 * (order.index(bit) + 1)
        ups.append(np.where(time > at, 1.8, 0.0))
        downs.append(np.zeros_like(time))
    return time, ups, downs


def test_step_moves_in_order():
    time, ups, downs = step_waves(list(range(8, -1, -1)))
    moves = step_moves(time, ups, downs, 0.0, 115.0, 0.9)
    assert moves == pytest.approx(np.arange(1, 10) * 10.0, abs=0.02)


def test_step_moves_take_dn_as_well_as_up():
    time, ups, downs = step_waves(list(range(8, -1, -1)))
    ups[3], downs[3] = downs[3], ups[3]
    assert step_moves(time, ups, downs, 0.0, 115.0, 0.9)[3] == pytest.approx(40.0, abs=0.02)


def test_step_moves_fail_out_of_order_or_missing():
    time, ups, downs = step_waves([8, 7, 5, 6, 4, 3, 2, 1, 0])
    with pytest.raises(MeasureError):
        step_moves(time, ups, downs, 0.0, 115.0, 0.9)
    time, ups, downs = step_waves(list(range(8, -1, -1)))
    with pytest.raises(MeasureError):
        step_moves(time, ups, downs, 0.0, 85.0, 0.9)


def settling_wave(tau, lsb, kick=0.0):
    """Top-plate difference of two steps of 100 LSB, settling with tau from 0 and 16 ns.

    A kick of the given size comes at each latch edge (5.1 and 21.1 ns) and stays.
    """
    time = np.linspace(0.0, 40.0, 40001)
    wave = 100 * lsb * (1 - np.exp(-time / tau))
    second = time > 16.0
    wave[second] += 100 * lsb * (1 - np.exp(-(time[second] - 16.0) / tau))
    wave[time > 5.1] += kick
    wave[time > 21.1] += kick
    return time, wave


def test_settling_error_of_a_known_exponential():
    lsb = 1.3e-3
    time, wave = settling_wave(1.0, lsb)
    errors = settling_errors(time, wave, [0.0, 16.0], [5.1, 21.1], lsb, spacing=1.0, lead=0.1)
    assert errors == pytest.approx([100 * np.exp(-5.0)] * 2, rel=1e-3)
    # a step twice as slow leaves far more
    time, wave = settling_wave(2.0, lsb)
    errors = settling_errors(time, wave, [0.0, 16.0], [5.1, 21.1], lsb, spacing=1.0, lead=0.1)
    assert errors[0] == pytest.approx(100 * np.exp(-2.5), rel=1e-3)


def test_settling_error_takes_each_step_on_its_own():
    lsb = 1.3e-3
    time, wave = settling_wave(1.0, lsb)
    errors = settling_errors(time, wave, [0.0, 16.0], [3.1, 21.1], lsb, spacing=1.0, lead=0.1)
    assert errors[0] == pytest.approx(100 * np.exp(-3.0), rel=1e-3)
    assert errors[0] > 5 * errors[1]


def test_kickback_after_the_latch_edge_does_not_count():
    lsb = 1.3e-3
    time, wave = settling_wave(1.0, lsb, kick=6 * lsb)
    errors = settling_errors(time, wave, [0.0, 16.0], [5.1, 21.1], lsb, spacing=1.0, lead=0.1)
    assert errors == pytest.approx([100 * np.exp(-5.0)] * 2, rel=1e-3)


def test_a_residue_still_rising_counts_both_changes():
    lsb = 1.3e-3
    time = np.linspace(0.0, 10.0, 10001)
    ramp = 0.2 * lsb * time
    errors = settling_errors(time, ramp, [0.0], [5.1], lsb, spacing=1.0, lead=0.1)
    assert errors == pytest.approx([0.4], rel=1e-3)


def test_settling_error_needs_its_edges_in_order():
    lsb = 1.3e-3
    time, wave = settling_wave(1.0, lsb)
    with pytest.raises(MeasureError):
        settling_errors(time, wave, [0.0, 16.0], [1.5, 21.1], lsb, spacing=1.0)
    with pytest.raises(MeasureError):
        settling_errors(time, wave, [0.0, 16.0], [5.1], lsb, spacing=1.0)
    with pytest.raises(MeasureError):
        settling_errors(time, wave, [0.0, 16.0], [5.1, 21.1], 0.0, spacing=1.0)
    with pytest.raises(MeasureError):
        settling_errors(time, wave, [0.0, 16.0], [17.0, 21.1], lsb, spacing=1.0)


def test_decision_delays_only_inside_the_pulse():
    rises = np.array([0.0, 15.0, 30.0])
    falls = rises + 5.0
    # dec moves 1.2 ns into the first pulse, not in the second, and after the third has ended
    delays = decision_delays(rises, falls, [1.2, 36.0])
    assert delays == pytest.approx([1.2])
    assert decision_delays(rises, falls, [31.5, 16.4]) == pytest.approx([1.4, 1.5])

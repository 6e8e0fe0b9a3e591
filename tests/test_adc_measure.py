import numpy as np
import pytest

from scripts.adc_measure import (LSB_V, MeasureError, average_power, conversions_before,
                                 crossings, end_margins, fit_levels, full_scale_vpp,
                                 held_full_scale_vpp, read_code)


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

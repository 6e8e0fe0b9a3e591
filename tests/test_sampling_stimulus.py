import pytest

from scripts import sampling_stimulus as stimulus


def test_ideal_code_is_offset_binary():
    assert stimulus.ideal_code(0.0) == 512
    assert stimulus.ideal_code(-1.5) == 0
    assert stimulus.ideal_code(1.4999) == 1023
    assert stimulus.ideal_code(-0.001) == 511
    assert stimulus.ideal_code(2.0) == 1023


def test_bit_is_held_through_its_conversion_and_cleared_at_track_request():
    text = stimulus.bit_source("up8", [0, 1])
    edge = stimulus.FIRST_EDGE + stimulus.PERIOD
    set_at = (edge + stimulus.CODE_DELAY) * 1e9
    clear_at = (edge + stimulus.PERIOD - stimulus.TRACK_LEAD) * 1e9
    assert f"{set_at:.3f}n 0" in text
    assert f"{set_at + 0.2:.3f}n {{vdd}}" in text
    assert f"{clear_at:.3f}n {{vdd}}" in text
    assert f"{clear_at + 0.2:.3f}n 0" in text


def test_tone_is_coherent():
    assert stimulus.tone_frequency() == pytest.approx(31 / 64 * 5e6)

import pytest

from scripts import sampling_stimulus as stimulus


def test_ideal_code_is_offset_binary():
    assert stimulus.ideal_code(0.0) == 512
    assert stimulus.ideal_code(-0.001) == 511
    assert stimulus.ideal_code(2.0) == 1023
    assert stimulus.ideal_code(-2.0) == 0


def test_ideal_code_spans_the_array_full_scale():
    # 508 of the 512 H units take the input, so 1.5 V lies 508 LSB from mid-scale
    assert stimulus.ideal_code(1.4999) == 1019
    assert stimulus.ideal_code(-1.4999) == 4
    assert stimulus.ideal_code(1.511) == 1023
    assert stimulus.ideal_code(-1.511) == 0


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


def test_dac_level_after_the_ninth_step():
    assert stimulus.dac_level(1023) == 511
    assert stimulus.dac_level(1022) == 511
    assert stimulus.dac_level(512) == 1
    assert stimulus.dac_level(511) == -1
    assert stimulus.dac_level(0) == -511
    with pytest.raises(ValueError):
        stimulus.dac_level(1024)


def flat(text):
    return text.replace("\n+", "")


def test_track_request_rises_one_track_time_before_the_edge(monkeypatch):
    text = flat(stimulus.track_request_source(count=2))
    edge = (stimulus.FIRST_EDGE + stimulus.PERIOD) * 1e9
    assert f"{edge - 35.0:.3f}n 0 {edge - 34.8:.3f}n {{vdd}}" in text
    assert f"{edge + 1.5:.3f}n {{vdd}} {edge + 1.7:.3f}n 0" in text

    monkeypatch.setattr(stimulus, "TRACK_LEAD", 29e-9)
    assert f"{edge - 29.0:.3f}n 0 {edge - 28.8:.3f}n {{vdd}}" in flat(stimulus.track_request_source(count=2))
    assert f"{edge - 29.0:.3f}n {{vdd}}" in flat(stimulus.bit_source("up8", [1, 1]))


def test_track_request_leads_by_the_track_time_less_the_controller_delay():
    assert stimulus.TRACK_TIME == pytest.approx(36e-9)
    assert stimulus.TRACK_LEAD == pytest.approx(35e-9)


def test_track_request_covers_the_conversion_after_the_last_sample():
    text = flat(stimulus.track_request_source())
    last = stimulus.FIRST_EDGE + (stimulus.WARMUP + stimulus.SAMPLES) * stimulus.PERIOD
    assert f"{(last - stimulus.TRACK_LEAD) * 1e9:.3f}n 0" in text


def test_include_is_up_to_date():
    assert stimulus.DEFAULT_OUTPUT.read_text() == stimulus.render()

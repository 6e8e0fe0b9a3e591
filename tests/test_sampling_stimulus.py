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


def test_bit_is_held_through_tracking_until_the_next_conversion_clears_it():
    text = flat(stimulus.bit_source("up8", [0, 1, 0, 1]))
    edge = stimulus.FIRST_EDGE + stimulus.PERIOD
    set_at = (edge + stimulus.CODE_DELAY) * 1e9
    # cleared 0.5 ns into the next clk edge plus the controller's 2.3 ns, not at track_req
    clear_at = (edge + stimulus.PERIOD) * 1e9 + 2.8
    assert f"{set_at:.3f}n 0 {set_at + 0.2:.3f}n {{vdd}} {clear_at:.3f}n {{vdd}} {clear_at + 0.2:.3f}n 0" in text
    assert f"{(edge + stimulus.PERIOD - stimulus.TRACK_LEAD) * 1e9:.3f}n" not in text


def test_last_bit_is_held_to_the_end():
    text = flat(stimulus.bit_source("dn3", [0, 0, 1]))
    set_at = (stimulus.FIRST_EDGE + 2 * stimulus.PERIOD + stimulus.CODE_DELAY) * 1e9
    assert text.rstrip().endswith(f"{set_at:.3f}n 0 {set_at + 0.2:.3f}n {{vdd}} )")


def test_bit_set_in_two_conversions_falls_between_them():
    text = flat(stimulus.bit_source("up0", [1, 1]))
    second = (stimulus.FIRST_EDGE + stimulus.PERIOD) * 1e9
    assert f"{second + 2.8:.3f}n {{vdd}} {second + 3.0:.3f}n 0 {second + 12.0:.3f}n 0" in text


def flat(text):
    return text.replace("\n+", "")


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


def test_track_request_rises_one_track_time_before_the_edge(monkeypatch):
    text = flat(stimulus.track_request_source(count=2))
    edge = (stimulus.FIRST_EDGE + stimulus.PERIOD) * 1e9
    # the tenth decision is 36 ns before the edge and track_req follows it by 2.3 ns
    assert f"{edge - 33.7:.3f}n 0 {edge - 33.5:.3f}n {{vdd}}" in text
    assert f"{edge + 2.8:.3f}n {{vdd}} {edge + 3.0:.3f}n 0" in text

    monkeypatch.setattr(stimulus, "TRACK_LEAD", 29e-9)
    assert f"{edge - 29.0:.3f}n 0 {edge - 28.8:.3f}n {{vdd}}" in flat(stimulus.track_request_source(count=2))


def test_track_request_leads_by_the_track_time_less_the_controller_delay():
    assert stimulus.TRACK_TIME == pytest.approx(36e-9)
    assert stimulus.CONTROLLER_DELAY == pytest.approx(2.3e-9)
    assert stimulus.TRACK_LEAD == pytest.approx(33.7e-9)


def test_track_request_covers_the_conversion_after_the_last_sample():
    text = flat(stimulus.track_request_source())
    last = stimulus.FIRST_EDGE + (stimulus.WARMUP + stimulus.SAMPLES) * stimulus.PERIOD
    assert f"{(last - stimulus.TRACK_LEAD) * 1e9:.3f}n 0" in text


def test_include_is_up_to_date():
    assert stimulus.DEFAULT_OUTPUT.read_text() == stimulus.render()

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import dynamic
from scripts import dynamic_measure as measure
from scripts import model_parameters as parameters
from scripts import model_run

ROOT = Path(__file__).resolve().parent.parent
UNIT = parameters.UNIT_FARADS
INPUT_UNITS = parameters.INPUT_UNITS
LSB = 1.5 / INPUT_UNITS
SEARCH = 10


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return model_run.build(tmp_path_factory.mktemp("model"))


def convert(binary, tmp_path, values, inputs, **options):
    parameter_file = tmp_path / "model.params"
    parameters.write(parameter_file, values)
    inputs = np.concatenate([np.zeros(SEARCH), inputs])
    codes, valid, code = model_run.convert(parameter_file, inputs, tmp_path, binary=binary, **options)
    assert np.all(valid[SEARCH:])
    return codes[SEARCH:], code


def centres(codes):
    return (np.asarray(codes) - 511.5) * LSB


# static transfer

def test_ideal_codes_lie_within_half_an_lsb(binary, tmp_path):
    inputs = np.linspace(-1.49, 1.49, 61)
    codes, _ = convert(binary, tmp_path, parameters.ideal(), inputs)
    assert np.max(np.abs(codes - (inputs / LSB + 511.5))) <= 0.5


def test_ideal_sndr_of_a_full_scale_tone(binary, tmp_path):
    inputs = dynamic.tone_inputs(level_dbfs=-0.01, settle=0)
    codes, _ = convert(binary, tmp_path, parameters.ideal(), inputs)
    figures, _ = measure.figures(codes, dynamic.CYCLES)
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_of_one_lsb_moves_every_code_by_one(binary, tmp_path, sign):
    values = parameters.ideal()
    # one input LSB at the comparator
    values["comparator_offset"] = sign * LSB * INPUT_UNITS / 1024
    wanted = np.array([40, 300, 511, 512, 700, 980])
    codes, _ = convert(binary, tmp_path, values, centres(wanted))
    assert list(codes) == list(wanted - sign)


@pytest.mark.parametrize("sign", [1, -1])
def test_sampling_offset_of_one_lsb_moves_every_code_by_one(binary, tmp_path, sign):
    # top_p above top_n reads as a lower input, since inp is top_n
    values = parameters.ideal()
    values["sampling_offset"] = sign * LSB * INPUT_UNITS / 1024
    wanted = np.array([40, 300, 511, 512, 700, 980])
    codes, _ = convert(binary, tmp_path, values, centres(wanted))
    assert list(codes) == list(wanted - sign)


def test_weight_error_moves_the_codes_that_use_it(binary, tmp_path):
    # Two units move from the P-side L group of bit 7 to that of bit 8, so that up8 steps by
    # 257 LSB and up7 by 127. Codes 512 to 767 use up8 and dn7, codes 256 to 511 dn8 and up7.
    values = parameters.ideal()
    values["pl8"] += 2 * UNIT
    values["pl7"] -= 2 * UNIT
    wanted = np.array([100, 300, 450, 600, 700, 900])
    codes, _ = convert(binary, tmp_path, values, centres(wanted))
    assert list(codes) == [100, 301, 451, 599, 699, 900]


# timing

def test_search_takes_the_slowest_code_that_fits(binary, tmp_path):
    # the twelfth bit ends 1 ns + 12 T after the edge, so 16 ns fits 200 ns and 17 ns does not
    values = parameters.ideal(bit_period=[10e-9 + 1e-9 * code for code in range(16)])
    _, code = convert(binary, tmp_path, values, np.zeros(2))
    assert code == 6


# With bits of 15 + 0.25 code ns the twelfth fall comes at d + T/2 + 11 T + high after the
# edge, which must be before 200 ns: code 6 at half high and d = 1 ns, code 7 with a third
# high, code 5 with two thirds high or with d = 4 ns.
@pytest.mark.parametrize("high_share, drive_delay, expected", [
    (0.5, 1e-9, 6), (1 / 3, 1e-9, 7), (2 / 3, 1e-9, 5), (0.5, 4e-9, 5)])
def test_search_counts_the_high_time_and_the_drive_delay(binary, tmp_path, high_share, drive_delay,
                                                           expected):
    values = parameters.ideal(bit_period=[15e-9 + 0.25e-9 * code for code in range(16)],
                              high_share=high_share, drive_delay=drive_delay)
    _, code = convert(binary, tmp_path, values, np.zeros(2))
    assert code == expected


def test_late_drive_fall_spoils_the_next_conversion(binary, tmp_path):
    # track_req rises about 150 ns after the edge, so drive must fall before the next one
    values = parameters.ideal()
    parameter_file = tmp_path / "model.params"
    inputs = np.concatenate([np.zeros(SEARCH), np.full(4, 0.3)])
    for delay, valid_after in ((40e-9, True), (60e-9, False)):
        values["track_req_to_drive"] = delay
        parameters.write(parameter_file, values)
        codes, valid, _ = model_run.convert(parameter_file, inputs, tmp_path, binary=binary)
        assert bool(np.all(valid[SEARCH:])) == valid_after, delay


@pytest.mark.parametrize("name, value", [("dac_tau8", 2e-9), ("comparator_recovery", 20e-9)])
def test_slow_settling_holds_the_previous_level(binary, tmp_path, name, value):
    # Code 766 is decided 0 on up8 by 1.5 LSB. A slow step still carries the input 256 LSB
    # above the new level, so the decision is 1 and the code ends at 768 or above.
    values = parameters.ideal()
    codes, _ = convert(binary, tmp_path, values, centres([766]))
    assert list(codes) == [766]
    values[name] = value
    codes, _ = convert(binary, tmp_path, values, centres([766]))
    assert codes[0] >= 768


def test_a_decision_later_than_the_pulse_registers_the_previous_one(binary, tmp_path):
    # ideal ckb is 7.5 ns high, and dec reaches the registers 1.5 ns after the decision time
    values = parameters.ideal()
    wanted = [300, 766]
    values["comparator_decision"] = 5.5e-9
    codes, _ = convert(binary, tmp_path, values, centres(wanted))
    assert list(codes) == wanted
    values["comparator_decision"] = 6.5e-9
    codes, _ = convert(binary, tmp_path, values, centres(wanted))
    assert list(codes) != wanted


def test_each_group_settles_with_its_own_time_constant(binary, tmp_path):
    # the same slow constant on group 3 leaves the up8 decision of code 766 alone
    values = parameters.ideal()
    values["dac_tau3"] = 2e-9
    codes, _ = convert(binary, tmp_path, values, centres([766]))
    assert list(codes) == [766]


# noise

def reference_spread(code, decision_sigma, input_sigma, count=100000):
    """Code spread of a binary SAR at the centre of code, noise in LSB, from NumPy draws."""
    rng = np.random.default_rng(7)
    sample = code + 0.5 + input_sigma * rng.standard_normal(count)
    level = np.full(count, 512.0)
    result = np.zeros(count)
    for bit in range(9, -1, -1):
        decision = sample + decision_sigma * rng.standard_normal(count) > level
        result += decision * 2 ** bit
        if bit:
            level += np.where(decision, 1, -1) * 2 ** (bit - 1)
    return np.std(result)


def test_comparator_noise_spreads_the_codes(binary, tmp_path):
    # noise on every decision spreads a SAR's codes less than the same noise on its input
    values = parameters.ideal()
    values["comparator_noise"] = 2e-3
    codes, _ = convert(binary, tmp_path, values, np.full(2000, centres([600])[0]))
    sigma = 2e-3 * 1024 / INPUT_UNITS / LSB
    assert np.std(codes) == pytest.approx(reference_spread(600, sigma, 0.0), rel=0.1)
    quiet, _ = convert(binary, tmp_path, values, np.full(50, centres([600])[0]), noise=False)
    assert np.all(quiet == 600)


def test_sampled_kt_c_spreads_the_codes(binary, tmp_path):
    # units a thousand times smaller make kT/C large enough to measure
    values = parameters.ideal()
    for name in parameters.WEIGHT_NAMES:
        values[name] /= 1000
    values["temperature"] = 300.0
    codes, _ = convert(binary, tmp_path, values, np.full(2000, centres([600])[0]))
    per_side = np.sqrt(1.380649e-23 * 300.0 / (1024 * UNIT / 1000))
    sigma = np.sqrt(2) * per_side * 1024 / INPUT_UNITS / LSB
    assert np.std(codes) == pytest.approx(reference_spread(600, 0.0, sigma), rel=0.1)


def test_same_seed_same_codes(binary, tmp_path):
    values = parameters.ideal()
    values["comparator_noise"] = 2e-3
    inputs = np.full(200, centres([600])[0])
    first, _ = convert(binary, tmp_path, values, inputs, seed=5)
    second, _ = convert(binary, tmp_path, values, inputs, seed=5)
    other, _ = convert(binary, tmp_path, values, inputs, seed=6)
    assert list(first) == list(second)
    assert list(first) != list(other)


# edges of the ring and the phases

@pytest.fixture(scope="module")
def timing_binary(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    sources = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "ottsar_model.sv",
               ROOT / "tests" / "model_timing_tb.sv"]
    return model_run.build(tmp_path_factory.mktemp("timing"), sources=sources, name="timing_tb.vvp")


def model_edges(binary, tmp_path, values):
    """Times in ns of each edge that model_timing_tb prints, by name, with the code at each ckb edge."""
    parameter_file = tmp_path / "model.params"
    parameters.write(parameter_file, values)
    text = model_run.simulate(binary, parameter_file, tmp_path, log_name="timing.log")
    edges = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("clk", "drive_rise", "drive_fall", "track_req_rise",
                                  "track_req_fall", "ckb_rise", "ckb_fall"):
            edges.setdefault(words[0], []).append(float(words[1]))
    assert "ckb_rise" in edges and "drive_rise" in edges
    return {name: np.array(times) for name, times in edges.items()}


def pulses(edges):
    rises, falls = edges["ckb_rise"], edges["ckb_fall"]
    assert rises.size == falls.size and np.all(falls > rises)
    return rises, falls


def conversion_of(times, clocks):
    return np.searchsorted(clocks, times) - 1


def test_ring_and_drive_follow_the_measured_times(timing_binary, tmp_path):
    periods = [10e-9 + 0.5e-9 * code for code in range(16)]
    values = parameters.ideal(bit_period=periods, high_share=0.3)
    values["clk_to_drive"] = 2.5e-9
    values["track_req_to_drive"] = 1.5e-9
    edges = model_edges(timing_binary, tmp_path, values)
    clocks = edges["clk"]

    # drive 2.5 ns after each clk edge that starts a conversion, and 1.5 ns after track_req
    for rise in edges["drive_rise"]:
        assert rise - clocks[clocks < rise][-1] == pytest.approx(2.5, abs=1e-3)
    for fall in edges["drive_fall"]:
        assert fall - edges["track_req_rise"][edges["track_req_rise"] < fall][-1] == pytest.approx(1.5, abs=1e-3)

    # every pulse has its code's high time, each conversion starts half a bit after drive, and
    # the pulses of a conversion follow each other by one bit
    rises, falls = pulses(edges)
    conversion = conversion_of(rises, clocks)
    highs = falls - rises
    codes = np.round((highs / 0.3 - 10) / 0.5)
    assert np.all((codes >= 0) & (codes <= 15))
    assert highs == pytest.approx(0.3 * (10 + 0.5 * codes), abs=1e-3)
    for index in range(rises.size):
        bit = 10 + 0.5 * codes[index]
        first = index == 0 or conversion[index - 1] != conversion[index]
        if first:
            drive = edges["drive_rise"][edges["drive_rise"] < rises[index]][-1]
            assert rises[index] - drive == pytest.approx(bit / 2, abs=1e-3)
        else:
            assert codes[index] == codes[index - 1]
            assert rises[index] - rises[index - 1] == pytest.approx(bit, abs=1e-3)

    # 2.5 + 11.8 T fits 200 ns up to 16.5 ns, and the last conversion decides ten bits
    assert codes[-1] == 13
    last = conversion[-1]
    assert np.count_nonzero(conversion == last) == 10


def test_ring_completes_a_pulse_that_the_clk_edge_cuts(timing_binary, tmp_path):
    # pulses start 2 + 7.5 + 15 k ns after a trial's edge, so the twelfth (189.5 to 201.5 ns)
    # is in flight when the edge at 200 ns stops the ring
    values = parameters.ideal(bit_period=15e-9, high_share=0.8, drive_delay=2e-9)
    edges = model_edges(timing_binary, tmp_path, values)
    rises, falls = pulses(edges)
    clocks = edges["clk"]
    cut = [(rise, fall) for rise, fall in zip(rises, falls) if np.any((clocks > rise) & (clocks < fall))]
    assert cut
    assert falls - rises == pytest.approx(12.0, abs=1e-3)


# parameter files

@pytest.mark.parametrize("replace", [
    ("ckb_high7 ", "# ckb_high7 "),
    ("ckb_low12 ", "# ckb_low12 "),
    ("dac_tau8 ", "dac_tau8 1e-9 "),
    ("dac_tau0 ", "dac_tau9 "),
    ("comparator_noise 0.000000000000e+00", "comparator_noise -1.000000000000e-04"),
    ("ckb_high3 ", "ckb_high03 "),
    ("ckb_low15 ", "ckb_low16 "),
    ("temperature ", "temprature "),
    ("comparator_offset 0", "comparator_offset x"),
    ("ckb_low15 5.25", "ckb_low15 0e-9 5.25"),
    ("clk_to_drive 1.0", "clk_to_drive 0.0"),
    ("track_req_to_drive 1.0", "track_req_to_drive -1.0"),
    ("clk_to_drive ", "# clk_to_drive "),
    ("ckb_high0 ", "tbit0 "),
])
def test_model_stops_on_a_bad_parameter_file(binary, tmp_path, replace):
    parameter_file = tmp_path / "model.params"
    parameters.write(parameter_file, parameters.ideal(high_share=0.65))
    text = parameter_file.read_text()
    assert replace[0] in text
    parameter_file.write_text(text.replace(*replace))
    with pytest.raises(model_run.ModelError):
        model_run.convert(parameter_file, np.zeros(12), tmp_path, binary=binary)


def test_model_stops_on_a_repeated_or_missing_file(binary, tmp_path):
    parameter_file = tmp_path / "model.params"
    parameters.write(parameter_file, parameters.ideal())
    parameter_file.write_text(parameter_file.read_text() + "ckb_low0 1.2e-08\n")
    with pytest.raises(model_run.ModelError):
        model_run.convert(parameter_file, np.zeros(12), tmp_path, binary=binary)
    with pytest.raises(model_run.ModelError):
        model_run.convert(tmp_path / "missing.params", np.zeros(12), tmp_path, binary=binary)


# parameter module

def test_ideal_set_is_binary_and_quiet():
    values = parameters.ideal()
    assert values["ph8"] == pytest.approx(256 * UNIT) and values["nl_dummy"] == pytest.approx(UNIT)
    assert values["comparator_noise"] == 0 and values["temperature"] == 0
    assert values["comparator_offset"] == 0
    assert {values[name] for name in parameters.DELAY_NAMES} == {parameters.IDEAL_BIT_PERIOD / 2}
    assert parameters.bit_periods(values) == [parameters.IDEAL_BIT_PERIOD] * parameters.CODES
    assert values["clk_to_drive"] == values["track_req_to_drive"] == 1e-9


def test_ideal_set_splits_each_bit_by_the_high_share():
    values = parameters.ideal(bit_period=[10e-9 + 1e-9 * code for code in range(16)], high_share=0.25)
    assert values["ckb_high0"] == pytest.approx(2.5e-9) and values["ckb_low0"] == pytest.approx(7.5e-9)
    assert values["ckb_high15"] == pytest.approx(6.25e-9) and values["ckb_low15"] == pytest.approx(18.75e-9)
    with pytest.raises(parameters.ParameterError):
        parameters.ideal(high_share=1.0)
    with pytest.raises(parameters.ParameterError):
        parameters.ideal(bit_period=[15e-9] * 15)


def test_parameter_round_trip(tmp_path):
    values = parameters.ideal(bit_period=[9e-9 + 0.7e-9 * code for code in range(16)])
    values["comparator_offset"] = -1.3e-4
    values["pl3"] *= 1.004
    parameters.write(tmp_path / "model.params", values, ["corner tt"])
    assert parameters.read(tmp_path / "model.params") == pytest.approx(values, rel=1e-11)


@pytest.mark.parametrize("damage", ["missing", "unknown", "negative", "nan"])
def test_parameter_writer_refuses_a_bad_set(tmp_path, damage):
    values = parameters.ideal()
    if damage == "missing":
        del values["ckb_high4"]
    elif damage == "unknown":
        values["ckb_low16"] = 1e-8
    elif damage == "negative":
        values["comparator_noise"] = -1e-4
    else:
        values["dac_tau5"] = float("nan")
    with pytest.raises(parameters.ParameterError):
        parameters.write(tmp_path / "model.params", values)


@pytest.mark.parametrize("replace", [("ckb_low2 ", "# ckb_low2 "), ("pl1 ", "pl1 x"), ("nh4 ", "nh4 1 "),
                                     ("track_req_to_drive ", "# track_req_to_drive ")])
def test_parameter_reader_refuses_a_bad_file(tmp_path, replace):
    parameters.write(tmp_path / "model.params", parameters.ideal())
    path = tmp_path / "model.params"
    path.write_text(path.read_text().replace(*replace))
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)

import shutil

import numpy as np
import pytest

from benches import dynamic
from scripts import dynamic_measure as measure
from scripts import model_parameters as parameters
from scripts import model_run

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


@pytest.mark.parametrize("name, value", [("dac_tau", 2e-9), ("comparator_recovery", 20e-9)])
def test_slow_settling_holds_the_previous_level(binary, tmp_path, name, value):
    # Code 766 is decided 0 on up8 by 1.5 LSB. A slow step still carries the input 256 LSB
    # above the new level, so the decision is 1 and the code ends at 768 or above.
    values = parameters.ideal()
    codes, _ = convert(binary, tmp_path, values, centres([766]))
    assert list(codes) == [766]
    values[name] = value
    codes, _ = convert(binary, tmp_path, values, centres([766]))
    assert codes[0] >= 768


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


# parameter files

@pytest.mark.parametrize("replace", [
    ("tbit7 ", "# tbit7 "),
    ("dac_tau ", "dac_tau 1e-9 "),
    ("comparator_noise 0.000000000000e+00", "comparator_noise -1.000000000000e-04"),
    ("tbit3 ", "tbit03 "),
    ("temperature ", "temprature "),
    ("comparator_offset 0", "comparator_offset x"),
    ("tbit15 1.5", "tbit15 0e-9 1.5"),
])
def test_model_stops_on_a_bad_parameter_file(binary, tmp_path, replace):
    parameter_file = tmp_path / "model.params"
    parameters.write(parameter_file, parameters.ideal())
    text = parameter_file.read_text()
    assert replace[0] in text
    parameter_file.write_text(text.replace(*replace))
    with pytest.raises(model_run.ModelError):
        model_run.convert(parameter_file, np.zeros(12), tmp_path, binary=binary)


def test_model_stops_on_a_repeated_or_missing_file(binary, tmp_path):
    parameter_file = tmp_path / "model.params"
    parameters.write(parameter_file, parameters.ideal())
    parameter_file.write_text(parameter_file.read_text() + "tbit0 1.2e-08\n")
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
    assert {values[name] for name in parameters.DELAY_NAMES} == {parameters.IDEAL_BIT_PERIOD}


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
        del values["tbit4"]
    elif damage == "unknown":
        values["tbit16"] = 1e-8
    elif damage == "negative":
        values["comparator_noise"] = -1e-4
    else:
        values["dac_tau"] = float("nan")
    with pytest.raises(parameters.ParameterError):
        parameters.write(tmp_path / "model.params", values)


@pytest.mark.parametrize("replace", [("tbit2 ", "# tbit2 "), ("pl1 ", "pl1 x"), ("nh4 ", "nh4 1 ")])
def test_parameter_reader_refuses_a_bad_file(tmp_path, replace):
    parameters.write(tmp_path / "model.params", parameters.ideal())
    path = tmp_path / "model.params"
    path.write_text(path.read_text().replace(*replace))
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)

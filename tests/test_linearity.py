
import numpy as np
import pytest

from benches import linearity as lin
from support import UNIT, ideal_weights, need_tool


# binary check

def test_binary_check_passes_ideal_and_mismatched_weights():
    assert lin.binary_deviations(ideal_weights()) == []
    rng = np.random.default_rng(1)
    weights = {name: value * (1 + 0.03 * rng.standard_normal()) if not name.startswith("parasitic")
               else value for name, value in ideal_weights().items()}
    assert lin.binary_deviations(weights) == []


@pytest.mark.parametrize("first, second", [("7", "6"), ("1", "0"), ("8", "5")])
def test_binary_check_reports_swapped_bits(first, second):
    weights = ideal_weights()
    for half in lin.HALVES:
        a, b = lin.weight_name(half, first), lin.weight_name(half, second)
        weights[a], weights[b] = weights[b], weights[a]
    deviations = lin.binary_deviations(weights)
    assert len(deviations) == 2 * len(lin.HALVES)
    assert any(message.startswith(lin.weight_name("ph", first)) for message in deviations)
    assert any(message.startswith(lin.weight_name("nl", second)) for message in deviations)


def test_binary_check_reports_one_half_swapped_and_fails_on_a_bad_value():
    weights = ideal_weights()
    weights["nl4"], weights["nl3"] = weights["nl3"], weights["nl4"]
    assert [message.split()[0] for message in lin.binary_deviations(weights)] == ["nl4", "nl3"]
    for name, value in (("ph_dummy", 0.0), ("pl8", float("nan")), ("parasitic_n", -1e-15)):
        weights = ideal_weights()
        weights[name] = value
        with pytest.raises(lin.BenchError):
            lin.binary_deviations(weights)


# mismatch spread and scaling

def test_unit_spread_of_known_errors():
    weights = ideal_weights()
    assert lin.unit_spread(weights) == pytest.approx(0, abs=1e-12)
    # +-1 % of a unit on each 1-unit group only, balanced so that the mean unit stays put
    for half, sign in zip(lin.HALVES, (1, -1, 1, -1)):
        weights[lin.weight_name(half, "0")] = UNIT * (1 + 0.01 * sign)
    assert lin.unit_spread(weights) == pytest.approx(0.01 * np.sqrt(4 / 40), rel=1e-6)


def test_scale_mismatch_multiplies_the_errors_only():
    weights = ideal_weights()
    weights["ph8"] = 256 * UNIT + 2e-15
    weights["nl8"] = 256 * UNIT - 2e-15
    scaled = lin.scale_mismatch(weights, 3)
    assert scaled["ph8"] - 256 * UNIT == pytest.approx(6e-15, rel=1e-6)
    assert scaled["nl8"] - 256 * UNIT == pytest.approx(-6e-15, rel=1e-6)
    assert scaled["pl5"] == pytest.approx(32 * UNIT)
    assert scaled["parasitic_p"] == weights["parasitic_p"]


# transfer errors

def ideal_transitions(lsb=3.0 / 1024):
    return (np.arange(1, lin.CODES) - 512) * lsb


def test_ideal_transfer_has_no_error():
    dnl, inl, lsb = lin.transfer_errors(ideal_transitions())
    assert dnl.shape == (lin.CODES - 2,) and inl.shape == (lin.CODES - 1,)
    assert lsb == pytest.approx(3.0 / 1024)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_one_moved_transition_gives_its_dnl_and_inl():
    lsb = 3.0 / 1024
    levels = ideal_transitions(lsb)
    levels[299] += 0.25 * lsb
    dnl, inl, _ = lin.transfer_errors(levels)
    # dnl[i] is code i + 1 and inl[i] is transition i + 1
    assert dnl[298] == pytest.approx(0.25)
    assert dnl[299] == pytest.approx(-0.25)
    assert inl[299] == pytest.approx(0.25)
    assert lin.largest(inl) == (299, pytest.approx(0.25))


def test_missing_code_reads_minus_one():
    levels = ideal_transitions()
    levels[600] = levels[601]
    dnl, _, _ = lin.transfer_errors(levels)
    assert dnl[600] == pytest.approx(-1, abs=0.01)
    assert dnl[599] == pytest.approx(1, abs=0.01)


def test_endpoint_and_best_fit_inl_of_a_bow():
    codes = np.arange(1, lin.CODES)
    bow = 0.5 * (1 - ((codes - 512) / 511) ** 2)
    levels = ideal_transitions() + bow * 3.0 / 1024
    _, inl, _ = lin.transfer_errors(levels)
    assert np.max(inl) == pytest.approx(0.5, abs=1e-3)
    fit = lin.best_fit_inl(levels)
    assert np.max(np.abs(fit)) == pytest.approx(1 / 3, abs=0.01)


@pytest.mark.parametrize("damage", ["short", "nan", "down", "flat"])
def test_transfer_errors_fail_on_bad_transitions(damage):
    levels = ideal_transitions()
    if damage == "short":
        levels = levels[:-1]
    elif damage == "nan":
        levels[10] = np.nan
    elif damage == "down":
        levels[10], levels[11] = levels[11], levels[10]
    else:
        levels[:] = 0.0
    with pytest.raises(lin.BenchError):
        lin.transfer_errors(levels)


def test_largest_takes_the_magnitude_in_either_order():
    assert lin.largest([0.1, -0.3, 0.2]) == (1, -0.3)
    assert lin.largest([0.2, 0.3, -0.1]) == (1, 0.3)
    assert lin.largest([-0.4, 0.3]) == (0, -0.4)
    assert lin.largest([0.3, -0.4]) == (1, -0.4)
    with pytest.raises(lin.BenchError):
        lin.largest([])


def transition_text(levels):
    return "".join(f"transition {code} {value:.12e}\n" for code, value in
                   zip(range(1, lin.CODES), levels))


def test_read_transitions_reads_every_code():
    text = "# lag 1\n" + transition_text(ideal_transitions())
    assert np.allclose(lin.read_transitions(text), ideal_transitions())


@pytest.mark.parametrize("damage", ["missing", "repeated", "garbled", "out of range"])
def test_read_transitions_fails_on_bad_output(damage):
    text = transition_text(ideal_transitions())
    if damage == "missing":
        text = text.replace("transition 700 ", "# transition 700 ")
    elif damage == "repeated":
        text += "transition 5 0.1\n"
    elif damage == "garbled":
        text = text.replace("transition 9 ", "transition 9 x")
    else:
        text = text.replace("transition 1023 ", "transition 1024 ")
    with pytest.raises(lin.BenchError):
        lin.read_transitions(text)


# parameter files

def test_parameter_file_round_trip(tmp_path):
    weights = ideal_weights(17e-15, 19e-15)
    weights["nh6"] *= 1.01
    lin.write_parameters(tmp_path / "model.params", weights)
    assert lin.read_parameters(tmp_path / "model.params") == pytest.approx(weights, rel=1e-11)


def test_write_parameters_needs_every_value(tmp_path):
    weights = ideal_weights()
    del weights["parasitic_n"]
    with pytest.raises(lin.BenchError):
        lin.write_parameters(tmp_path / "model.params", weights)


# model core in icarus

def model_errors(weights, tmp_path):
    need_tool("iverilog")
    transitions = lin.run_model(weights, tmp_path)
    dnl, inl, _ = lin.transfer_errors(transitions)
    return dnl, inl


def test_model_with_ideal_weights_is_linear(tmp_path):
    dnl, inl = model_errors(ideal_weights(), tmp_path)
    assert np.max(np.abs(dnl)) < 1e-3
    assert np.max(np.abs(inl)) < 1e-3


def test_model_with_a_short_msb_minus_one_group(tmp_path):
    # The P-side H group of 128 units holds 127. It falls only when the second decision is
    # low, so the lower transitions of codes 1 to 255 and 513 to 767 move up by half an LSB.
    weights = ideal_weights()
    weights["ph7"] = 127 * UNIT
    dnl, _ = model_errors(weights, tmp_path)
    assert dnl[511] == pytest.approx(0.5, abs=0.01)
    assert dnl[254] == pytest.approx(-0.5, abs=0.01)
    assert dnl[766] == pytest.approx(-0.5, abs=0.01)
    others = np.delete(dnl, [254, 511, 766])
    assert np.max(np.abs(others)) < 0.01


def test_model_with_swapped_bits_misses_codes(tmp_path):
    weights = ideal_weights()
    for half in lin.HALVES:
        weights[f"{half}7"], weights[f"{half}6"] = weights[f"{half}6"], weights[f"{half}7"]
    dnl, _ = model_errors(weights, tmp_path)
    assert np.min(dnl) == pytest.approx(-1, abs=0.01)


def write_text_parameters(path, weights, replace=None):
    lin.write_parameters(path, weights)
    if replace:
        path.write_text(path.read_text().replace(*replace))


@pytest.mark.parametrize("replace", [
    ("ph3 ", "ph3 abc "),
    ("nl_dummy", "nl_dumy"),
    ("pl5 ", "# pl5 "),
    ("parasitic_p ", "parasitic_n "),
    ("nh0 ", "nh0 1e-15 "),
    ("pl2 ", "pl2 -"),
])
def test_model_stops_on_a_garbled_parameter_file(tmp_path, replace):
    need_tool("iverilog")
    parameters = tmp_path / "model.params"
    write_text_parameters(parameters, ideal_weights(), replace)
    with pytest.raises(lin.BenchError):
        lin.simulate_model(parameters, tmp_path)


def test_model_stops_without_a_parameter_file(tmp_path):
    need_tool("iverilog")
    with pytest.raises(lin.BenchError):
        lin.simulate_model(tmp_path / "missing.params", tmp_path)

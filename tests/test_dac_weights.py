import math

import pytest

from scripts import dac_weights as weights

FREQUENCY = 1e6
UNIT = 2.9e-15
BASE = (3.0e-15, 3.1e-15)


def currents_text(extra=None):
    """A weights.txt whose groups sit exactly on their binary weights, save those in extra (units)."""
    extra = extra or {}
    omega = 2 * math.pi * FREQUENCY
    lines = [f"frequency {FREQUENCY:g}", f"base {BASE[0] * omega:.9e} {BASE[1] * omega:.9e}"]
    for group in weights.GROUPS:
        units = 2 ** int(group[2:]) + extra.get(group, 0.0)
        own = BASE[weights.SIDES.index(group[0])] + units * UNIT
        other = BASE[1 - weights.SIDES.index(group[0])] + 0.01 * UNIT
        pair = (own, other) if group[0] == "p" else (other, own)
        lines.append(f"vsel_{group} {pair[0] * omega:.9e} {pair[1] * omega:.9e}")
    return "\n".join(lines) + "\n"


def errors_of(text):
    frequency, currents = weights.read_currents(text)
    return weights.weight_errors(weights.capacitances(frequency, currents))


def test_capacitance_is_the_run_less_the_base():
    frequency, currents = weights.read_currents(currents_text())
    capacitance = weights.capacitances(frequency, currents)
    assert capacitance["ph8"] == pytest.approx(256 * UNIT, rel=1e-6)
    assert capacitance["nl0"] == pytest.approx(UNIT, rel=1e-6)


def test_exact_weights_have_no_error():
    errors = errors_of(currents_text())
    assert max(abs(value) for value in errors.values()) < 1e-6


def test_one_unit_too_many_in_the_msb():
    # the side's mean unit grows by a factor 1023/1022
    errors = errors_of(currents_text({"pl8": 1.0}))
    assert errors["pl8"] == pytest.approx(257 * 1022 / 1023 - 256, abs=1e-4)
    assert errors["ph8"] == pytest.approx(256 * 1022 / 1023 - 256, abs=1e-4)
    assert errors["nl8"] == pytest.approx(0.0, abs=1e-6)


def test_short_lsb_is_negative():
    errors = errors_of(currents_text({"nh0": -0.3}))
    assert errors["nh0"] == pytest.approx(0.7 * 1022 / 1021.7 - 1, abs=1e-4)


def test_larger_error_wins_in_either_order():
    first = errors_of(currents_text({"ph3": 0.2, "nl5": -0.4}))
    second = errors_of(currents_text({"ph3": -0.4, "nl5": 0.2}))
    assert weights.worst(first)[0] == "nl5"
    assert weights.worst(second)[0] == "ph3"
    assert weights.worst(first)[1] == pytest.approx(32 - 31.6 * 1022 / 1021.6, abs=1e-4)
    assert weights.worst(second)[1] == pytest.approx(8 - 7.6 * 1022 / 1021.6, abs=1e-4)


def test_main_prints_the_figure(tmp_path, capsys):
    path = tmp_path / "weights.txt"
    path.write_text(currents_text({"pl6": 0.25}))
    assert weights.main([str(path)]) == 0
    assert "weight_error_lsb = 0.2" in capsys.readouterr().out


def test_missing_group_fails(tmp_path):
    text = "".join(line + "\n" for line in currents_text().splitlines() if not line.startswith("vsel_nh4"))
    with pytest.raises(weights.MeasureError, match="nh4"):
        weights.read_currents(text)
    path = tmp_path / "weights.txt"
    path.write_text(text)
    assert weights.main([str(path)]) == 1


def test_garbled_line_fails():
    text = currents_text().replace("vsel_pl2 ", "vsel_pl2 x", 1)
    with pytest.raises(weights.MeasureError):
        weights.read_currents(text)


def test_missing_frequency_fails():
    text = "".join(line + "\n" for line in currents_text().splitlines()[1:])
    with pytest.raises(weights.MeasureError, match="frequency"):
        weights.read_currents(text)


def test_group_with_no_capacitance_fails():
    with pytest.raises(weights.MeasureError, match="ph1"):
        errors_of(currents_text({"ph1": -2.0}))


def test_missing_file_fails(tmp_path):
    assert weights.main([str(tmp_path / "absent.txt")]) == 1

import math

import numpy as np
import pytest

from scripts import block_runs as runs
from scripts import model_parameters as parameters
from support import UNIT, ideal_weights, need_tool


# array ports

def test_subckt_ports_joins_continuation_lines():
    text = """* other
.subckt other a b
.ends other
.SUBCKT dac_array top_p top_n
+ vinp VINN
+ vdd vss w=1
xa top_p vdd other
.ends dac_array
"""
    assert runs.subckt_ports(text, "dac_array") == ["top_p", "top_n", "vinp", "vinn", "vdd", "vss"]


def test_subckt_ports_fails_without_the_subckt():
    with pytest.raises(runs.BlockRunError):
        runs.subckt_ports(".subckt dac_half top\n.ends\n", "dac_array")


# switch states of the ac runs

def plate_connections(gates):
    """Nodes that each plate reaches through an on switch, as dac_array wires them."""
    connections = {}
    for half in runs.HALVES:
        input_gate = {"ph": "gate_p", "nh": "gate_n"}.get(half, "gate_l")
        input_node = {"ph": "vinp", "nh": "vinn"}.get(half, "vcm")
        for group in runs.GROUPS:
            reached = []
            if gates[input_gate]:
                reached.append(input_node)
            if group == "dummy":
                if half.endswith("h") and not gates["rp_dum"]:
                    reached.append("vrefp")
                if half.endswith("l") and gates["rn_dum"]:
                    reached.append("vrefn")
            else:
                if not gates[f"rp_{half}{group}"]:
                    reached.append("vrefp")
                if gates[f"rn_{half}{group}"]:
                    reached.append("vrefn")
            connections[(half, group)] = reached
    return connections


@pytest.mark.parametrize("kind, group", runs.weight_runs())
def test_each_run_drives_one_group_a_side(kind, group):
    gates, driven = runs.switch_states(kind, group)
    connections = plate_connections(gates)
    halves = ("ph", "nh") if kind == "h" else ("pl", "nl")
    for plate, reached in connections.items():
        if plate[1] == "dummy" and plate != (plate[0], group):
            assert len(reached) <= 1, f"{plate} reaches {reached}"
        else:
            assert len(reached) == 1, f"{plate} reaches {reached}"
    assert not any(gates[name] for name in ("gate_p", "gate_n", "gate_l", "gate_cm"))
    if kind == "parasitic":
        assert driven == "top"
        return
    on_driven = sorted(plate for plate, reached in connections.items() if reached == [driven])
    assert on_driven == sorted((half, group) for half in halves)


def test_runs_cover_every_group_once():
    names = []
    for kind, group in runs.weight_runs():
        if kind != "parasitic":
            halves = ("ph", "nh") if kind == "h" else ("pl", "nl")
            names += [runs.weight_name(half, group) for half in halves]
    assert sorted(names) == sorted(runs.WEIGHT_NAMES)


# weight measurement on an array of ideal parts with known values

def ideal_array(capacitance, top_p, top_n):
    """dac_array with the real ports, ideal switches and the given group capacitances."""
    ports = runs.subckt_ports((runs.ROOT / "cells" / "dac_array.spice").read_text(), "dac_array")
    lines = [".model switch_on_high sw(vt=0.9 vh=0.1 ron=100 roff=1e12)",
             f".subckt dac_array {' '.join(ports)}"]
    for half in runs.HALVES:
        top = "top_p" if half.startswith("p") else "top_n"
        input_node = {"ph": "vinp", "nh": "vinn"}.get(half, "vcm")
        input_gate = {"ph": "gate_p", "nh": "gate_n"}.get(half, "gate_l")
        for group in runs.GROUPS:
            name = runs.weight_name(half, group)
            bottom = f"bottom_{name}"
            lines.append(f"c_{name} {top} {bottom} {capacitance[name]:.9e}")
            lines.append(f"s_in_{name} {bottom} {input_node} {input_gate} vss switch_on_high")
            if group == "dummy":
                if half.endswith("h"):
                    lines.append(f"s_p_{name} {bottom} vrefp vdd rp_dum switch_on_high")
                else:
                    lines.append(f"s_n_{name} {bottom} vrefn rn_dum vss switch_on_high")
            else:
                lines.append(f"s_p_{name} {bottom} vrefp vdd rp_{half}{group} switch_on_high")
                lines.append(f"s_n_{name} {bottom} vrefn rn_{half}{group} vss switch_on_high")
    lines += [f"c_top_p top_p vss {top_p}", f"c_top_n top_n vss {top_n}",
              "s_short top_p top_n gate_cm vss switch_on_high",
              ".ends dac_array", ""]
    return "\n".join(lines)


def test_weights_of_a_known_array(tmp_path):
    need_tool("ngspice")
    capacitance = {}
    for index, name in enumerate(runs.WEIGHT_NAMES):
        group = name[2:].lstrip("_") or "dummy"
        capacitance[name] = runs.UNITS[group] * UNIT * (1 + 0.003 * index)
    netlist = tmp_path / "array.spice"
    netlist.write_text(ideal_array(capacitance, "17f", "23f"))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 vrefp=1.275 vrefn=0.525 vcmi=0.9\n")

    weights = runs.measure_weights(header, netlist, tmp_path)
    for name, value in capacitance.items():
        assert weights[name] == pytest.approx(value, rel=1e-5), name
    assert weights["parasitic_p"] == pytest.approx(17e-15, abs=1e-18)
    assert weights["parasitic_n"] == pytest.approx(23e-15, abs=1e-18)


def test_weight_deck_refuses_unknown_ports(tmp_path):
    ports = runs.GATES + runs.SUPPLIES + ["substrate"]
    with pytest.raises(runs.BlockRunError):
        runs.write_weight_deck(tmp_path / "deck.sp", "h", "n", ports)
    with pytest.raises(runs.BlockRunError):
        runs.write_weight_deck(tmp_path / "deck.sp", "h", "n", ports[1:-1])


def printed(weights, totals, base=0.0):
    lines = [f"w_{name} = {value + base:.12e}" for name, value in weights.items()]
    lines += [f"b_{name} = {base:.12e}" for name in weights]
    lines += [f"total_{side} = {value:.12e}" for side, value in totals.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("base", [0.0, 1.5e-15])
def test_read_weights_takes_the_parasitic_as_the_rest_of_the_total(base):
    weights = {name: value for name, value in ideal_weights().items()
               if not name.startswith("parasitic")}
    side = 2 * 512 * UNIT
    result = runs.read_weights(printed(weights, {"p": side + 15e-15, "n": side + 30e-15}, base))
    assert result["ph8"] == pytest.approx(256 * UNIT)
    assert result["nl0"] == pytest.approx(UNIT)
    assert result["parasitic_p"] == pytest.approx(15e-15, rel=1e-6)
    assert result["parasitic_n"] == pytest.approx(30e-15, rel=1e-6)


@pytest.mark.parametrize("kind, group", [run for run in runs.weight_runs() if run[0] != "parasitic"])
def test_base_run_drives_no_group_and_moves_nothing_else(kind, group):
    gates, driven = runs.switch_states(kind, group)
    base, base_driven = runs.switch_states(kind, group, base=True)
    assert base_driven == driven
    connections = plate_connections(gates)
    base_connections = plate_connections(base)
    assert not [plate for plate, reached in base_connections.items() if driven in reached]
    moved = sorted(plate for plate in connections if connections[plate] != base_connections[plate])
    halves = ("ph", "nh") if kind == "h" else ("pl", "nl")
    assert moved == sorted((half, group) for half in halves)


@pytest.mark.parametrize("damage", ["missing", "garbled", "repeated", "no base", "no total"])
def test_read_weights_fails_on_a_bad_log(damage):
    weights = {name: value for name, value in ideal_weights().items()
               if not name.startswith("parasitic")}
    text = printed(weights, {"p": 3e-12, "n": 3e-12})
    if damage == "missing":
        text = text.replace("w_nl3 =", "w_nl3_lost =")
    elif damage == "garbled":
        text = text.replace(f"w_pl0 = {UNIT:.12e}", "w_pl0 = 2.6x-15")
    elif damage == "repeated":
        text += f"w_ph2 = {4 * UNIT:.12e}\n"
    elif damage == "no base":
        text = text.replace("b_ph6 =", "b_ph6_lost =")
    else:
        text = text.replace("total_n", "total_q")
    with pytest.raises(runs.BlockRunError):
        runs.read_weights(text)


# comparator figures

COMPARATOR_LOG = """offset search
offset_mv = -0.0153
estimate: preamplifier noise over its bandwidth, plus latch noise over its integration window
recovery_ns = 2.0672
decision_ns = 0.348
noise_mv = 0.3236
"""


def test_read_comparator_converts_to_si_units():
    values = runs.read_comparator(COMPARATOR_LOG)
    assert values["comparator_offset"] == pytest.approx(-15.3e-6)
    assert values["comparator_noise"] == pytest.approx(0.3236e-3)
    assert values["comparator_recovery"] == pytest.approx(2.0672e-9)


@pytest.mark.parametrize("damage", [
    ("noise_mv = 0.3236", "noise_mv = 0.32.36"),
    ("offset_mv = -0.0153\n", ""),
    ("recovery_ns = 2.0672", "recovery_ns = 2.0672\nrecovery_ns = 2.1"),
    ("recovery_ns = 2.0672", "recovery_ns = nan"),
    ("recovery_ns = 2.0672", "recovery_ns = -1"),
])
def test_read_comparator_fails_on_a_bad_log(damage):
    with pytest.raises(runs.BlockRunError):
        runs.read_comparator(COMPARATOR_LOG.replace(*damage))


def test_comparator_deck_keeps_the_bench_after_the_includes(tmp_path):
    runs.write_comparator_deck(tmp_path / "deck.sp", "/h/header.spice", "/n/cells.spice")
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    bench = runs.COMPARATOR_DECK.read_text().splitlines()
    assert lines[0] == bench[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert lines[3:] == bench[1:]


# delay line figures

def delay_log(highs, lows):
    return "".join(f"ckb_at_code {code} {high:.5E} {low:.5E}\n"
                   for code, (high, low) in enumerate(zip(highs, lows)))


HIGHS = [3.2e-9 + 0.25e-9 * code for code in range(16)]
LOWS = [6.1e-9 + 0.5e-9 * code for code in range(16)]


def test_read_delay_gives_high_and_low_at_every_code_in_order():
    lines = delay_log(HIGHS, LOWS).splitlines(keepends=True)
    text = "ngspice line\n" + "".join(lines[::-1])
    values = runs.read_delay(text)
    assert [values[name] for name in parameters.HIGH_NAMES] == pytest.approx(HIGHS)
    assert [values[name] for name in parameters.LOW_NAMES] == pytest.approx(LOWS)
    assert parameters.bit_periods(values) == pytest.approx([h + l for h, l in zip(HIGHS, LOWS)])


@pytest.mark.parametrize("damage", ["missing", "repeated", "garbled", "no high", "no low", "code 16",
                                    "short line"])
def test_read_delay_fails_on_a_bad_log(damage):
    text = delay_log(HIGHS, LOWS)
    if damage == "missing":
        text = text.replace("ckb_at_code 7 ", "# ckb_at_code 7 ")
    elif damage == "repeated":
        text += "ckb_at_code 3 4.0E-09 8.0E-09\n"
    elif damage == "garbled":
        text = text.replace("ckb_at_code 9 ", "ckb_at_code 9 x")
    elif damage == "no high":
        text = text.replace(f"ckb_at_code 4 {HIGHS[4]:.5E}", "ckb_at_code 4 -1")
    elif damage == "no low":
        text = text.replace(f"{LOWS[11]:.5E}\n", "-1\n")
    elif damage == "code 16":
        text = text.replace("ckb_at_code 15 ", "ckb_at_code 16 ")
    else:
        text = text.replace(f" {LOWS[2]:.5E}\n", "\n")
    with pytest.raises(runs.BlockRunError):
        runs.read_delay(text)


def test_delay_deck_measures_the_second_pulse_at_every_code(tmp_path):
    runs.write_delay_deck(tmp_path / "deck.sp", "/h/header.spice", "/n/cells.spice")
    text = (tmp_path / "deck.sp").read_text()
    assert "when v(ckb)=$&level rise=2" in text and "when v(ckb)=$&level fall=2" in text
    assert "when v(ckb)=$&level rise=3" in text
    assert "let high = fall - second" in text and "let low = third - fall" in text
    assert "while code < 16" in text


# phases

PHASES_LOG = """phases
clk_to_drive_ns = 2.7931
track_req_to_drive_ns = 0.6124
"""


def test_read_phases_converts_to_seconds():
    values = runs.read_phases(PHASES_LOG)
    assert values == pytest.approx({"clk_to_drive": 2.7931e-9, "track_req_to_drive": 0.6124e-9})


@pytest.mark.parametrize("damage", [
    ("clk_to_drive_ns = 2.7931\n", ""),
    ("track_req_to_drive_ns = 0.6124", "track_req_to_drive_ns = 0.61x"),
    ("clk_to_drive_ns = 2.7931", "clk_to_drive_ns = -1"),
    ("track_req_to_drive_ns = 0.6124", "track_req_to_drive_ns = 0.6124\ntrack_req_to_drive_ns = 0.6"),
])
def test_read_phases_fails_on_a_bad_log(damage):
    with pytest.raises(runs.BlockRunError):
        runs.read_phases(PHASES_LOG.replace(*damage))


def test_phases_deck_times_both_edges_of_drive(tmp_path):
    runs.write_phases_deck(tmp_path / "deck.sp", "/h/header.spice", "/n/cells.spice")
    text = (tmp_path / "deck.sp").read_text()
    assert "xphases clk track_req track_top track drive vdd 0 phases" in text
    assert "meas tran rise_at when v(drive)=$&level rise=1" in text
    assert "meas tran fall_at when v(drive)=$&level fall=1" in text
    assert "let clk_to_drive_ns = (rise_at - clk_at) * 1e9" in text
    assert "let track_req_to_drive_ns = (fall_at - request_at) * 1e9" in text


# dac settling

def exponential_step(tau, step, edge=runs.STEP_EDGE, stop=runs.STEP_STOP, level=0.02, delay=0.0):
    time = np.arange(0, stop + 1e-13, 0.01e-9)
    after = np.clip(time - edge - delay, 0, None)
    return time, level + step * (1 - np.exp(-after / tau))


def group_steps(taus, level=0.4e-3, delay=0.0):
    """Steps as the step deck makes them: bit 8 up, then bits 7 to 0 down, each with its own tau."""
    time = np.arange(0, runs.STEP_STOP + 1e-13, 0.01e-9)
    wave = np.full(time.size, level)
    sizes = {}
    for index, (_, edge) in enumerate(runs.step_edges()):
        group = runs.STEP_GROUPS[index]
        sizes[group] = 0.33 * 2.0 ** (group - 8)
        sign = 1 if index == 0 else -1
        after = np.clip(time - edge - delay, 0, None)
        wave += sign * sizes[group] * (1 - np.exp(-after / taus[group]))
    return time, wave, sizes


def test_step_edges_run_from_bit_8_to_bit_0():
    edges = runs.step_edges()
    assert [name for name, _ in edges] == ["up8", "dn7", "dn6", "dn5", "dn4", "dn3", "dn2", "dn1", "dn0"]
    assert [at for _, at in edges] == pytest.approx([14e-9 + 10e-9 * k for k in range(9)])
    assert runs.STEP_STOP == pytest.approx(104e-9)


def test_step_deck_steps_each_group_in_turn(tmp_path):
    runs.write_step_deck(tmp_path / "deck.sp", "/h/header.spice", "/n/cells.spice")
    text = (tmp_path / "deck.sp").read_text()
    assert "vup8 up8 0 pwl(0 0 13.9n 0 14.1n {vdd})" in text
    assert "vdn0 dn0 0 pwl(0 0 93.9n 0 94.1n {vdd})" in text
    assert "vup0 up0 0 0" in text and "vdn8 dn8 0 0" in text
    assert "tran 0.04n 104n" in text


@pytest.mark.parametrize("tau, step", [(0.6e-9, 0.37), (0.9e-9, 0.37), (0.6e-9, -0.37),
                                       (1.5e-9, 1.2e-3), (0.3e-9, -0.6e-3)])
def test_settling_tau_of_an_exponential(tau, step):
    time, wave = exponential_step(tau, step)
    found, size = runs.settling_tau(time, wave, runs.STEP_EDGE, runs.STEP_EDGE + 10e-9)
    assert found == pytest.approx(tau, rel=0.02)
    assert size == pytest.approx(abs(step), rel=0.01)


def test_settling_tau_counts_a_delay_into_the_constant():
    time, wave = exponential_step(0.6e-9, 0.37, delay=0.5e-9)
    found, _ = runs.settling_tau(time, wave, runs.STEP_EDGE, runs.STEP_EDGE + 10e-9)
    # four time constants and the delay reach the share of e^-4
    assert found == pytest.approx(0.6e-9 + 0.5e-9 / 4, rel=0.01)


@pytest.mark.parametrize("damage", ["slow", "flat", "short", "nan", "mismatched", "backwards"])
def test_settling_tau_fails_on_a_bad_step(damage):
    time, wave = exponential_step(0.6e-9, 0.37)
    end = runs.STEP_EDGE + 10e-9
    if damage == "slow":
        time, wave = exponential_step(3e-9, 0.37)
    elif damage == "flat":
        wave = np.full(time.size, 0.02)
    elif damage == "short":
        keep = time < runs.STEP_EDGE + 2e-9
        time, wave = time[keep], wave[keep]
    elif damage == "nan":
        wave[500] = np.nan
    elif damage == "mismatched":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(runs.BlockRunError):
        runs.settling_tau(time, wave, runs.STEP_EDGE, end)


@pytest.mark.parametrize("slowest", [8, 0, 4])
def test_each_group_keeps_its_own_time_constant(slowest):
    taus = {group: 0.5e-9 + 0.02e-9 * group for group in runs.STEP_GROUPS}
    taus[slowest] = 1.4e-9
    time, wave, sizes = group_steps(taus)
    groups = runs.group_settling(time, wave)
    assert list(groups) == runs.STEP_GROUPS
    for group, (tau, step) in groups.items():
        assert tau == pytest.approx(taus[group], rel=0.02), group
        assert step == pytest.approx(sizes[group], rel=0.01), group
    figures = runs.settling_figures(time, wave)
    assert figures[f"dac_tau{slowest}"] == pytest.approx(1.4e-9, rel=0.02)
    for group in runs.STEP_GROUPS:
        assert figures[f"dac_tau{group}"] == pytest.approx(taus[group], rel=0.02), group
    assert figures["sampling_offset"] == pytest.approx(0.4e-3, rel=1e-6)


def test_small_group_is_timed_by_its_own_step():
    # a 1.2 mV step of bit 0 with 1 ns reads 1 ns, where a fixed 0.37 mV band would read 1.2 ns
    taus = {group: 0.5e-9 for group in runs.STEP_GROUPS}
    taus[0] = 1.0e-9
    time, wave, _ = group_steps(taus)
    groups = runs.group_settling(time, wave)
    assert groups[0][0] == pytest.approx(1.0e-9, rel=0.02)


def test_group_settling_fails_when_a_group_does_not_settle():
    taus = {group: 0.5e-9 for group in runs.STEP_GROUPS}
    taus[3] = 4e-9
    time, wave, _ = group_steps(taus)
    with pytest.raises(runs.BlockRunError):
        runs.group_settling(time, wave)


@pytest.mark.parametrize("offset", [0.44e-3, -0.35e-3])
def test_sampling_offset_is_the_level_before_the_step(offset):
    time, wave = exponential_step(0.6e-9, 0.37, level=offset)
    assert runs.sampling_offset(time, wave) == pytest.approx(offset, rel=1e-6)


@pytest.mark.parametrize("damage", ["moving", "late start", "nan"])
def test_sampling_offset_fails_when_it_cannot_be_read(damage):
    time, wave = exponential_step(0.6e-9, 0.37, level=0.44e-3)
    if damage == "moving":
        wave = wave + 1e5 * np.clip(time - runs.STEP_EDGE + 2.5e-9, 0, None)
    elif damage == "late start":
        keep = time > runs.STEP_EDGE - 1e-9
        time, wave = time[keep], wave[keep]
    else:
        wave[10] = np.nan
    with pytest.raises(runs.BlockRunError):
        runs.sampling_offset(time, wave)


def test_printed_figures_needs_each_name_once():
    assert runs.printed_figures("a = 1\nb = 2e-3\nc = x\n", ["a", "b"]) == {"a": 1.0, "b": 2e-3}
    with pytest.raises(runs.BlockRunError):
        runs.printed_figures("a = 1\n", ["a", "b"])
    with pytest.raises(runs.BlockRunError):
        runs.printed_figures("a = 1\na = 1\nb = 2\n", ["a", "b"])


def test_block_runs_refuse_a_temperature_outside_any_corner(tmp_path):
    with pytest.raises(runs.BlockRunError):
        runs.model_parameters("header", "netlist", tmp_path, 300.0)

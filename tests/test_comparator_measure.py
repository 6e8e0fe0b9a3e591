import shutil
import subprocess

import numpy as np
import pytest

from scripts import comparator_measure as measure
from scripts.adc_measure import MeasureError

VDD = 1.8
EDGES = [2.15e-9, 16.15e-9, 30.15e-9, 44.15e-9]


def clock(time, edges=EDGES, high=5e-9, ramp=0.3e-9):
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / ramp + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (rise - fall))
    return wave


def decisions(time, edges, delays, signs, start=0.0):
    """dec as an sr latch output: each decision moves it towards its sign after its delay."""
    wave = np.full_like(time, start)
    level = start
    for edge, delay, sign in zip(edges, delays, signs):
        target = VDD if sign > 0 else 0.0
        after = time >= edge + delay
        wave[after] = target
        level = target
    return wave


TIME = np.linspace(0, 60e-9, 60001)


# schedule

def test_schedule_reads_vdd_and_decisions(tmp_path):
    path = tmp_path / "schedule.txt"
    path.write_text("# header\n1.8\n2.15e-09 -0.0001\n1.615e-08 0.0001\n")
    vdd, schedule = measure.read_schedule(path)
    assert vdd == 1.8
    assert schedule == [(2.15e-9, -1e-4), (16.15e-9, 1e-4)]


@pytest.mark.parametrize("text", ["1.8\n", "1.8\n2e-9 x\n", "1.8\n2e-9\n", "7\n2e-9 0.1\n", ""])
def test_schedule_fails_on_garbled_text(tmp_path, text):
    path = tmp_path / "schedule.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_schedule(path)


def test_schedule_fails_when_missing(tmp_path):
    with pytest.raises(OSError):
        measure.read_schedule(tmp_path / "absent.txt")


# clock edges and decision times

def test_clock_edges_find_the_mid_supply_crossings():
    edges = measure.clock_edges(TIME, clock(TIME), VDD, EDGES)
    assert edges == pytest.approx(EDGES, abs=2e-12)


def test_clock_edges_fail_without_an_edge():
    with pytest.raises(MeasureError):
        measure.clock_edges(TIME, clock(TIME, EDGES[:2]), VDD, EDGES)


def test_decision_times_follow_the_sign():
    inputs = [1e-4, -1e-4, 2e-4, -2e-4]
    delays = [1.5e-9, 2.5e-9, 1.0e-9, 3.0e-9]
    dec = decisions(TIME, EDGES, delays, np.sign(inputs))
    times = measure.decision_times(TIME, dec, VDD, EDGES, inputs)
    assert times == pytest.approx(delays, abs=2e-12)


def test_a_wrong_decision_fails():
    inputs = [1e-4, -1e-4, 2e-4, -2e-4]
    dec = decisions(TIME, EDGES, [1e-9] * 4, [1, 1, 1, -1])
    with pytest.raises(MeasureError):
        measure.decision_times(TIME, dec, VDD, EDGES, inputs)


def test_a_decision_after_the_high_time_fails():
    inputs = [1e-4, -1e-4]
    dec = decisions(TIME, EDGES[:2], [1e-9, 5.5e-9], [1, -1])
    with pytest.raises(MeasureError):
        measure.decision_times(TIME, dec, VDD, EDGES[:2], inputs)


# energy and kickback

def test_energy_of_a_known_current():
    current = np.full_like(TIME, -10e-6)
    current[(TIME > 16.15e-9) & (TIME < 30.15e-9)] = -20e-6
    energy = measure.energies(TIME, current, VDD, EDGES[:3])
    assert energy == pytest.approx([10e-6 * 14e-9 * VDD, 20e-6 * 14e-9 * VDD, 10e-6 * 14e-9 * VDD],
                                   rel=1e-3)


def test_energy_fails_past_the_run():
    with pytest.raises(MeasureError):
        measure.energies(TIME, np.zeros_like(TIME), VDD, [50e-9])


def test_kickback_takes_the_largest_move_after_the_latch_edge():
    latch = clock(TIME, [edge + 1.2e-9 for edge in EDGES], high=3e-9)
    difference = np.full_like(TIME, 0.3e-3)
    # a move before the latch edge does not count
    difference[(TIME > 2.5e-9) & (TIME < 3.0e-9)] += 2e-3
    difference[(TIME > 17.5e-9) & (TIME < 17.8e-9)] += 0.5e-3
    difference[(TIME > 31.5e-9) & (TIME < 31.6e-9)] -= 0.8e-3
    kick = measure.kickbacks(TIME, difference, latch, VDD, EDGES)
    assert kick == pytest.approx([0, 0.5e-3, 0.8e-3, 0], abs=1e-9)


def test_kickback_fails_without_a_latch_edge():
    with pytest.raises(MeasureError):
        measure.kickbacks(TIME, np.zeros_like(TIME), np.zeros_like(TIME), VDD, EDGES)


# figures

def test_worst_takes_the_larger_sign_in_either_order():
    amplitude = measure.SMALL
    assert measure.worst_at([-amplitude, amplitude], [3.0, 5.0], amplitude) == 5.0
    assert measure.worst_at([-amplitude, amplitude], [5.0, 3.0], amplitude) == 5.0


def test_worst_fails_without_both_signs():
    with pytest.raises(MeasureError):
        measure.worst_at([measure.SMALL, 2 * measure.SMALL], [1.0, 2.0], measure.SMALL)


def test_figures_scale_to_their_units():
    inputs = [-measure.TINY, measure.TINY, -measure.SMALL, measure.SMALL, -0.1, 0.1]
    times = [2.0e-9, 2.2e-9, 1.9e-9, 1.8e-9, 1.5e-9, 1.4e-9]
    energy = [300e-15, 320e-15, 310e-15, 330e-15, 290e-15, 280e-15]
    kick = [0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3]
    result = measure.figures(inputs, times, energy, kick)
    assert result["decision_ns"] == pytest.approx(2.2)
    assert result["energy_small_fj"] == pytest.approx(330)
    assert result["energy_large_fj"] == pytest.approx(290)
    assert result["kickback_lsb"] == pytest.approx(0.6e-3 / 1.465e-3)
    assert result["power_uw"] == pytest.approx(330e-15 * 11 * 5e6 * 1e6)


# whole script on a raw file from ngspice

SCHEDULE = [-measure.TINY, measure.TINY, -measure.SMALL, measure.SMALL, -0.1, 0.1]
DELAYS = [2.0, 2.2, 1.9, 1.8, 1.5, 1.4]
CURRENTS = [20, 21, 22, 24, 19, 18]
BUMP = 0.6e-3


def stand_in_deck():
    """Waveforms of six decisions with known delays, supply currents and one kick."""
    edges = [2.15 + 14 * k for k in range(6)]
    ckb, latch, dec, load, inp = ["0 0"], ["0 0"], ["0 1.8"], [f"0 {CURRENTS[0]}u"], ["0 0.9"]
    level = 1.8
    for k, edge in enumerate(edges):
        ckb += [f"{edge - 0.15:g}n 0", f"{edge + 0.15:g}n 1.8", f"{edge + 4.85:g}n 1.8", f"{edge + 5.15:g}n 0"]
        latch += [f"{edge + 1.1:g}n 0", f"{edge + 1.3:g}n 1.8", f"{edge + 5.3:g}n 1.8", f"{edge + 5.5:g}n 0"]
        target = 1.8 if SCHEDULE[k] > 0 else 0
        dec += [f"{edge + DELAYS[k] - 0.05:g}n {level}", f"{edge + DELAYS[k] + 0.05:g}n {target}"]
        level = target
        if k:
            load += [f"{edge - 0.01:g}n {CURRENTS[k - 1]}u", f"{edge + 0.01:g}n {CURRENTS[k]}u"]
        value = 0.9 + SCHEDULE[k] / 2
        if k:
            inp += [f"{edge - 4.5:g}n {0.9 + SCHEDULE[k - 1] / 2}", f"{edge - 4.0:g}n {value}"]
        else:
            inp = [f"0 {value}"]
        if k == 2:
            inp += [f"{edge + 1.4:g}n {value}", f"{edge + 1.5:g}n {value + BUMP}",
                    f"{edge + 1.7:g}n {value + BUMP}", f"{edge + 1.8:g}n {value}"]
    return "\n".join([
        "stand-in comparator waveforms",
        ".subckt stand",
        f"vlatch clk_latch 0 pwl({' '.join(latch)})",
        "rlatch clk_latch 0 1meg",
        ".ends stand",
        f"vckb ckb 0 pwl({' '.join(ckb)})",
        f"vdec dec 0 pwl({' '.join(dec)})",
        f"vinp inp 0 pwl({' '.join(inp)})",
        "vinn inn 0 0.9",
        "vsupply_cmp vdd 0 1.8",
        f"iload vdd 0 pwl({' '.join(load)})",
        "xdut stand",
        ".control",
        "set filetype=binary",
        f"tran 10p {edges[-1] + 15:g}n",
        "write comparator_sweep.raw v(ckb) v(dec) v(inp) v(inn) v(xdut.clk_latch) i(vsupply_cmp)",
        ".endc",
        ".end",
        "",
    ])


def run_stand_in(tmp_path, schedule):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "deck.sp").write_text(stand_in_deck())
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    lines = ["# vdd, then edge and input", "1.8"]
    lines += [f"{2.15e-9 + 14e-9 * k:.6e} {value:.6e}" for k, value in enumerate(schedule)]
    (tmp_path / "comparator_schedule.txt").write_text("\n".join(lines) + "\n")
    return subprocess.run(["python3", measure.__file__, str(tmp_path)], capture_output=True, text=True)


def printed(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values


def test_script_on_a_stand_in(tmp_path):
    run = run_stand_in(tmp_path, SCHEDULE)
    assert run.returncode == 0, run.stderr
    values = printed(run.stdout)
    assert values["decision_ns"] == pytest.approx(2.2, abs=0.01)
    assert values["energy_small_fj"] == pytest.approx(24e-6 * 14e-9 * 1.8 * 1e15, rel=0.01)
    assert values["energy_large_fj"] == pytest.approx(19e-6 * 14e-9 * 1.8 * 1e15, rel=0.01)
    assert values["kickback_lsb"] == pytest.approx(BUMP / 1.465e-3, rel=0.01)
    assert values["power_uw"] == pytest.approx(24e-6 * 14e-9 * 1.8 * 11 * 5e6 * 1e6, rel=0.01)
    rows = np.loadtxt(tmp_path / "comparator_sweep.txt")
    assert rows[:, 0] == pytest.approx(np.array(SCHEDULE) * 1e3, rel=1e-4)
    assert rows[:, 2] == pytest.approx(DELAYS, abs=0.01)


def test_script_fails_on_a_swapped_sign(tmp_path):
    run = run_stand_in(tmp_path, [-value for value in SCHEDULE])
    assert run.returncode != 0
    assert "did not" in run.stderr


def test_script_fails_without_the_raw_file(tmp_path):
    (tmp_path / "comparator_schedule.txt").write_text("1.8\n2.15e-9 0.0001\n")
    run = subprocess.run(["python3", measure.__file__, str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "comparator:" in run.stderr

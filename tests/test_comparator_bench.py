import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# A linear stand-in with the nodes that the noise estimate holds: the preamplifier turns the
# input difference, seen through r_noise on each side, into a current on out_p and out_n, and
# the latch turns out_p - out_n, seen through r_latch on each side, into a current on int_set
# and int_reset.
STAND_IN = """.subckt comparator inp inn ckb dec vdd vss
r_noise_p inp sense_p {r_noise}
r_noise_n inn sense_n {r_noise}
bgm_p vss out_p i = 0.125m*(v(sense_p) - v(sense_n))*v(amp_en,vss)/v(vdd,vss)
bgm_n vss out_n i = -0.125m*(v(sense_p) - v(sense_n))*v(amp_en,vss)/v(vdd,vss)
rout_p out_p vss 1meg
rout_n out_n vss 1meg
r_latch_p out_p latch_p {r_latch}
r_latch_n out_n latch_n {r_latch}
bint_p vss int_set i = -1m*(v(latch_p) - v(latch_n))
bint_n vss int_reset i = 1m*(v(latch_p) - v(latch_n))
rint_p int_set vdd 1meg
rint_n int_reset vdd 1meg
ramp amp_en vss 1meg
ramp_b amp_en_b vss 1meg
rset set_n vdd 1meg
rreset reset_n vdd 1meg
rtop vddr vdd 1meg
rbottom vssr vss 1meg
rsrc_p src_p vss 1meg
rsrc_n src_n vss 1meg
rdec dec vss 1meg
.ends comparator
"""


def noise_deck(r_noise, r_latch, window_fia, window_latch, gain):
    """The bench's netlist and its noise estimate, with the transient figures given."""
    title, _, body = DECK.read_text().partition("\n")
    netlist, _, control = body.partition(".control")
    preamble = control[:control.index("* sweep")]
    estimate = control[control.index("* noise, an estimate"):]
    given = "\n".join([
        f"let window_fia = {window_fia}",
        f"let window_latch = {window_latch}",
        f"let gain = {gain}",
        "let out_p_mid = 1",
        "let out_n_mid = 1",
        "let top_mid = 1.5",
        "let bottom_mid = 0.3",
        "let out_cm_latch = 1",
        "alter cdac_p = 1e-18",
        "alter cdac_n = 1e-18",
        "",
    ])
    stand_in = STAND_IN.format(r_noise=r_noise, r_latch=r_latch)
    return (f"{title}\n.param vdd=1.8 vcmi=0.9\n.temp {KELVIN - 273.15}\n{stand_in}{netlist}"
            f".control{preamble}{given}{estimate}")


def run(tmp_path, r_noise=10e3, r_latch=10e3, window_fia=1e-9, window_latch=0.2e-9, gain=5):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "deck.sp").write_text(noise_deck(r_noise, r_latch, window_fia, window_latch, gain))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    parts = re.search(r"preamplifier (\S+) mV over \S+ ns, latch (\S+) mV", result.stdout)
    return values, parts, result.stdout


def thermal(resistance, window):
    # a resistor in each input: 8kTR one-sided, weighted by sinc squared over the window: 4kTR/T
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance / window)


def test_noise_is_the_window_weighted_resistor_noise(tmp_path):
    values, parts, log = run(tmp_path)
    preamplifier = thermal(10e3, 1e-9)
    latch = thermal(10e3, 0.2e-9) / 5
    assert float(parts.group(1)) * 1e-3 == pytest.approx(preamplifier, rel=0.02), log
    assert float(parts.group(2)) * 1e-3 == pytest.approx(latch, rel=0.02), log
    assert values["noise_mv"] * 1e-3 == pytest.approx(math.hypot(preamplifier, latch), rel=0.02)


def test_a_longer_window_and_more_gain_read_less_noise(tmp_path):
    values, parts, _ = run(tmp_path, window_fia=4e-9, window_latch=0.4e-9, gain=10)
    assert float(parts.group(1)) * 1e-3 == pytest.approx(thermal(10e3, 4e-9), rel=0.02)
    assert float(parts.group(2)) * 1e-3 == pytest.approx(thermal(10e3, 0.4e-9) / 10, rel=0.02)


def test_each_resistor_lands_in_its_own_part(tmp_path):
    values, parts, _ = run(tmp_path, r_noise=40e3, r_latch=1e3)
    assert float(parts.group(1)) * 1e-3 == pytest.approx(thermal(40e3, 1e-9), rel=0.02)
    assert float(parts.group(2)) * 1e-3 == pytest.approx(thermal(1e3, 0.2e-9) / 5, rel=0.02)


def test_a_failed_transient_prints_no_noise(tmp_path):
    deck = noise_deck(10e3, 10e3, 1e-9, 0.2e-9, 5).replace("let gain = 5", "let gain = 5\nlet failed = 1")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "noise_mv" not in result.stdout

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_offset.sp"

# a comparator with a known offset and input capacitance, and the nodes the deck sets
STAND_IN = """.subckt comparator inp inn ckb dec vdd vss
cinp inp vss {cin}
cinn inn vss {cin}
bdec dec_source vss v = {{v(vdd,vss)/2*(1 + tanh((v(inp,inn) - {offset})/1u))}}
rdec dec_source dec 1k
rout_p out_p vss 1meg
rout_n out_n vss 1meg
rsrc_p src_p vss 1meg
rsrc_n src_n vss 1meg
.ends comparator
"""


def run_deck(tmp_path, offset, cin=150e-15):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, _, body = DECK.read_text().partition("\n")
    (tmp_path / "stand_in.spice").write_text(STAND_IN.format(offset=offset, cin=cin))
    (tmp_path / "deck.sp").write_text(
        f"{title}\n.param vdd=1.8 vcmi=0.9\n.include stand_in.spice\n{body}")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}, run.stdout


def expected_input_offset(offset, cin):
    return abs(offset) / (0.5 * 2.72e-12 / (2.72e-12 + 0.33e-12 + cin)) * 1e3


@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3, 3e-3])
def test_offset_is_referred_through_the_array_gain(tmp_path, offset):
    values, _ = run_deck(tmp_path, offset)
    assert values["offset_mv"] == pytest.approx(offset * 1e3, abs=0.005)
    assert values["cin_ff"] == pytest.approx(150, rel=0.02)
    assert values["offset_input_mv"] == pytest.approx(expected_input_offset(offset, 150e-15), rel=0.01)


def test_a_larger_input_capacitance_lowers_the_gain(tmp_path):
    values, _ = run_deck(tmp_path, 0.8e-3, cin=400e-15)
    assert values["cin_ff"] == pytest.approx(400, rel=0.02)
    assert values["offset_input_mv"] == pytest.approx(expected_input_offset(0.8e-3, 400e-15), rel=0.01)


def test_an_offset_past_the_search_prints_no_figure(tmp_path):
    values, log = run_deck(tmp_path, 25e-3)
    assert "offset_input_mv" not in values
    assert "offset search" in log

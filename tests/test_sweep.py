import pytest

from scripts.sweep import SweepError, delay_code, figures, summary_lines

OUTPUT = """\
conversion tt temp=85.0 vdd=1.9: cal_conversions=9, delay_code=11, end_margin_ns=31.5
delay_line ss_1v7_85c_rc_high: second=2.0e-08..3.7e-08, tbit0_ns=12.1, monotonic=1
row end_margin, met on the schematic: 31.5 ns (at least 10) at tt temp=85.0 vdd=1.9
"""


def result(output, code=0):
    return {"name": "search_hot", "output": output, "code": code}


def test_figures_of_one_bench():
    assert figures(OUTPUT, "conversion") == {"cal_conversions": "9", "delay_code": "11",
                                             "end_margin_ns": "31.5"}
    assert figures(OUTPUT, "delay_line")["tbit0_ns"] == "12.1"
    assert figures(OUTPUT, "comparator") == {}


def test_delay_code_is_read():
    assert delay_code(result(OUTPUT)) == 11


def test_delay_code_of_a_run_with_a_pending_row():
    # signoff exits 1 for a row that is pending, while the bench itself ran
    assert delay_code(result(OUTPUT, 1)) == 11


@pytest.mark.parametrize("output, code", [
    (OUTPUT.replace("delay_code=11", "delay_code=-1"), 1),
    (OUTPUT.replace("delay_code=11", "delay_code=19"), 0),
    (OUTPUT.replace("delay_code=11", "delay_code=4.5"), 0),
    (OUTPUT.replace("delay_code=11, ", ""), 0),
    ("", 0),
])
def test_delay_code_fails_on_a_failed_or_garbled_run(output, code):
    with pytest.raises((SweepError, ValueError)):
        delay_code(result(output, code))


def test_summary_keeps_rows_and_drops_waveform_ranges():
    lines = summary_lines(result(OUTPUT))
    assert len(lines) == 3
    assert "second=" not in lines[1] and "tbit0_ns=12.1" in lines[1]

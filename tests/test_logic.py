import pytest

from benches import linearity as lin
from benches import logic
from support import need_tool


def bench_output(failures=None, unknown=0):
    failures = failures or {}
    lines = ["# model search: code 15, 9 conversions"]
    for name in logic.CASES:
        count = failures.get(name, 0)
        lines += [f"FAIL {name}: code 12 for 0.1 V, ideal 11 at 5000"] * count
        lines.append(f"case {name} failures {count}")
    lines += [f"unknown_outputs {unknown}", "end logic_tb",
              "benches/logic_tb.sv:560: $finish called at 751702000 (1ps)"]
    return "\n".join(lines) + "\n"


# output of the testbench

def test_clean_output_reads_zero():
    failures, unknown = logic.read_results(bench_output())
    assert sum(failures.values()) == 0
    assert unknown == 0
    assert set(failures) == set(logic.CASES)


def test_counts_are_summed_by_case_and_kept_apart():
    failures, unknown = logic.read_results(
        bench_output({"search_late_pulse": 3, "model_edges": 4}, unknown=2))
    assert failures["search_late_pulse"] == 3
    assert failures["model_edges"] == 4
    assert sum(failures.values()) == 7
    assert unknown == 2

    failures, unknown = logic.read_results(bench_output({"abandoned": 2}, unknown=7))
    assert sum(failures.values()) == 2
    assert unknown == 7


def test_missing_case_summary_fails():
    text = bench_output().replace("case search_runt failures 0\n", "")
    with pytest.raises(logic.BenchError, match="search_runt"):
        logic.read_results(text)


@pytest.mark.parametrize("damage", [
    ("case model_codes failures 0", "case model_codes failures x"),
    ("case model_codes failures 0", "case model_codes: 0 failures"),
    ("case model_codes failures 0", "case model_codes failures 0 1"),
    ("case model_codes failures 0", "case model_codes failures -1"),
    ("case model_codes failures 0", "case model_cods failures 0"),
    ("unknown_outputs 0", "unknown_outputs = 0"),
    ("unknown_outputs 0", "unknown_outputs"),
    ("end logic_tb", "end logic_tb\ncase abandoned failures 0"),
    ("end logic_tb", "VCD warning: something else"),
])
def test_garbled_line_fails(damage):
    old, new = damage
    with pytest.raises(logic.BenchError):
        logic.read_results(bench_output().replace(old, new))


@pytest.mark.parametrize("removed", ["unknown_outputs 0\n", "end logic_tb\n"])
def test_missing_count_or_end_fails(removed):
    with pytest.raises(logic.BenchError):
        logic.read_results(bench_output().replace(removed, ""))


def test_repeated_summary_fails():
    text = bench_output().replace("case abandoned failures 0",
                                  "case abandoned failures 0\ncase abandoned failures 0")
    with pytest.raises(logic.BenchError, match="twice"):
        logic.read_results(text)


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.read_results("")


# ideal parameters

def test_ideal_parameters_are_binary_and_read_by_the_linearity_reader(tmp_path):
    path = tmp_path / "ideal.params"
    logic.write_ideal_parameters(path)
    values = lin.read_parameters(path)
    assert values["ph8"] == pytest.approx(256 * 2.65e-15, rel=1e-12)
    assert values["nl0"] == pytest.approx(2.65e-15, rel=1e-12)
    assert values["pl_dummy"] == pytest.approx(2.65e-15, rel=1e-12)
    assert values["parasitic_p"] == 0 and values["parasitic_n"] == 0
    for half in lin.HALVES:
        total = sum(values[lin.weight_name(half, group)] for group in lin.GROUPS)
        assert total == pytest.approx(512 * 2.65e-15, rel=1e-12)


# failures of the simulation

def test_compile_error_fails(tmp_path, monkeypatch):
    need_tool("iverilog")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [broken])
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.simulate(tmp_path)


def test_fatal_in_the_testbench_fails(tmp_path, monkeypatch):
    need_tool("iverilog")
    need_tool("vvp")
    bench = tmp_path / "fatal.sv"
    bench.write_text('module fatal;\n  initial begin\n    $display("case abandoned failures 0");\n'
                     '    $fatal(1, "time limit");\n  end\nendmodule\n')
    monkeypatch.setattr(logic, "SOURCES", [bench])
    with pytest.raises(logic.BenchError, match="exit"):
        logic.simulate(tmp_path)

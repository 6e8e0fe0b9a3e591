"""Runs model/ottsar_model.sv in Icarus on one differential input a clock period."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "ottsar_model.sv",
           ROOT / "benches" / "model_tb.sv"]
EDGE_LINE = re.compile(r"^edge (\d+) data (\d+) valid ([01]) cal_done ([01]) code (\d+)$")


class ModelError(RuntimeError):
    pass


def build(work, sources=SOURCES, name="model_tb.vvp"):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is not installed")
    binary = Path(work) / name
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def simulate(binary, parameters, work, plusargs=(), log_name="model.log"):
    """Output of one vvp run; a non-zero exit or a $fatal raises."""
    command = ["vvp", "-n", str(binary), f"+ottsar_model_parameters={parameters}", *plusargs]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(work) / log_name).write_text(output)
    if result.returncode != 0 or "FATAL" in output:
        raise ModelError(f"the model failed (exit {result.returncode}), see {Path(work) / log_name}")
    return result.stdout


def read_edges(text, count):
    """data, valid, cal_done and code after edges 1 to count, from model_tb's edge lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("edge"):
            continue
        match = EDGE_LINE.match(line.strip())
        if not match:
            raise ModelError(f"unreadable line {line!r}")
        index, data, valid, cal_done, code = (int(group) for group in match.groups())
        if index in found or not 1 <= index <= count or data > 1023 or code > 15:
            raise ModelError(f"bad edge line {line!r}")
        found[index] = (data, valid, cal_done, code)
    if sorted(found) != list(range(1, count + 1)):
        raise ModelError(f"{len(found)} edges read, {count} expected")
    return [found[index] for index in range(1, count + 1)]


def convert(parameters, inputs, work, seed=1, noise=True, binary=None):
    """Codes of the model for one differential input a period, with the delay code that it chose.

    Input k is sampled on edge k + 1 after reset and its result is read after the edge that
    follows. Every input must give a valid result except those of the start-up search.
    """
    work = Path(work)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("the inputs must be a finite 1-D list")
    stimulus = work / "model_stimulus.txt"
    stimulus.write_text("".join(f"{value:.12e}\n" for value in inputs))
    binary = binary or build(work)
    plusargs = [f"+stimulus={stimulus}", f"+ottsar_model_seed={seed}",
                f"+ottsar_model_noise={1 if noise else 0}"]
    text = simulate(binary, parameters, work, plusargs)
    edges = read_edges(text, inputs.size + 1)
    codes = np.array([edge[0] for edge in edges[1:]])
    valid = np.array([edge[1] for edge in edges[1:]], dtype=bool)
    return codes, valid, edges[-1][3]

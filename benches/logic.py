"""Logic bench: the controller's self-checking testbench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import model_parameters  # noqa: E402
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "ottsar_model.sv",
           ROOT / "benches" / "logic_tb.sv"]


CASES = (
    "model_search",
    "model_codes",
    "model_edges",
    "model_overrange",
    "model_reset",
    "search_all_fit",
    "search_none_fit",
    "search_threshold",
    "search_late_pulse",
    "search_runt",
    "abandoned",
    "search_reset",
    "valid_before_cal_done",
)

CASE_LINE = re.compile(r"case (\w+) failures (\d+)")
UNKNOWN_LINE = re.compile(r"unknown_outputs (\d+)")
END_LINE = "end logic_tb"
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(RuntimeError):
    pass


def write_ideal_parameters(path):
    """Model parameters of an ideal converter: binary weights, no offset or noise, 15 ns bits."""
    model_parameters.write_ideal(path)


def read_results(text):
    """Failures over every case and the count of unknown outputs, from the testbench's output.

    Comment (#) and FAIL lines are passed over. Any other line must be a case summary, the
    unknown count, the end line or vvp's $finish line, and every case must report once.
    """
    failures = {}
    unknown = None
    ended = False
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith("#") or line.startswith("FAIL "):
            continue
        if ended and not FINISH_LINE.fullmatch(line):
            raise BenchError(f"line after the end of the testbench: {line!r}")

        case = CASE_LINE.fullmatch(line)
        unknown_match = UNKNOWN_LINE.fullmatch(line)
        if case:
            name, count = case.group(1), int(case.group(2))
            if name not in CASES:
                raise BenchError(f"unknown case {name!r}")
            if name in failures:
                raise BenchError(f"case {name} reported twice")
            failures[name] = count
        elif unknown_match:
            if unknown is not None:
                raise BenchError("unknown outputs reported twice")
            unknown = int(unknown_match.group(1))
        elif line == END_LINE:
            ended = True
        elif not FINISH_LINE.fullmatch(line):
            raise BenchError(f"unreadable line {line!r}")

    missing = [name for name in CASES if name not in failures]
    if missing:
        raise BenchError(f"no summary for the cases {missing}")
    if unknown is None:
        raise BenchError("no count of unknown outputs")
    if not ended:
        raise BenchError("the testbench did not reach its end")
    return failures, unknown


def simulate(work):
    """Output of the testbench, compiled and run in work."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    parameters = work / "ottsar_model.params"
    write_ideal_parameters(parameters)

    binary = work / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)]
                           + [str(source) for source in SOURCES],
                           capture_output=True, text=True)
    (work / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(binary), f"+ottsar_model_parameters={parameters}"],
                         cwd=work, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (work / "logic.log").write_text(output)
    if run.returncode != 0 or "FATAL" in output:
        raise BenchError(f"the testbench failed (exit {run.returncode}), see {work / 'logic.log'}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.dir:
        sys.exit("logic: no dir given (SIGNOFF_DIR unset)")

    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, unknown = read_results(simulate(work))
    except BenchError as error:
        sys.exit(f"logic: {error}")

    print("# model with ideal weights, controller alone for the search cases, zero delay")
    for name in CASES:
        print(f"# case {name}: {failures[name]} failures")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
FINAL_STA = ROOT / "flow" / "final_sta.tcl"
NUM_CORES = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
ROUTE_DRC_METRIC = "detailedroute__route__drc_errors"

# The flow's `make lvs` fails as installed, so this bench runs no LVS and reports none.


class FlowError(RuntimeError):
    pass


# report parsing

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def corner_figures(text):
    """Worst setup and hold slack, clock-to-output delays and antenna count of one STA report."""
    figures = {
        "setup": number(one_match(r"^worst slack max (\S+)\s*$", text, "setup slack"), "setup slack"),
        "hold": number(one_match(r"^worst slack min (\S+)\s*$", text, "hold slack"), "hold slack"),
    }
    for clock in ("clk", "ckb"):
        value = one_match(rf"^clock to output {clock} (\S+)\s*$", text, f"{clock} to output")
        figures[f"{clock}_to_out"] = number(value, f"{clock} to output")
    figures["dec_setup"] = number(one_match(r"^dec setup (\S+)\s*$", text, "dec setup"), "dec setup")
    antenna = one_match(r"^antenna violations (\S+)\s*$", text, "antenna violations")
    if not antenna.isdigit():
        raise FlowError(f"antenna violations: {antenna!r} is not a count")
    figures["antenna"] = int(antenna)
    return figures


def route_violations(metrics):
    value = metrics.get(ROUTE_DRC_METRIC)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_DRC_METRIC} is missing or not a count: {value!r}")
    return value


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def summary(corner_reports, metrics):
    """Figures of the run: the worst slacks over every corner and the routed violations."""
    if "slow" not in corner_reports or "fast" not in corner_reports:
        raise FlowError(f"slow and fast must both be timed, not {sorted(corner_reports)}")
    corners = {name: corner_figures(text) for name, text in corner_reports.items()}
    return {
        "violations": route_violations(metrics) + max(c["antenna"] for c in corners.values()),
        "setup_slack_ns": min(c["setup"] for c in corners.values()),
        "hold_slack_ns": min(c["hold"] for c in corners.values()),
        "clk_to_out_ns": corners["slow"]["clk_to_out"],
        "ckb_to_out_ns": corners["slow"]["ckb_to_out"],
        "dec_setup_ns": max(c["dec_setup"] for c in corners.values()),
    }


# flow

def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def flow_settings(work, names):
    result = subprocess.run(make_command(work, *(f"print-{name}" for name in names)) + ["-s"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    settings = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.strip()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return settings


def run_flow(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "make.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command(work, "finish"), stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed, the end of its log:\n" + "\n".join(tail))


def run_sta(work, results, corner, liberty):
    report = work / f"final_sta_{corner}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, STA_LIBERTY=liberty, STA_RESULTS=str(results),
                       STA_SDC=str(SDC), STA_REPORT=str(report),
                       STA_ANTENNA_REPORT=str(work / f"final_antenna_{corner}.rpt"),
                       STA_PATHS=str(work / f"final_paths_{corner}.rpt"))
    log = work / f"final_sta_{corner}.log"
    with log.open("w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FINAL_STA)],
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the {corner} STA failed, see {log}")
    if not report.exists():
        raise FlowError(f"the {corner} STA wrote no report")
    return report.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR/flow or build/flow)")
    args = parser.parse_args()
    if args.out:
        work = args.out
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        settings = flow_settings(work, ["CORNERS", "RESULTS_DIR", "LOG_DIR"])
        corners = settings["CORNERS"].split()
        if sorted(corners) != ["fast", "slow"]:
            raise FlowError(f"the flow's corners are {corners}, not slow and fast")
        libraries = flow_settings(work, [f"{corner.upper()}_LIB_FILES" for corner in corners])

        run_flow(work)

        results = Path(settings["RESULTS_DIR"])
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).exists():
                raise FlowError(f"the flow left no {name}")
        metrics = read_metrics(Path(settings["LOG_DIR"]) / "5_2_route.json")
        reports = {}
        for corner in corners:
            liberty = libraries[f"{corner.upper()}_LIB_FILES"]
            if len(liberty.split()) != 1:
                raise FlowError(f"the {corner} corner has more than one Liberty file")
            reports[corner] = run_sta(work, results, corner, liberty)
        figures = summary(reports, metrics)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    for name in ("setup_slack_ns", "hold_slack_ns", "clk_to_out_ns", "ckb_to_out_ns",
                 "dec_setup_ns"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""make sweep: block benches at the crossings, and conversions with a code found at the other extreme.

Writes sweep/record.md, failures included. It takes about an hour on 8 cores.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweep/crossings.toml"
RECORD = ROOT / "sweep" / "record.md"
OUT = Path("build") / "sweep"
CROSSINGS = [
    ("ss_1v7_85c_rc_high", "slow, hot, low supply, passives high"),
    ("ff_1v9_m20c_rc_low", "fast, cold, high supply, passives low"),
    ("ff_1v7_85c_rc_low", "fast and hot at low supply"),
    ("ss_1v7_m20c_rc_low", "slow transistors, fast passives"),
    ("ff_1v9_85c_rc_high", "fast transistors, slow passives"),
    ("ss_1v9_m20c_rc_high", "slow and cold at high supply"),
]
BLOCK_BENCHES = ["comparator", "delay_line", "dac_driver_step", "cosim_search", "sampling"]
# supply and temperature that move the bit period furthest apart at tt
DRIFT = {"hot": ("1.9", "85"), "cold": ("1.7", "-20")}
FIGURE_LINE = re.compile(r"^(\w+) (\S+.*?): (.*)$")
# waveform extremes that the delay line bench prints as ranges
NOISE = re.compile(r"\b\w+=[-\d.e+]+\.\.[-\d.e+]+,?\s*")


class SweepError(RuntimeError):
    pass


def run(name, arguments, environment=None):
    command = ["signoff", "sim", CONFIG, *arguments, "--out", str(OUT / name)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **(environment or {})})
    log = OUT / f"{name}.log"
    (ROOT / log).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / log).write_text(result.stdout + result.stderr)
    return {"name": name, "command": " ".join(command), "environment": environment or {},
            "code": result.returncode, "output": result.stdout + result.stderr}


def figures(output, bench):
    """name -> value of each figure line that a run prints for bench."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        for pair in match.group(3).split(","):
            if "=" in pair:
                key, value = pair.strip().split("=", 1)
                found[key] = value
    return found


def delay_code(result):
    value = figures(result["output"], "conversion").get("delay_code")
    if result["code"] != 0 or value is None:
        raise SweepError(f"{result['name']} found no delay code (exit {result['code']})")
    code = float(value)
    if code != int(code) or not 0 <= code <= 15:
        raise SweepError(f"{result['name']} printed delay_code={value}")
    return int(code)


def summary_lines(result):
    lines = []
    for line in result["output"].splitlines():
        line = line.strip()
        if line.startswith("row ") or FIGURE_LINE.match(line) or "error" in line.lower() \
                or "fail" in line.lower():
            lines.append(NOISE.sub("", line))
    return lines


def section(result, title):
    text = [f"## {title}", "", f"`{result['command']}`"]
    if result["environment"]:
        text[-1] += " with " + ", ".join(f"{k}={v}" for k, v in result["environment"].items())
    text += ["", f"exit {result['code']}" + ("" if result["code"] == 0 else ", a failed run"), "", "```"]
    text += summary_lines(result) or ["(nothing printed)"]
    text += ["```", ""]
    return text


def state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=6, help="cores for the block benches")
    args = parser.parse_args()
    corners = ",".join(name for name, _ in CROSSINGS)
    started = datetime.datetime.now(datetime.timezone.utc)

    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks = pool.submit(run, "blocks", [*BLOCK_BENCHES, "--corner", corners, "-j", str(args.j)])
        searches = {side: pool.submit(run, f"search_{side}", ["conversion", "--corner", "tt", "--at",
                                      f"vdd={vdd}", "--at", f"temp={temp}"])
                    for side, (vdd, temp) in DRIFT.items()}
        searches = {side: future.result() for side, future in searches.items()}

        crossed = {}
        problems = []
        for side, other in (("cold", "hot"), ("hot", "cold")):
            try:
                code = delay_code(searches[other])
            except SweepError as error:
                problems.append(str(error))
                continue
            vdd, temp = DRIFT[side]
            crossed[side] = pool.submit(run, f"crossed_{side}", ["conversion", "--corner", "tt", "--at",
                                        f"vdd={vdd}", "--at", f"temp={temp}"],
                                        {"OTTSAR_FORCE_CODE": str(code)})
        crossed = {side: future.result() for side, future in crossed.items()}
        blocks = blocks.result()

    text = ["# Sweep record", "",
            "Generated by scripts/sweep.py (`make sweep`), do not edit. Schematic runs of the design at "
            f"commit {state()}, started {started:%Y-%m-%d %H:%M} UTC. Lines are as signoff printed them, "
            "less waveform ranges.", "",
            "| crossing | what it crosses |", "|---|---|"]
    text += [f"| {name} | {words} |" for name, words in CROSSINGS]
    text += [""]
    text += section(blocks, "Block benches at the crossings")
    for side, (vdd, temp) in DRIFT.items():
        text += section(searches[side], f"Search and conversion at tt, {vdd} V, {temp} C")
    for side, result in crossed.items():
        vdd, temp = DRIFT[side]
        text += section(result, f"Conversion at tt, {vdd} V, {temp} C, with the code found at the other end")
    margins = [float(figures(result["output"], "conversion")["end_margin_ns"])
               for result in crossed.values() if "end_margin_ns" in figures(result["output"], "conversion")]
    if margins and len(margins) == len(DRIFT):
        text += [f"Shortest end margin of the crossed conversions: {min(margins):.1f} ns.", ""]
    else:
        problems.append("a crossed conversion printed no end margin")
    for problem in problems:
        text += [f"Not run or not read: {problem}.", ""]
    RECORD.write_text("\n".join(text))
    print(f"sweep: wrote {RECORD.relative_to(ROOT)}")
    failed = [r["name"] for r in [blocks, *searches.values(), *crossed.values()] if r["code"] != 0]
    if failed or problems:
        print(f"sweep: failed runs {failed}, problems {problems}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Dynamic bench: block runs at the corner, then the model converts a coherent tone near Nyquist."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import linearity  # noqa: E402
from scripts import block_runs  # noqa: E402
from scripts import dynamic_measure as measure  # noqa: E402
from scripts import model_parameters as parameters  # noqa: E402
from scripts import model_run  # noqa: E402

SAMPLE_RATE = 5e6
RECORD = 4096
# the largest prime below RECORD / 2
CYCLES = 2039
LEVEL_DBFS = -0.5
FULL_SCALE_VPP = parameters.FULL_SCALE_VPP
# the search ends after nine conversions, and the record starts well after it
SETTLE = 16


def tone_inputs(level_dbfs=LEVEL_DBFS, record=RECORD, cycles=CYCLES, settle=SETTLE):
    """Differential input at every edge after reset; the tone runs from the first edge."""
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (level_dbfs / 20)
    return measure.coherent_tone(settle + record, cycles, record, amplitude)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parameters", help="take the model's parameters from this file, not from block runs")
    args = parser.parse_args()
    needed = ("dir",) if args.parameters else ("header", "netlist", "dir")
    for name in needed:
        if not getattr(args, name):
            sys.exit(f"dynamic: no {name} given (SIGNOFF_{name.upper()} unset)")
    work = Path(args.dir)
    work.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    try:
        if args.parameters:
            values = parameters.read(args.parameters)
            cpu = {}
        else:
            celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
            values, cpu = block_runs.model_parameters(args.header, args.netlist, work, celsius)
        parameter_file = work / "ottsar_model.params"
        parameters.write(parameter_file, values, [f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')}"])

        start = cpu_seconds()
        codes, valid, delay_code = model_run.convert(parameter_file, tone_inputs(), work, seed=seed)
        record = codes[SETTLE:SETTLE + RECORD]
        if not np.all(valid[SETTLE:SETTLE + RECORD]):
            raise model_run.ModelError(f"{np.count_nonzero(~valid[SETTLE:])} conversions of the record are invalid")
        cpu["model"] = cpu_seconds() - start
        report, power = measure.figures(record, CYCLES)
        measure.write_spectrum(work / "spectrum.txt", power, CYCLES, SAMPLE_RATE)

        # the transfer of the same model, noise off, so that timing shows in DNL and INL
        start = cpu_seconds()
        dnl, inl, _ = linearity.transfer_errors(linearity.simulate_model(parameter_file, work))
        dnl_code, dnl_worst = linearity.largest(dnl)
        inl_code, inl_worst = linearity.largest(inl)
        linearity.write_transfer(work / "transfer.txt", dnl, inl)
        cpu["transfer"] = cpu_seconds() - start
    except (block_runs.BlockRunError, parameters.ParameterError, model_run.ModelError,
            measure.SpectrumError, linearity.BenchError, OSError) as error:
        sys.exit(f"dynamic: {error}")

    source = f"parameters of {args.parameters}" if args.parameters else "block-run parameters"
    print(f"# model with {source}, {RECORD}-point record, {CYCLES} cycles "
          f"({CYCLES / RECORD * SAMPLE_RATE / 1e6:.4f} MHz), {LEVEL_DBFS} dBFS, seed {seed}")
    print(f"# comparator noise {values['comparator_noise'] * 1e3:.3f} mV rms, an estimate from .noise; "
          f"offset {values['comparator_offset'] * 1e3:+.4f} mV; recovery {values['comparator_recovery'] * 1e9:.3f} ns")
    print(f"# kT/C at {values['temperature']:.2f} K; dac settling tau "
          f"{' '.join(f'{values[name] * 1e9:.3f}' for name in parameters.DAC_TAU_NAMES)} ns (groups 8 to 0); "
          f"sampling offset {values['sampling_offset'] * 1e3:+.3f} mV")
    print(f"# tbit {' '.join(f'{period * 1e9:.2f}' for period in parameters.bit_periods(values))} ns, "
          f"delay code {delay_code}")
    print(f"# ckb high {' '.join(f'{values[name] * 1e9:.2f}' for name in parameters.HIGH_NAMES)} ns")
    print(f"# drive {values['clk_to_drive'] * 1e9:.3f} ns after clk, "
          f"{values['track_req_to_drive'] * 1e9:.3f} ns after track_req")
    print(f"# largest spur in bin {report['spur_bin']}")
    print("# cpu " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items())
          + f", total {cpu_seconds():.1f} s")
    for name in ("sndr_db", "sfdr_db", "enob"):
        print(f"{name} = {report[name]:.4f}")
    print(f"# transfer of the same parameters, noise off: worst dnl {dnl_worst:+.4f} LSB at code "
          f"{dnl_code + 1}, worst inl {inl_worst:+.4f} LSB at transition {inl_code + 1}")
    print(f"dnl_lsb = {abs(dnl_worst):.5f}")
    print(f"inl_lsb = {abs(inl_worst):.5f}")


if __name__ == "__main__":
    main()

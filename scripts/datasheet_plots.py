"""Plots of the datasheet, from the run folders of a sign-off run (make plots)."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import model_parameters  # noqa: E402

CODES = 16
SIZE = (6.4, 3.6)
DPI = 100


def pyplot():
    # imported here, so that the data functions and their tests run without matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_columns(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != count:
            raise SystemExit(f"{path} line {number}: {count} columns expected")
        rows.append([float(word) for word in words])
    if not rows:
        raise SystemExit(f"{path} holds no data")
    return np.array(rows)


def spectrum_plot(path, out, label):
    data = read_columns(path, 3)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(data[:, 1] / 1e6, data[:, 2], linewidth=0.6, color="#1f4e9c")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, data[-1, 1] / 1e6)
    axes.grid(alpha=0.3)
    axes.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def transfer_plot(path, out, label):
    data = read_columns(path, 3)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=DPI, sharex=True)
    top.plot(data[:, 0], data[:, 1], linewidth=0.5, color="#1f4e9c")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(data[:, 0], data[:, 2], linewidth=0.5, color="#9c1f3a")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.set_ylim(-0.5, 0.5)
        axes.grid(alpha=0.3)
    top.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def bit_period_plot(corner_files, out, label):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, path in corner_files:
        values = model_parameters.read(path)
        periods = [period * 1e9 for period in model_parameters.bit_periods(values)]
        axes.plot(range(CODES), periods, marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("delay code")
    axes.set_ylabel("T_bit (ns)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def comparator_series(data):
    """Rows of the comparator sweep split by the sign of the input, each sorted by amplitude.

    Returns {sign: (amplitude in mV, energy in fJ, decision time in ns)} for sign +1 and -1.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit("comparator sweep: three columns expected")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0) or np.any(data[:, 0] == 0):
        raise SystemExit("comparator sweep: energies and times must be positive, inputs nonzero")
    series = {}
    for sign in (1, -1):
        rows = data[np.sign(data[:, 0]) == sign]
        if len(rows) < 2:
            raise SystemExit(f"comparator sweep: fewer than two {'positive' if sign > 0 else 'negative'} inputs")
        rows = rows[np.argsort(np.abs(rows[:, 0]))]
        series[sign] = (np.abs(rows[:, 0]), rows[:, 1], rows[:, 2])
    return series


def comparator_plot(path, out, label):
    series = comparator_series(read_columns(path, 3))
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=DPI, sharex=True)
    for sign, color, name in ((1, "#1f4e9c", "inp > inn"), (-1, "#9c1f3a", "inp < inn")):
        amplitude, energy, time = series[sign]
        top.plot(amplitude, energy, marker="o", markersize=3, linewidth=1, color=color, label=name)
        bottom.plot(amplitude, time, marker="o", markersize=3, linewidth=1, color=color, label=name)
    top.set_ylabel("energy (fJ)")
    bottom.set_ylabel("decision (ns)")
    bottom.set_xlabel("input difference at the comparator (mV)")
    bottom.set_xscale("log")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    top.legend(fontsize=8)
    top.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def corner_file(text):
    corner, _, path = text.partition("=")
    if not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=FILE")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spectrum", required=True, help="spectrum.txt of a dynamic run")
    parser.add_argument("--transfer", required=True, help="transfer.txt of a linearity run")
    parser.add_argument("--parameters", required=True, nargs="+", type=corner_file,
                        help="CORNER=ottsar_model.params of dynamic runs")
    parser.add_argument("--comparator", required=True, help="comparator_sweep.txt of a comparator run")
    parser.add_argument("--label", default="", help="the run that made the data")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    spectrum_plot(args.spectrum, out / "spectrum.png", f"model output spectrum, {args.label}")
    transfer_plot(args.transfer, out / "dnl_inl.png", f"model DNL and INL, extracted weights, {args.label}")
    bit_period_plot(args.parameters, out / "bit_period.png", f"delay line bit period, {args.label}")
    comparator_plot(args.comparator, out / "comparator.png",
                    f"comparator energy and decision time against input, {args.label}")


if __name__ == "__main__":
    main()

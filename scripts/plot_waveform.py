#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, locate  # noqa: E402
from measure.waveform import read  # noqa: E402

PREFIXES = [(1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]


def engineering(span):
    for factor, prefix in reversed(PREFIXES):
        if span >= factor:
            return factor, prefix
    return PREFIXES[0]


def plot_transient(axes, scale, data, columns):
    factor, prefix = engineering(scale[-1] - scale[0])
    for name in columns:
        axes.plot(scale / factor, data[name], label=name, linewidth=1)
    axes.set_xlabel(f"time ({prefix}s)")


def plot_ac(magnitude_axes, phase_axes, scale, data, columns):
    for name in columns:
        vector = data[name].astype(complex)
        with np.errstate(divide="ignore"):
            magnitude_axes.semilogx(scale, 20 * np.log10(np.abs(vector)), label=name, linewidth=1)
        phase_axes.semilogx(scale, np.degrees(np.unwrap(np.angle(vector))), linewidth=1)
    magnitude_axes.set_ylabel("dB")
    phase_axes.set_ylabel("deg")
    phase_axes.set_xlabel("frequency (Hz)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot named columns of an ngspice wrdata file to a PNG.")
    parser.add_argument("file")
    parser.add_argument("columns", nargs="+", metavar="COLUMN")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--title", default=None)
    parser.add_argument("--window", nargs=2, type=float, metavar=("FROM", "TO"), help="scale range to plot")
    args = parser.parse_args(argv)

    try:
        data = read(locate(args.file), args.columns)
    except MeasureError as error:
        print(f"plot_waveform: error: {error}", file=sys.stderr)
        return 1
    scale = data[data.scale]
    if args.window:
        keep = (scale >= args.window[0]) & (scale <= args.window[1])
        if keep.sum() < 2:
            print("plot_waveform: error: the window holds fewer than two points", file=sys.stderr)
            return 1
        scale = scale[keep]
        data = {name: data[name][keep] for name in args.columns}

    # AC DATA ON MAGNITUDE AND PHASE, TRANSIENT ON ONE AXIS
    if any(np.iscomplexobj(data[name]) for name in args.columns):
        figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
        plot_ac(magnitude_axes, phase_axes, scale, data, args.columns)
        legend_axes = magnitude_axes
    else:
        figure, legend_axes = plt.subplots(figsize=(6, 3.5))
        plot_transient(legend_axes, scale, data, args.columns)

    for axes in figure.axes:
        axes.grid(True, linewidth=0.3)
    legend_axes.legend(fontsize="small")
    if args.title:
        figure.suptitle(args.title)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

import numpy as np

from measure import MeasureError, format_figure, locate, run
from measure.waveform import read


def double_injection(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"tv holds {tv.shape} points and ti {ti.shape}")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, T):
    """Crossover frequency and phase margin in degrees of the loop gain T."""
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if (f <= 0).any():
        raise MeasureError("frequencies must be positive")

    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(T))
    if not magnitude[0] > 0:
        raise MeasureError(f"|T| is {magnitude[0]:.2f} dB at {f[0]:g} Hz, not above 1")
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not len(falls):
        raise MeasureError(f"|T| stays above 1 up to {f[-1]:g} Hz")

    # Interpolate both magnitude and phase in log f.
    index = int(falls[0])
    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_f = np.log10(f)
    crossover = 10 ** (log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
    phase = np.degrees(np.unwrap(np.angle(T)))
    at_crossover = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(crossover), float(180.0 + at_crossover)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.loop", description="Phase margin by double injection, smallest over the files.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--name", required=True)
    parser.add_argument("--tv", default="tv", help="complex voltage-injection ratio")
    parser.add_argument("--ti", default="ti", help="complex current-injection ratio")
    args = parser.parse_args(argv)

    results = []
    for file in args.files:
        data = read(locate(file), [args.tv, args.ti])
        tv, ti = data.complex(args.tv), data.complex(args.ti)
        try:
            results.append(phase_margin(data[data.scale], double_injection(tv, ti)))
        except MeasureError as error:
            raise MeasureError(f"{data.path}: {error}") from None

    worst = min(range(len(results)), key=lambda number: results[number][1])
    lines = [
        format_figure(args.name, results[worst][1]),
        format_figure(f"{args.name}_fc_mhz", results[worst][0] * 1e-6),
    ]
    for number, (crossover, margin) in enumerate(results, start=1):
        lines.append(format_figure(f"{args.name}_{number}", margin))
        lines.append(format_figure(f"{args.name}_{number}_fc_mhz", crossover * 1e-6))
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "measure.loop"))

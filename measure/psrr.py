import argparse
import math
import sys

import numpy as np

from measure import MeasureError, format_figure, locate, run
from measure.tone import amplitude
from measure.waveform import read

FLOOR_OUTPUT = 1e-12  # V, below this the output holds no ripple to measure
FLOOR_SUPPLY = 1e-9  # V, below this the bench applies no ripple


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.psrr", description="Supply ripple referred to the differential input.")
    parser.add_argument("file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--supply", required=True)
    parser.add_argument("--frequency", type=float, required=True, help="Hz")
    parser.add_argument("--gain", type=float, required=True, help="closed-loop gain")
    parser.add_argument("--from", dest="start", type=float, default=None, help="s, start of the fit")
    parser.add_argument("--name", default="psrr_db")
    parser.add_argument("--mode", default="", help="word added to the names of the amplitudes")
    args = parser.parse_args(argv)

    data = read(locate(args.file), [args.output, args.supply])
    t = data[data.scale]
    output = data.real(args.output)
    supply = data.real(args.supply)
    if args.start is not None:
        if not t[0] <= args.start < t[-1]:
            raise MeasureError(f"{data.path}: --from {args.start:g} s lies outside the record")
        keep = t > args.start
        output = np.concatenate([[np.interp(args.start, t, output)], output[keep]])
        supply = np.concatenate([[np.interp(args.start, t, supply)], supply[keep]])
        t = np.concatenate([[args.start], t[keep]])

    try:
        a_output, _ = amplitude(t, output, args.frequency)
        a_supply, _ = amplitude(t, supply, args.frequency)
    except MeasureError as error:
        raise MeasureError(f"{data.path}: {error}") from None
    if a_output < FLOOR_OUTPUT:
        raise MeasureError(
            f"{data.path}: output ripple of {a_output:.3e} V at {args.frequency:g} Hz is below "
            f"{FLOOR_OUTPUT:g} V, a matched circuit gives no figure")
    if a_supply < FLOOR_SUPPLY:
        raise MeasureError(f"{data.path}: supply column '{args.supply}' carries no ripple at {args.frequency:g} Hz")

    mode = f"_{args.mode}" if args.mode else ""
    return [
        format_figure(args.name, 20 * math.log10(args.gain * a_supply / a_output)),
        format_figure(f"a_out{mode}_uv", a_output * 1e6),
        format_figure(f"a_supply{mode}_mv", a_supply * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(run(main, "measure.psrr"))

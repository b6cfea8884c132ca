import argparse
import sys

import numpy as np

from measure import MeasureError, format_figure, locate, run
from measure.settling import crossings, pulses
from measure.waveform import read


def slew_rate(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:e} to {stop:e} s lies outside the record")

    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    step = values[-1] - values[0]
    if step == 0:
        raise MeasureError(f"no step between {start:e} and {stop:e} s")

    # A kick against the step at the edge is passed over by looking for crossings in its direction.
    rising = step > 0
    low = crossings(times, values, values[0] + 0.2 * step, rising)
    if not len(low):
        raise MeasureError("output never crosses 20% of the step")
    high = crossings(times, values, values[0] + 0.8 * step, rising)
    high = high[high > low[0]]
    if not len(high):
        raise MeasureError("output never crosses 80% of the step")
    return float(0.6 * step / (high[0] - low[0]))


def last_pulse_slew(path, output, phase):
    data = read(path, [output, phase])
    t = data[data.scale]
    y, clock = data.real(output), data.real(phase)
    try:
        found = pulses(t, clock)
        if not len(found):
            raise MeasureError(f"no whole pulse in column '{phase}'")
        rise, fall = found[-1]
        return slew_rate(t, y, rise, fall)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.slew", description="Slew rate in the last P2 pulse, with and without the boost.")
    parser.add_argument("boosted", metavar="FILE_BOOSTED")
    parser.add_argument("plain", metavar="FILE_PLAIN")
    parser.add_argument("--output", required=True)
    parser.add_argument("--phase", required=True)
    args = parser.parse_args(argv)

    boosted = abs(last_pulse_slew(locate(args.boosted), args.output, args.phase))
    plain = abs(last_pulse_slew(locate(args.plain), args.output, args.phase))
    return [
        format_figure("sr_boost_vus", boosted * 1e-6),
        format_figure("sr_plain_vus", plain * 1e-6),
        format_figure("boost_ratio", boosted / plain),
    ]


if __name__ == "__main__":
    sys.exit(run(main, "measure.slew"))

import argparse
import sys

import numpy as np

from measure import MeasureError, NotSettled, format_figure, locate, run
from measure.samples import held_values, time_to_valid
from measure.settling import CAPTURE, crossings, threshold
from measure.waveform import read

SUPPLY_START = 0.1  # fraction of the final supply that marks the start
CONFIRM = 3  # valid samples in a row that show a start


def supply_start(t, supply):
    final = supply[-1]
    if not final > 0:
        raise MeasureError(f"supply ends at {final:g} V")
    level = SUPPLY_START * final
    if supply[0] >= level:
        raise MeasureError(f"supply starts at {supply[0]:g} V, already at {SUPPLY_START:.0%} of its final value")
    return float(crossings(t, supply, level, rising=True)[0])


def mode_change(t, mode):
    level = threshold(mode, "mode")
    changes = np.sort(np.concatenate([crossings(t, mode, level, True), crossings(t, mode, level, False)]))
    if len(changes) != 1:
        raise MeasureError(f"mode column changes {len(changes)} times, once is expected")
    return float(changes[0])


def first_valid(times, errors, bands, what):
    """Time of the first sample from which every later one, at least CONFIRM of them, lies within its band."""
    try:
        first = time_to_valid(times, errors, 0.0, bands)
    except NotSettled:
        first = None
    if first is None or np.count_nonzero(times >= first) < CONFIRM:
        raise MeasureError(f"no sample is valid from some point on {what}, {CONFIRM} in a row at least; "
                           f"the last is {abs(errors[-1]) * 1e3:.3g} mV from twice its input")
    return first


def measure(t, output, phase, supply, signal, gain, tol, mode=None, latest=None):
    """Start-up time and mode-change time (or None) in seconds.

    A sample is valid when it lies within tol of gain times the input, relative to that value.
    """
    edges, values = held_values(t, output, t, phase)
    expected = gain * np.interp(edges - CAPTURE, t, np.asarray(signal, dtype=float))
    if not np.all(np.abs(expected) > 0):
        raise MeasureError("the input is 0 V at a sample, so no sample can be judged against it")
    errors = values - expected
    bands = tol * np.abs(expected)

    start = supply_start(t, supply)
    change = mode_change(t, mode) if mode is not None else None
    if change is not None:
        if change <= start:
            raise MeasureError("mode changes before the supply comes up")
        if latest is not None and change - start < latest:
            raise MeasureError(f"mode changes {(change - start) * 1e6:.3g} us after the supply comes up, "
                               f"before the longest start-up of {latest * 1e6:.3g} us")

    early = (edges > start) & (edges < change) if change is not None else edges > start
    if not early.any():
        raise MeasureError("no sample after the supply comes up")
    t_start = first_valid(edges[early], errors[early], bands[early],
                          "before the mode change" if change is not None else "after the supply comes up") - start

    t_mode = None
    if change is not None:
        late = edges > change
        if not late.any():
            raise MeasureError("no sample after the mode change")
        t_mode = first_valid(edges[late], errors[late], bands[late], "after the mode change") - change
    return t_start, t_mode


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.startup", description="Time from the supply ramp to the first of the valid samples.")
    parser.add_argument("file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--phase", required=True, help="logic column whose falling edges are the samples")
    parser.add_argument("--supply", required=True)
    parser.add_argument("--input", required=True, help="differential input column")
    parser.add_argument("--gain", type=float, default=2.0)
    parser.add_argument("--tol", type=float, default=1e-3, help="band around gain times the input, relative")
    parser.add_argument("--mode", default=None, help="logic column that changes once, late in the run")
    parser.add_argument("--latest", type=float, default=None,
                        help="s, least time from the supply start to the mode change")
    parser.add_argument("--name", default="t_start_us")
    args = parser.parse_args(argv)

    columns = [args.output, args.phase, args.supply, args.input] + ([args.mode] if args.mode else [])
    data = read(locate(args.file), columns)
    mode = data.real(args.mode) if args.mode else None
    try:
        t_start, t_mode = measure(data[data.scale], data.real(args.output), data.real(args.phase),
                                  data.real(args.supply), data.real(args.input), args.gain, args.tol,
                                  mode, args.latest)
    except MeasureError as error:
        raise MeasureError(f"{data.path}: {error}") from None

    lines = [format_figure(args.name, t_start * 1e6)]
    if t_mode is not None:
        lines.append(format_figure("t_mode_us", t_mode * 1e6))
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "measure.startup"))

import argparse
import sys

import numpy as np

from measure import MeasureError, NotSettled, format_figure, locate, run
from measure.samples import held_values, time_to_valid
from measure.settling import crossings, threshold
from measure.waveform import read

SUPPLY_START = 0.1  # fraction of the final supply that marks the start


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


def measure(t, output, phase, supply, tol, mode=None):
    """Start-up time, mode-change time (or None) in seconds and the notes to print."""
    edges, values = held_values(t, output, t, phase)
    final = values[-1]
    start = supply_start(t, supply)
    change = mode_change(t, mode) if mode is not None else None
    if change is not None and change <= start:
        raise MeasureError("mode changes before the supply comes up")

    notes = []
    early = (edges > start) & (edges < change) if change is not None else edges > start
    if not early.any():
        raise MeasureError("no sample after the supply comes up")
    # Before a mode change the output settles to its own level, which may differ from the new mode's.
    settled = values[early][-1] if change is not None else final
    try:
        t_start = time_to_valid(edges[early], values[early], settled, tol) - start
    except NotSettled:
        t_start = float("nan")
        notes.append("note: not valid before the mode change")

    t_mode = None
    if change is not None:
        late = edges > change
        if not late.any():
            raise MeasureError("no sample after the mode change")
        t_mode = time_to_valid(edges[late], values[late], final, tol) - change
    return t_start, t_mode, notes


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.startup", description="Time from the supply ramp to the first valid sample.")
    parser.add_argument("file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--phase", required=True)
    parser.add_argument("--supply", required=True)
    parser.add_argument("--tol", type=float, default=1e-3, help="V, band around the last sample")
    parser.add_argument("--mode", default=None, help="logic column that changes once, late in the run")
    parser.add_argument("--name", default="t_start_us")
    args = parser.parse_args(argv)

    columns = [args.output, args.phase, args.supply] + ([args.mode] if args.mode else [])
    data = read(locate(args.file), columns)
    output, phase, supply = data.real(args.output), data.real(args.phase), data.real(args.supply)
    mode = data.real(args.mode) if args.mode else None
    try:
        t_start, t_mode, notes = measure(data[data.scale], output, phase, supply, args.tol, mode)
    except MeasureError as error:
        raise MeasureError(f"{data.path}: {error}") from None

    lines = [format_figure(args.name, t_start * 1e6)]
    if t_mode is not None:
        lines.append(format_figure("t_mode_us", t_mode * 1e6))
    return lines + notes


if __name__ == "__main__":
    sys.exit(run(main, "measure.startup"))

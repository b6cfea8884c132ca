import argparse
import sys

import numpy as np

from measure import MeasureError, format_figure, locate, run
from measure.samples import held_values
from measure.settling import crossings, threshold
from measure.waveform import read


def sampled_inputs(t, signal, sample_t, sample_phase, captures):
    """The input each captured sample holds: its value at the last fall of the sampling phase before it."""
    falls = crossings(sample_t, sample_phase, threshold(sample_phase, "sampling phase"), rising=False)
    inputs = []
    for capture in captures:
        before = falls[falls < capture]
        if not len(before):
            raise MeasureError(f"no sampling edge before the sample read at {capture:e} s")
        inputs.append(float(np.interp(before[-1], t, signal)))
    return np.array(inputs)


def samples_to_valid(values, inputs, gain, tol, limit):
    """Samples after each over-range one until every later sample is valid, the worst of them.

    A sample is over-range where its input exceeds limit, and valid where it lies within tol of gain
    times its input, relative to that value. The samples up to the next over-range one count.
    """
    values = np.asarray(values, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    over = np.abs(inputs) > limit
    if not over.any():
        raise MeasureError(f"no sample has an input beyond {limit:g} V")
    expected = gain * inputs
    valid = np.abs(values - expected) <= tol * np.abs(expected)

    counts = []
    starts = np.flatnonzero(over)
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(values)
        after = valid[start + 1:stop]
        if not len(after) or not after[-1]:
            raise MeasureError(f"the samples after the over-range sample {start} never become valid")
        invalid = np.flatnonzero(~after)
        counts.append(int(invalid[-1]) + 1 if len(invalid) else 0)
    return max(counts), len(starts)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.recovery", description="Samples from an over-range input to valid samples again.")
    parser.add_argument("file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--phase", required=True, help="logic column whose falling edges are the samples")
    parser.add_argument("--input", required=True, help="differential input column")
    parser.add_argument("--sampling", required=True, help="logic column whose falling edges sample the input")
    parser.add_argument("--gain", type=float, default=2.0)
    parser.add_argument("--tol", type=float, default=1e-3, help="band around gain times the input, relative")
    parser.add_argument("--range", dest="limit", type=float, default=0.5, help="V, largest input in range")
    parser.add_argument("--name", default="samples_to_valid")
    args = parser.parse_args(argv)

    data = read(locate(args.file), [args.output, args.phase, args.input, args.sampling])
    t = data[data.scale]
    try:
        captures, values = held_values(t, data.real(args.output), t, data.real(args.phase))
        inputs = sampled_inputs(t, data.real(args.input), t, data.real(args.sampling), captures)
        count, events = samples_to_valid(values, inputs, args.gain, args.tol, args.limit)
    except MeasureError as error:
        raise MeasureError(f"{data.path}: {error}") from None
    return [format_figure(args.name, count), format_figure("over_range_samples", events)]


if __name__ == "__main__":
    sys.exit(run(main, "measure.recovery"))

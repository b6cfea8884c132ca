import argparse
import math
import sys

from measure import MeasureError, format_figure, locate, run
from measure.settling import step_settling
from measure.waveform import read


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.settle",
        description="Settling time of the output in the last P2 pulse before a long one.")
    parser.add_argument("file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--phase", required=True)
    parser.add_argument("--tol", type=float, default=1e-3, help="fraction of the step")
    parser.add_argument("--fine-tol", type=float, default=1e-4, help="fraction of the step")
    parser.add_argument("--name", default="t_settle_ns")
    parser.add_argument("--fine-name", default="t_settle_fine_ns")
    args = parser.parse_args(argv)

    data = read(locate(args.file), [args.output, args.phase])
    output, phase = data.real(args.output), data.real(args.phase)
    try:
        step, (coarse, fine) = step_settling(data[data.scale], output, phase, [args.tol, args.fine_tol])
    except MeasureError as error:
        raise MeasureError(f"{data.path}: {error}") from None

    lines = [
        format_figure(args.name, coarse * 1e9),
        format_figure(args.fine_name, fine * 1e9),
        format_figure("step_v", step),
    ]
    if math.isnan(coarse) or math.isnan(fine):
        lines.append("note: not settled within P2")
    return lines


if __name__ == "__main__":
    sys.exit(run(main, "measure.settle"))

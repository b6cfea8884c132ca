import argparse
import math
import sys

import numpy as np

from measure import MeasureError, format_figure, locate, run
from measure.waveform import read

SIGN_LIMIT = 60.0  # deg, phase of a negative-feedback loop where its gain peaks, either side of 0
FLOOR_DB = -40.0  # a loop that never reaches this is not reached by the injection


class NoCrossing(MeasureError):
    """The loop gain stays below 1 at every frequency, so the loop has no crossover."""


class WrongSign(MeasureError):
    """The phase where the loop gain peaks is not that of negative feedback."""


def double_injection(tv, ti):
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"tv holds {tv.shape} points and ti {ti.shape}")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, T):
    """Crossover frequency and phase margin in degrees, the smallest over every unity crossing of T."""
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if (f <= 0).any():
        raise MeasureError("frequencies must be positive")

    # CROSSINGS
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(T))
    peak = float(np.max(magnitude))
    if not peak > FLOOR_DB:
        raise MeasureError(f"|T| peaks at {peak:.1f} dB, so the injection does not reach a loop")
    above = magnitude >= 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if not len(edges):
        if above[0]:
            raise MeasureError(f"|T| stays above 1 up to {f[-1]:g} Hz")
        # Below unity everywhere, the loop cannot encircle -1 whatever its sign, so it has no margin.
        raise NoCrossing(f"|T| stays below 1 at every frequency, peak {peak:.1f} dB")

    # SIGN
    # The closed loop is 1/(1 + T), so a negative-feedback loop has a phase near 0 degrees where its gain
    # peaks, and a loop of the wrong sign one near 180 degrees, which is refused rather than measured.
    # The peak is used rather than the lowest frequency, where the leakage of a held phase's capacitor
    # nodes adds lead.
    phase = np.degrees(np.unwrap(np.angle(T)))
    top = int(np.argmax(magnitude))
    at_peak = (phase[top] + 180.0) % 360.0 - 180.0
    if abs(at_peak) > SIGN_LIMIT:
        raise WrongSign(f"phase is {at_peak:.1f} deg at {f[top]:g} Hz, where |T| peaks, "
                        "not a negative-feedback loop")
    phase += at_peak - phase[top]

    # Interpolate both magnitude and phase in log f.
    log_f = np.log10(f)
    found = []
    for index in edges:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossover = 10 ** (log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
        at_crossover = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(crossover), float(180.0 + at_crossover)))
    return min(found, key=lambda crossing: crossing[1])


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.loop", description="Phase margin by double injection, smallest over the files.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--name", required=True)
    parser.add_argument("--tv", default="tv", help="complex voltage-injection ratio")
    parser.add_argument("--ti", default="ti", help="complex current-injection ratio")
    parser.add_argument("--held", default="held", help="1 where the bench accepted the held operating point")
    args = parser.parse_args(argv)

    results, failing, uncrossed = [], [], []
    for file in args.files:
        data = read(locate(file), [args.tv, args.ti, args.held])
        tv, ti = data.complex(args.tv), data.complex(args.ti)
        held = np.real(data[args.held])
        if not np.all((held == 0) | (held == 1)):
            raise MeasureError(f"{data.path}: column '{args.held}' holds other values than 0 and 1")
        if not held.all():
            failing.append(f"note: {file}: the held operating point was refused, so {args.name} is not a figure")
            results.append((math.nan, math.nan))
            continue
        try:
            results.append(phase_margin(data[data.scale], double_injection(tv, ti)))
        except NoCrossing as error:
            uncrossed.append(f"note: {file}: {error}, so it sets no margin")
            results.append((math.nan, math.nan))
        except WrongSign as error:
            failing.append(f"note: {file}: {error}, so {args.name} is not a figure")
            results.append((math.nan, math.nan))
        except MeasureError as error:
            raise MeasureError(f"{data.path}: {error}") from None

    # A refused operating point or a loop of the wrong sign is a failing figure, so the worst margin is
    # then nan, and the bench's other margins still stand on their own files.
    crossed = [result for result in results if not math.isnan(result[1])]
    if failing:
        worst = (math.nan, math.nan)
    elif not crossed:
        raise MeasureError("no loop gain of the files crosses 1, so no margin is measured")
    else:
        worst = min(crossed, key=lambda result: result[1])
    lines = [
        format_figure(args.name, worst[1]),
        format_figure(f"{args.name}_fc_mhz", worst[0] * 1e-6),
    ]
    for number, (crossover, margin) in enumerate(results, start=1):
        lines.append(format_figure(f"{args.name}_{number}", margin))
        lines.append(format_figure(f"{args.name}_{number}_fc_mhz", crossover * 1e-6))
    return lines + failing + uncrossed


if __name__ == "__main__":
    sys.exit(run(main, "measure.loop"))

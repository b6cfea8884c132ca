import numpy as np

from measure import MeasureError, NotSettled

CAPTURE = 5e-9  # a sample is read this long before P2 falls, where the capture strobe falls
LONG_PULSE = 3.0  # the settled pulse is at least this many times the measured one


# EDGES
def crossings(t, v, level, rising=True):
    t = np.asarray(t, dtype=float)
    offset = np.asarray(v, dtype=float) - level

    # A sample exactly on the level counts as above it, so every rise pairs with one fall.
    above = offset >= 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = offset[index] / (offset[index] - offset[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def threshold(v, what="phase"):
    low, high = float(np.min(v)), float(np.max(v))
    if not high > low:
        raise MeasureError(f"{what} column never switches")
    return 0.5 * (low + high)


def pulses(t, phase):
    level = threshold(phase)
    rises = crossings(t, phase, level, rising=True)
    falls = crossings(t, phase, level, rising=False)

    # Drop a pulse cut by either end of the record.
    falls = falls[falls > rises[0]] if len(rises) else falls[:0]
    count = min(len(rises), len(falls))
    return np.column_stack([rises[:count], falls[:count]])


# SETTLING
def settling_time(t, y, start, stop, final, tol):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:e} to {stop:e} s lies outside the record")
    if not tol > 0:
        raise MeasureError("tolerance must be positive")

    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    outside = np.abs(values - final) > tol

    if outside[-1]:
        raise NotSettled(f"{abs(values[-1] - final):.3e} V from the final value at {stop:e} s, "
                         f"tolerance {tol:.3e} V")
    if not outside.any():
        return 0.0

    # Leave the band through the edge on the side of the last outside point.
    last = int(np.flatnonzero(outside)[-1])
    edge = final + np.copysign(tol, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def step_settling(t, y, phase, tolerances):
    """Step and settling times, nan where unsettled, of the next-to-last pulse against the last, long one."""
    found = pulses(t, phase)
    if len(found) < 2:
        raise MeasureError(f"{len(found)} whole phase pulses, at least 2 are needed")

    (rise, fall), (last_rise, last_fall) = found[-2], found[-1]
    if last_fall - last_rise < LONG_PULSE * (fall - rise):
        raise MeasureError(
            f"last phase pulse lasts {(last_fall - last_rise) * 1e9:.4g} ns, not {LONG_PULSE:g} times "
            f"the {(fall - rise) * 1e9:.4g} ns of the one before it")

    final = float(np.interp(last_fall - CAPTURE, t, y))
    step = final - float(np.interp(rise, t, y))
    if abs(step) < 1e-6:
        raise MeasureError(f"output step of {step:.3e} V is too small to measure")

    # Judge the measured pulse up to the capture instant, where the settled one is read too.
    times = []
    for tolerance in tolerances:
        try:
            times.append(settling_time(t, y, rise, fall - CAPTURE, final, tolerance * abs(step)))
        except NotSettled:
            times.append(float("nan"))
    return step, times

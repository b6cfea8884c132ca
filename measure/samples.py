import numpy as np

from measure import MeasureError, NotSettled
from measure.settling import CAPTURE, crossings, threshold


def held_values(t, y, phase_t, phase_v, before=CAPTURE):
    """Falling phase edges and the value of y just ahead of each."""
    t = np.asarray(t, dtype=float)
    edges = crossings(phase_t, phase_v, threshold(phase_v), rising=False)
    edges = edges[edges - before >= t[0]]
    return edges, np.interp(edges - before, t, np.asarray(y, dtype=float))


def time_to_valid(times, values, final, tol):
    """Time of the first sample from which every later one lies within tol, a number or one per sample."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise MeasureError("no samples")
    tol = np.broadcast_to(np.asarray(tol, dtype=float), values.shape)

    outside = np.abs(values - final) > tol
    if outside[-1]:
        raise NotSettled(f"last sample at {times[-1]:e} s is {abs(values[-1] - final):.3e} V "
                         f"from {final:.6g} V, tolerance {tol[-1]:.3e} V")
    if not outside.any():
        return float(times[0])
    return float(times[np.flatnonzero(outside)[-1] + 1])

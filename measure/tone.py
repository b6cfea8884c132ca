import numpy as np

from measure import MeasureError

POINTS_PER_PERIOD = 256


def amplitude(t, y, frequency, periods=None):
    """Amplitude and phase in radians of y = A cos(2 pi f t + phase) + offset + drift."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not frequency > 0:
        raise MeasureError("tone frequency must be positive")

    period = 1.0 / frequency
    available = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if available < 1:
        raise MeasureError(f"record of {t[-1] - t[0]:.3e} s holds less than one period of {frequency:g} Hz")
    if periods is None:
        periods = available
    elif not 1 <= periods <= available:
        raise MeasureError(f"{periods} periods asked, the record holds {available}")

    # Resample onto a uniform grid so that the simulator's uneven steps weigh evenly.
    count = periods * POINTS_PER_PERIOD
    grid = t[-1] - periods * period + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, t, y)

    angle = 2 * np.pi * frequency * grid
    drift = (grid - grid.mean()) / (periods * period)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count), drift])
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine))

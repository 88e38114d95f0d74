"""Target response and frequency-scale fit against it."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize_scalar

# target, s normalised to 2 pi F_EDGE
F_EDGE = 1e6
TARGET_NUMERATOR = (0.01321, 0.0, 0.1037, 0.0, 0.1739)
TARGET_DENOMINATOR = (1.0, 0.9287, 1.7726, 1.0557, 0.6917, 0.1739)

SCALE_RANGE = (0.5, 2.0)
SCALE_GRID_POINTS = 1001
# a best grid point this close to either end of the range may stand for a minimum beyond it
EDGE_STEPS = 2
MIN_READINGS = 5
DEVIATION_START = 10e3

# readings below this are left out of fits, because a real stopband (feedthrough, noise floor)
# does not follow the target's notches and a fit in dB would chase them
FIT_FLOOR_DB = -30.0


class ScaleFit(NamedTuple):
    scale: float
    gain_db: float
    max_residual_db: float
    rms_residual_db: float
    inside_range: bool


def target_response(f_hz, scale=1.0):
    """Complex T(j f / (scale x 1 MHz))."""
    s = 1j * np.asarray(f_hz, dtype=float) / (scale * F_EDGE)
    return np.polyval(TARGET_NUMERATOR, s) / np.polyval(TARGET_DENOMINATOR, s)


def target_db(f_hz, scale=1.0):
    magnitude = np.abs(target_response(f_hz, scale))
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


def scale_error_pct(scale):
    return 100.0 * (scale - 1.0)


def checked_readings(f_hz, gain_db, minimum=1):
    """Readings as float arrays, or ValueError if they cannot be used."""
    f_hz = np.asarray(f_hz, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != gain_db.shape:
        raise ValueError("frequencies and gains must be one-dimensional and of equal length")
    if len(f_hz) < minimum:
        raise ValueError(f"{len(f_hz)} readings, at least {minimum} needed")
    if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(gain_db))):
        raise ValueError("readings hold a NaN or infinite value")
    if np.any(f_hz <= 0):
        raise ValueError("readings hold a frequency that is not positive")
    if len(np.unique(f_hz)) != len(f_hz):
        raise ValueError("readings hold a frequency twice")
    return f_hz, gain_db


def scale_grid():
    return np.geomspace(*SCALE_RANGE, SCALE_GRID_POINTS)


def fit_residuals(f_hz, gain_db, scale, fit_gain):
    residuals = gain_db - target_db(f_hz, scale)
    gain = float(np.mean(residuals)) if fit_gain else 0.0
    return residuals - gain, gain


def fit_scale(f_hz, gain_db, fit_gain=False):
    """Least-squares fit in dB of the frequency scale s (and a flat gain if fit_gain).

    The passband ripple gives the cost local minima in s, so we search a log grid over
    SCALE_RANGE first and then refine between the best point's neighbours. inside_range is
    false when the best grid point lies within EDGE_STEPS of either end.
    """
    f_hz, gain_db = checked_readings(f_hz, gain_db, MIN_READINGS)

    def cost(scale):
        residuals, _ = fit_residuals(f_hz, gain_db, scale, fit_gain)
        return float(np.sum(residuals**2))

    grid = scale_grid()
    best = int(np.argmin([cost(scale) for scale in grid]))
    inside = EDGE_STEPS <= best <= len(grid) - 1 - EDGE_STEPS
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, len(grid) - 1)]
    refined = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-7})
    scale = float(refined.x) if refined.fun <= cost(grid[best]) else float(grid[best])

    residuals, gain = fit_residuals(f_hz, gain_db, scale, fit_gain)
    return ScaleFit(scale, gain, float(np.max(np.abs(residuals))), float(np.sqrt(np.mean(residuals**2))),
                    inside)


def deviation_db(f_hz, gain_db, scale):
    """Largest |gain - |T| in dB| at the given scale, from 10 kHz to max(1 MHz, scale x 1 MHz)."""
    f_hz, gain_db = checked_readings(f_hz, gain_db)
    top = max(F_EDGE, scale * F_EDGE) * (1 + 1e-9)
    inside = (f_hz >= DEVIATION_START * (1 - 1e-9)) & (f_hz <= top)
    if not np.any(inside):
        raise ValueError("no readings between 10 kHz and the band edge")
    return float(np.max(np.abs(gain_db[inside] - target_db(f_hz[inside], scale))))


def above_floor(f_hz, gain_db, floor_db=FIT_FLOOR_DB):
    """The readings at or above floor_db, for a fit."""
    f_hz = np.asarray(f_hz, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    keep = ~(gain_db < floor_db)  # NaN stays, for the checks to reject
    return f_hz[keep], gain_db[keep]

# =============================================================================
# tracking.py : time constant of a settling step response
# =============================================================================

import numpy as np

from .waveform import MeasureError

# Residual band of the fit, as shares of the step. Above it the source edge
# and the switch's own lag still show; below it the simulator's tolerance.
FIT_FROM = 0.5
FIT_TO = 0.02
FIT_POINTS = 8
LOG_RESIDUAL_LIMIT = 0.05


def time_constant(time, value, start, final):
    """tau of value settling towards final after a step at start, in s.

    ln|final - value| is fitted to a straight line over the band in which the
    residual falls from FIT_FROM to FIT_TO of the step. A waveform that does
    not settle monotonically through that band, or that is not an
    exponential within LOG_RESIDUAL_LIMIT, fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < FIT_POINTS:
        raise MeasureError("a step response needs time and value of one length")
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the step")
    time, value = time[after], value[after]

    step = final - value[0]
    if abs(step) <= 0 or not np.isfinite(step):
        raise MeasureError("the value does not move after the step")
    residual = (final - value) / step
    inside = np.nonzero(residual < FIT_FROM)[0]
    if inside.size == 0:
        raise MeasureError(f"the residual never falls below {FIT_FROM} of the step")
    first = inside[0]
    below = np.nonzero(residual[first:] < FIT_TO)[0]
    if below.size == 0:
        raise MeasureError(f"the residual never falls below {FIT_TO} of the step")
    last = first + below[0]

    band = slice(first, last)
    if last - first < FIT_POINTS:
        raise MeasureError(f"{last - first} samples in the fit band, {FIT_POINTS} needed")
    if np.any(residual[band] <= 0):
        raise MeasureError("the value overshoots its final level inside the fit band")
    log_residual = np.log(residual[band])
    slope, intercept = np.polyfit(time[band], log_residual, 1)
    if slope >= 0:
        raise MeasureError("the residual does not decay")
    deviation = np.max(np.abs(log_residual - (intercept + slope * time[band])))
    if deviation > LOG_RESIDUAL_LIMIT:
        raise MeasureError(f"not an exponential: ln residual off the fit by {deviation:.3f}")
    return float(-1 / slope)

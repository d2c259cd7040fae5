# =============================================================================
# delay.py : comparator decision delays and regeneration fit
# =============================================================================

import numpy as np

from .waveform import MeasureError, crossings


def decision_delays(time, clock, q, qb, vdd):
    """Each rising clock edge to the first q or qb crossing of vdd/2 after it, in s.

    An edge with no output change before the next rising edge fails.
    """
    level = vdd / 2
    edges = crossings(time, clock, level, 1)
    if edges.size == 0:
        raise MeasureError("the clock never rises")
    outputs = np.sort(np.concatenate([crossings(time, q, level, 1), crossings(time, q, level, -1),
                                      crossings(time, qb, level, 1), crossings(time, qb, level, -1)]))
    delays = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < edges.size else time[-1]
        after = outputs[(outputs > edge) & (outputs < stop)]
        if after.size == 0:
            raise MeasureError(f"no decision after the clock edge at {edge:.4g} s")
        delays.append(after[0] - edge)
    return np.array(delays)


def fit_regeneration(dvin, delay, vx=None):
    """t0 and tau of delay = t0 + tau ln(vx / dvin), least squares.

    With vx given, t0 is the delay at dvin = vx; otherwise vx is 1 V.
    """
    dvin = np.asarray(dvin, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if dvin.shape != delay.shape or dvin.size < 3:
        raise MeasureError("a delay fit needs three or more points")
    if np.any(dvin <= 0) or not np.all(np.isfinite(delay)):
        raise MeasureError("inputs must be positive and delays finite")
    vx = 1.0 if vx is None else vx
    slope, intercept = np.polyfit(np.log(vx / dvin), delay, 1)
    if slope <= 0:
        raise MeasureError("the delay does not grow as the input shrinks")
    return float(intercept), float(slope)

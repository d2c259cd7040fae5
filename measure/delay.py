# =============================================================================
# delay.py : comparator decision delays and regeneration fit
# =============================================================================

import re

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


def read_delay_table(text, inputs_mv):
    """Delays (s) printed as delay_<N>mv_ns = value, one for each input in mV.

    Every input must appear exactly once with a positive finite delay, and
    no other delay may be printed.
    """
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*delay_(\w+?)mv_ns\s*=\s*(\S*)\s*$", line)
        if not match:
            continue
        name, word = match.groups()
        if not name.isdigit() or int(name) not in inputs_mv:
            raise MeasureError(f"unexpected delay line: {line.strip()}")
        if int(name) in found:
            raise MeasureError(f"the delay at {name} mV is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"unparsed delay line: {line.strip()}") from None
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the delay at {name} mV is not a positive number")
        found[int(name)] = value * 1e-9
    missing = sorted(set(inputs_mv) - set(found))
    if missing:
        raise MeasureError(f"no delay at {', '.join(str(value) for value in missing)} mV")
    return found


def fit_polarities(delays, rising_mv, vx=1.0):
    """(t0, tau) of q rising and of q falling, each from its own decisions."""
    fits = {}
    for polarity in ("rise", "fall"):
        inputs = sorted(mv for mv in delays if (mv in rising_mv) == (polarity == "rise"))
        fits[polarity] = fit_regeneration(np.array(inputs) * 1e-3, [delays[mv] for mv in inputs], vx)
    return fits


def slower(fits, dvin, vx=1.0):
    """The polarity whose fitted delay at dvin is the longer."""
    delay = {polarity: t0 + tau * np.log(vx / dvin) for polarity, (t0, tau) in fits.items()}
    return max(delay, key=delay.get)

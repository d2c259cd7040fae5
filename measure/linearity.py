# =============================================================================
# linearity.py : DNL and INL from a slow ramp's codes
# =============================================================================
# Each code's share of a uniform ramp is its width. The end codes are open
# and dropped, and INL is taken against the line through the first and last
# transitions.

import numpy as np

from .waveform import MeasureError


class RampRangeError(MeasureError):
    """The ramp's codes stop short of an end code."""

    def __init__(self, lowest, highest):
        super().__init__(f"the ramp runs from code {lowest} to {highest}, not from the lowest code to the highest")
        self.lowest, self.highest = lowest, highest


def ramp_linearity(codes, bits=10, least_hits=8):
    """(dnl, inl), in LSB, for codes 1 to 2^bits - 2 and transitions 1 to 2^bits - 1.

    A code that never occurs has a DNL of -1.
    """
    codes = np.asarray(codes)
    top = 2**bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasureError("a code is not a whole number")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > top:
        raise MeasureError(f"a code lies outside 0 to {top}")
    if codes[0] != 0 or codes[-1] != top:
        raise RampRangeError(int(codes.min()), int(codes.max()))
    hits = np.bincount(codes, minlength=top + 1).astype(float)
    inner = hits[1:top]
    if inner.mean() < least_hits:
        raise MeasureError(f"{inner.mean():.1f} samples a code, {least_hits} or more needed")

    # transitions in units of the ramp step, then in LSB
    transitions = np.cumsum(hits)[:top]
    width = (transitions[-1] - transitions[0]) / (top - 1)
    dnl = inner / width - 1
    line = transitions[0] + width * np.arange(top)
    inl = (transitions - line) / width
    return dnl, inl


def worst(values):
    """Largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def ramp_ends(codes, start, stop, bits=10):
    """Inputs (V) of the first and last transitions of a ramp from start to stop, one step a code.

    Transition k lies half a step before the first sample that reaches code
    k. The codes must rise from the lowest code to the highest.
    """
    codes = np.asarray(codes)
    top = 2**bits - 1
    if codes.ndim != 1 or codes.size < 2:
        raise MeasureError("no ramp")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasureError("the ramp must rise")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasureError("a code is not a whole number")
    if codes[0] != 0 or codes[-1] != top:
        raise RampRangeError(int(np.min(codes)), int(np.max(codes)))
    step = (stop - start) / (codes.size - 1)
    first = int(np.argmax(codes > 0))
    last = int(np.argmax(codes >= top))
    return start + (first - 0.5) * step, start + (last - 0.5) * step

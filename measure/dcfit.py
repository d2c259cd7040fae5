# =============================================================================
# dcfit.py : codes against ideal, offset and gain removed
# =============================================================================

import numpy as np

from .waveform import MeasureError

BITS = 10
FULL_SCALE = 2.4  # V differential, peak to peak


def lsb(full_scale=FULL_SCALE, bits=BITS):
    return full_scale / 2**bits


def ideal_code(vin, full_scale=FULL_SCALE, bits=BITS):
    """Offset-binary code of a differential input, code 0 at negative full scale."""
    code = np.floor(np.asarray(vin, dtype=float) / lsb(full_scale, bits)) + 2 ** (bits - 1)
    return np.clip(code, 0, 2**bits - 1)


def fit_error_lsb(vin, codes, full_scale=FULL_SCALE, bits=BITS):
    """Worst distance of each code from the line fitted through all, in LSB.

    The line is fitted to code against the input's ideal continuous code, so
    offset and gain are removed and what is left is the converter's own error.
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vin.shape != codes.shape or vin.size < 3:
        raise MeasureError("a DC fit needs three or more inputs, one code each")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(codes))):
        raise MeasureError("an input or a code is not finite")
    if np.ptp(vin) == 0:
        raise MeasureError("the inputs are all equal")
    ideal = vin / lsb(full_scale, bits) + 2 ** (bits - 1)
    gain, offset = np.polyfit(ideal, codes, 1)
    if gain <= 0:
        raise MeasureError("the codes do not rise with the input")
    return float(np.max(np.abs(codes - (gain * ideal + offset))))

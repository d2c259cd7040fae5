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
    gain, offset = fitted_line(vin, codes, full_scale, bits)
    ideal = vin / lsb(full_scale, bits) + 2 ** (bits - 1)
    return float(np.max(np.abs(codes - (gain * ideal + offset))))


def fitted_line(vin, codes, full_scale=FULL_SCALE, bits=BITS):
    """(gain, offset) of code against the inputs' ideal continuous code."""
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
    return gain, offset


def line_distance_lsb(vin, codes, other_vin, other_codes, full_scale=FULL_SCALE, bits=BITS):
    """Worst distance of the other codes from the line fitted through vin and codes, in LSB.

    A converter whose range falls short of full scale clips inputs near it,
    which then lie off the line that the inner inputs give.
    """
    gain, offset = fitted_line(vin, codes, full_scale, bits)
    other_vin = np.asarray(other_vin, dtype=float)
    other_codes = np.asarray(other_codes, dtype=float)
    if other_vin.shape != other_codes.shape or other_vin.size < 1:
        raise MeasureError("the other inputs need one code each")
    if not (np.all(np.isfinite(other_vin)) and np.all(np.isfinite(other_codes))):
        raise MeasureError("an input or a code is not finite")
    ideal = other_vin / lsb(full_scale, bits) + 2 ** (bits - 1)
    return float(np.max(np.abs(other_codes - (gain * ideal + offset))))

# =============================================================================
# test_dcfit.py : DC error after offset and gain removal
# =============================================================================

import numpy as np
import pytest

from measure.dcfit import fit_error_lsb, ideal_code, line_distance_lsb, lsb
from measure.waveform import MeasureError

INPUTS = np.array([-1.0, -0.6117, -0.5883, -0.0117, 0.0117, 0.5883, 0.6117, 1.0])


def test_lsb_is_2_34_mv():
    assert lsb() == pytest.approx(2.34375e-3)


def test_ideal_codes_fit_within_half_lsb():
    assert fit_error_lsb(INPUTS, ideal_code(INPUTS)) <= 0.6


def test_offset_and_gain_are_removed():
    codes = np.floor(0.97 * INPUTS / lsb() + 512 + 7)
    assert fit_error_lsb(INPUTS, codes) <= 0.6


@pytest.mark.parametrize("where", [2, 5])
def test_one_wrong_major_decision_is_seen(where):
    codes = ideal_code(INPUTS)
    codes[where] += 6
    assert fit_error_lsb(INPUTS, codes) > 3


def test_code_zero_at_negative_full_scale():
    assert ideal_code(-1.2) == 0
    assert ideal_code(1.2 - 1e-6) == 1023


@pytest.mark.parametrize("vin, codes", [
    (INPUTS[:2], ideal_code(INPUTS[:2])),
    (INPUTS, ideal_code(INPUTS)[:-1]),
    (np.zeros(8), np.arange(8)),
    (INPUTS, -ideal_code(INPUTS)),
    (INPUTS, np.where(INPUTS > 0, np.nan, 1.0)),
])
def test_unusable_input_fails(vin, codes):
    with pytest.raises(MeasureError):
        fit_error_lsb(vin, codes)


ENDS = np.array([-1.1895, 1.1895])


def test_ends_on_the_line_are_near_it():
    assert line_distance_lsb(INPUTS, ideal_code(INPUTS), ENDS, ideal_code(ENDS)) <= 1.0


def test_ends_of_a_scaled_converter_follow_its_line():
    def codes(vin):
        return np.floor(0.98 * vin / lsb() + 512 - 3)
    assert line_distance_lsb(INPUTS, codes(INPUTS), ENDS, codes(ENDS)) <= 1.0


@pytest.mark.parametrize("ends", [[0, 1023], [1023, 0]])
def test_clipped_ends_are_far_from_the_line(ends):
    # a range 1.7 % short: the inner codes follow a gain of 1.017 and both
    # ends clip, by about 5 LSB each way
    inner = np.floor(1.017 * INPUTS / lsb() + 512)
    vin = ENDS if ends[0] == 0 else ENDS[::-1]
    assert line_distance_lsb(INPUTS, inner, vin, np.array(ends, dtype=float)) > 3


@pytest.mark.parametrize("other_vin, other_codes", [
    (ENDS, ideal_code(ENDS)[:1]),
    (ENDS[:0], ideal_code(ENDS)[:0]),
    (ENDS, np.array([np.nan, 1019.0])),
])
def test_unusable_ends_fail(other_vin, other_codes):
    with pytest.raises(MeasureError):
        line_distance_lsb(INPUTS, ideal_code(INPUTS), other_vin, other_codes)

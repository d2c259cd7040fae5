# =============================================================================
# test_converter_post.py : top-plate residues before each decision
# =============================================================================

import numpy as np
import pytest

from measure.converter_post import CONVERSIONS, CYCLES, DECISIONS, residues
from measure.waveform import MeasureError

PERIOD = 1 / 70e6
VDD = 1.8


def table(conversions=CONVERSIONS):
    # sample high for the first two cycles of each conversion, valid a cycle
    # after the last decision, and a top-plate difference that is the
    # decision's number in millivolts
    time = np.arange(0, conversions * CYCLES * PERIOD, PERIOD / 40)
    phase = (time / PERIOD) % CYCLES
    sample = np.where(phase < 2, VDD, 0.0)
    valid = np.where((phase >= 12.5) & (phase < 13), VDD, 0.0)
    decision = np.clip(np.floor(phase - 2.5) + 1, 0, DECISIONS)
    difference = 1e-3 * decision
    return {"time": time, "v(xip.sample)": sample, "v(valid)": valid,
            "v(xip.xcore.topp)": 0.9 + difference / 2, "v(xip.xcore.topn)": 0.9 - difference / 2}


def test_each_decision_reads_its_own_cycle():
    found = residues(table(), VDD, PERIOD)
    assert found.shape == (CONVERSIONS, DECISIONS)
    assert np.allclose(found, 1e-3 * np.arange(DECISIONS)[None, :], atol=1e-9)


def test_a_missing_conversion_fails():
    short = table(CONVERSIONS - 2)
    with pytest.raises(MeasureError):
        residues(short, VDD, PERIOD)

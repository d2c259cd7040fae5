# =============================================================================
# test_tracking.py : tracking time constant fit and its post script
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import tracking_post
from measure.tracking import time_constant
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
TIME = np.arange(0, 60e-9, 10e-12)
START = 20e-9
HOLD = 50e-9


def settling(tau, initial, final, jump=0.0):
    """initial until START, then final minus an exponential residual after a jump."""
    residual = (1 - jump) * np.exp(-(TIME - START) / tau)
    return np.where(TIME < START, initial, final + (initial - final) * residual)


def test_known_time_constant():
    value = settling(1.23e-9, 1.45, 1.5)
    assert time_constant(TIME, value, START, 1.5) == pytest.approx(1.23e-9, rel=1e-3)


def test_factor_of_two_is_seen():
    single = time_constant(TIME, settling(1.23e-9, 1.45, 1.5), START, 1.5)
    double = time_constant(TIME, settling(2.46e-9, 1.45, 1.5), START, 1.5)
    assert double / single == pytest.approx(2, rel=1e-3)
    assert double > 1.5e-9 > single


def test_falling_step_gives_the_same_time_constant():
    value = settling(1.23e-9, 0.35, 0.3)
    assert time_constant(TIME, value, START, 0.3) == pytest.approx(1.23e-9, rel=1e-3)


def test_fast_jump_is_left_out_of_the_fit():
    value = settling(1.9e-9, 1.45, 1.5, jump=0.3)
    assert time_constant(TIME, value, START, 1.5) == pytest.approx(1.9e-9, rel=1e-3)


@pytest.mark.parametrize("value, final", [
    (np.where(TIME < START, 1.45, np.minimum(1.5, 1.45 + (TIME - START) * 1e7)), 1.5),
    (settling(1.23e-9, 1.45, 1.5) * (1 + 0.02 * np.sin(TIME * 2e9)), 1.5),
    (settling(1.23e-9, 1.45, 1.5), 1.6),
    (np.full(TIME.size, 1.5), 1.5),
])
def test_garbled_response_fails(value, final):
    with pytest.raises(MeasureError):
        time_constant(TIME, value, START, final)


def tracking_table(tau_p, tau_n):
    sample = np.where((TIME > 5e-9) & (TIME < HOLD), VDD, 0.0)
    source_p = np.where(TIME < START, 1.45, 1.5)
    source_n = np.where(TIME < START, 0.35, 0.3)
    return {"time": TIME, "v(sample)": sample, "v(srcp)": source_p, "v(srcn)": source_n,
            "v(xcore.topp)": settling(tau_p, 1.45, 1.5), "v(xcore.topn)": settling(tau_n, 0.35, 0.3)}


def test_each_side_is_fitted():
    table = tracking_table(1.3e-9, 1.1e-9)
    assert tracking_post.side_tau(table, "p", VDD) == pytest.approx(1.3e-9, rel=1e-3)
    assert tracking_post.side_tau(table, "n", VDD) == pytest.approx(1.1e-9, rel=1e-3)


@pytest.mark.parametrize("taus, expected", [
    ({"p": 1.3e-9, "n": 1.1e-9}, (1.3e-9, "p")),
    ({"p": 1.1e-9, "n": 1.3e-9}, (1.3e-9, "n")),
])
def test_worst_side_in_either_order(taus, expected):
    assert tracking_post.worst(taus) == expected


def test_missing_column_fails():
    table = tracking_table(1.3e-9, 1.1e-9)
    del table["v(xcore.topn)"]
    with pytest.raises(MeasureError):
        tracking_post.side_tau(table, "n", VDD)


def test_no_hold_after_the_step_fails():
    table = tracking_table(1.3e-9, 1.1e-9)
    table["v(sample)"] = np.where(TIME > 5e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        tracking_post.side_tau(table, "p", VDD)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError):
        tracking_post.main(tmp_path)
    with pytest.raises(MeasureError):
        read_table(CASES / "tracking_garbled.txt")

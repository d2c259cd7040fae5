# =============================================================================
# test_delay.py : decision delay extraction and regeneration fit
# =============================================================================

import numpy as np
import pytest

from measure.delay import decision_delays, fit_polarities, fit_regeneration, read_delay_table, slower
from measure.waveform import MeasureError

VDD = 1.8
PERIOD = 14.29e-9
HIGH = 5e-9  # unequal halves, so a falling-edge reference shows up
EDGE = 100e-12
TIME = np.arange(0, 4 * PERIOD, 5e-12)


def clock():
    phase = TIME % PERIOD
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - HIGH) / EDGE, 0, 1)
    return VDD * (rise - fall)


def outputs(delays):
    """q toggles at each rising clock edge plus its delay; qb is its complement."""
    q = np.zeros_like(TIME)
    state = 0.0
    for index, delay in enumerate(delays):
        start = index * PERIOD + EDGE / 2 + delay
        state = VDD - state
        q = np.where(TIME >= start, state, q)
    ramp = np.convolve(q, np.ones(10) / 10, mode="same")
    ramp[:10] = q[:10]
    return ramp, VDD - ramp


def test_known_delays_are_recovered():
    known = [0.8e-9, 1.1e-9, 0.6e-9, 1.3e-9]
    q, qb = outputs(known)
    measured = decision_delays(TIME, clock(), q, qb, VDD)
    assert measured == pytest.approx(known, abs=30e-12)


def test_worst_delay_in_either_order():
    for known in ([0.7e-9, 1.2e-9, 0.7e-9, 0.7e-9], [1.2e-9, 0.7e-9, 0.7e-9, 0.7e-9]):
        q, qb = outputs(known)
        assert decision_delays(TIME, clock(), q, qb, VDD).max() == pytest.approx(1.2e-9, abs=30e-12)


def test_missing_decision_fails():
    q, qb = outputs([0.8e-9, 0.8e-9, 0.8e-9])
    with pytest.raises(MeasureError):
        decision_delays(TIME, clock(), q, qb, VDD)


def test_regeneration_fit():
    dvin = np.array([1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3])
    t0, tau = 0.35e-9, 60e-12
    delay = t0 + tau * np.log(0.9 / dvin)
    fitted_t0, fitted_tau = fit_regeneration(dvin, delay, vx=0.9)
    assert fitted_t0 == pytest.approx(t0, rel=1e-6)
    assert fitted_tau == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("dvin, delay", [
    ([1e-3, 2e-3], [1e-9, 0.9e-9]),
    ([1e-3, 0.0, 5e-3], [1e-9, 0.9e-9, 0.8e-9]),
    ([1e-3, 2e-3, 5e-3], [0.8e-9, 0.9e-9, 1e-9]),
])
def test_bad_fit_input_fails(dvin, delay):
    with pytest.raises(MeasureError):
        fit_regeneration(dvin, delay)


# ------------------------------------------------------------------------------
# Delay table of the comparator deck and a fit for each polarity
# ------------------------------------------------------------------------------

INPUTS_MV = [1, 2, 5, 10, 20, 50, 100, 200]
RISING_MV = [1, 5, 20, 100]


def delay_text(rise=(0.70e-9, 50e-12), fall=(0.82e-9, 56e-12)):
    lines = ["decision_ns = 1.2262700000e+00"]
    for mv in INPUTS_MV:
        t0, tau = rise if mv in RISING_MV else fall
        lines.append(f"delay_{mv}mv_ns = {1e9 * (t0 + tau * np.log(1 / (mv * 1e-3))):.10e}")
    return "\n".join(lines) + "\n"


def test_each_polarity_is_fitted_apart():
    fits = fit_polarities(read_delay_table(delay_text(), INPUTS_MV), RISING_MV)
    assert fits["rise"] == pytest.approx((0.70e-9, 50e-12), rel=1e-6)
    assert fits["fall"] == pytest.approx((0.82e-9, 56e-12), rel=1e-6)


def test_swapped_polarity_shows():
    table = read_delay_table(delay_text(), INPUTS_MV)
    swapped = fit_polarities(table, [2, 10, 50, 200])
    assert swapped["rise"] == pytest.approx((0.82e-9, 56e-12), rel=1e-6)


def test_slower_polarity_in_either_order():
    slow_fall = {"rise": (0.70e-9, 50e-12), "fall": (0.82e-9, 56e-12)}
    slow_rise = {"rise": (0.82e-9, 56e-12), "fall": (0.70e-9, 50e-12)}
    assert slower(slow_fall, 1e-3) == "fall"
    assert slower(slow_rise, 1e-3) == "rise"


@pytest.mark.parametrize("text", [
    "",
    delay_text().replace("delay_20mv_ns", "delay_20mv_ps"),
    delay_text().replace("delay_50mv_ns = ", "delay_50mv_ns = x"),
    delay_text() + "delay_5mv_ns = 1.0\n",
    delay_text() + "delay_7mv_ns = 1.0\n",
    delay_text().replace("delay_2mv_ns = ", "delay_2mv_ns = -"),
])
def test_garbled_or_missing_delay_table_fails(text):
    with pytest.raises(MeasureError):
        read_delay_table(text, INPUTS_MV)

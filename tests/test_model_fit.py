# =============================================================================
# test_model_fit.py : sampler fit, bit steps, mismatch and linearity
# =============================================================================

import numpy as np
import pytest

from measure import model_fit
from measure.harmonics import evaluate, fit_error, held_harmonics, sfdr_from_harmonics
from measure.linearity import RampRangeError, ramp_ends, ramp_linearity, worst
from measure.waveform import MeasureError

AMPLITUDE = 1.2
FREQUENCY = 2.421875e6
PERIOD = 200e-9
POINTS = 32


def sampler_samples(error, start=600e-9):
    """Input, slope and held value of 32 holds of the sampler run's sine."""
    instants = start + PERIOD * np.arange(POINTS)
    omega = 2 * np.pi * FREQUENCY
    value = AMPLITUDE * np.sin(omega * instants)
    slope = AMPLITUDE * omega * np.cos(omega * instants)
    u, v = value / AMPLITUDE, slope / (omega * AMPLITUDE)
    return instants, value, slope, value + error(u, v)


# ------------------------------------------------------------------------------
# Error against input and slope
# ------------------------------------------------------------------------------

def test_slope_error_keeps_its_sign():
    # 100 uV times the slope times u^2, as a held error that follows the edge
    _, value, slope, held = sampler_samples(lambda u, v: 1e-4 * v * u**2)
    static, moving, residual = fit_error(value, slope, held - value, AMPLITUDE, FREQUENCY, 9)
    assert residual < 1e-9
    assert moving[2] == pytest.approx(1e-4, rel=1e-6)
    assert np.abs(static).max() < 1e-9

    peak = 2 * np.pi * FREQUENCY * AMPLITUDE
    rising = evaluate(static, moving, 0.6, +peak, AMPLITUDE, FREQUENCY)
    falling = evaluate(static, moving, 0.6, -peak, AMPLITUDE, FREQUENCY)
    assert rising == pytest.approx(+1e-4 * 0.25, rel=1e-6)
    assert falling == pytest.approx(-1e-4 * 0.25, rel=1e-6)


def test_slope_error_keeps_its_harmonic():
    # v u^2 on a sine is (cos - cos 3)/4: the third harmonic is 25 uV
    _, value, slope, held = sampler_samples(lambda u, v: 1e-4 * v * u**2)
    static, moving, _ = fit_error(value, slope, held - value, AMPLITUDE, FREQUENCY, 9)
    amplitudes, phases = held_harmonics(static, moving, AMPLITUDE, FREQUENCY, 9)
    assert amplitudes[3] == pytest.approx(25e-6, rel=1e-4)
    assert sfdr_from_harmonics(amplitudes) == pytest.approx(20 * np.log10(1.2 / 25e-6), abs=0.01)

    _, value, slope, held = sampler_samples(lambda u, v: -1e-4 * v * u**2)
    static, moving, _ = fit_error(value, slope, held - value, AMPLITUDE, FREQUENCY, 9)
    _, flipped = held_harmonics(static, moving, AMPLITUDE, FREQUENCY, 9)
    assert abs((flipped[3] - phases[3] + 180) % 360 - 180) == pytest.approx(180, abs=0.01)


def test_static_cubic_gives_known_third_harmonic():
    # u^3 = (3 sin - sin 3)/4, so 1 mV of it is 250 uV of third harmonic
    _, value, slope, held = sampler_samples(lambda u, v: 1e-3 * u**3)
    static, moving, _ = fit_error(value, slope, held - value, AMPLITUDE, FREQUENCY, 7)
    assert static[3] == pytest.approx(1e-3, rel=1e-6)
    assert np.abs(moving).max() < 1e-9
    amplitudes, _ = held_harmonics(static, moving, AMPLITUDE, FREQUENCY, 7)
    assert amplitudes[3] == pytest.approx(250e-6, rel=1e-4)


@pytest.mark.parametrize("case", ["short", "nan", "order", "amplitude"])
def test_bad_fit_input_fails(case):
    _, value, slope, held = sampler_samples(lambda u, v: 1e-4 * u**3)
    error = held - value
    arguments = {"short": (value[:8], slope[:8], error[:8], AMPLITUDE, FREQUENCY, 9),
                 "nan": (value, slope, np.r_[error[:-1], np.nan], AMPLITUDE, FREQUENCY, 9),
                 "order": (value, slope, error, AMPLITUDE, FREQUENCY, 8),
                 "amplitude": (value, slope, error, 0.0, FREQUENCY, 9)}[case]
    with pytest.raises(MeasureError):
        fit_error(*arguments)


# ------------------------------------------------------------------------------
# Held record of the sampler run
# ------------------------------------------------------------------------------

def sampler_table(held, vdd=1.8, start=600e-9, jitter=None):
    """sample falls at start + k PERIOD; the top plates hold each value until the next fall."""
    time = np.arange(0, start + POINTS * PERIOD, 0.5e-9)
    phase = (time - start) % PERIOD
    sample = np.where((phase > PERIOD - 50e-9) | (time < start - 50e-9), vdd, 0.0)
    index = np.clip(np.floor((time - start) / PERIOD).astype(int), -1, POINTS - 1)
    difference = np.where(index >= 0, np.asarray(held)[np.maximum(index, 0)], 0.0)
    return {"time": time, "v(sample)": sample, "v(xcore.topp)": 0.9 + difference / 2,
            "v(xcore.topn)": 0.9 - difference / 2}


def test_held_record_reads_each_hold():
    held = 0.01 * np.arange(POINTS)
    instants, values = model_fit.held_record(sampler_table(held), 1.8, POINTS, 10e-9, PERIOD)
    assert values == pytest.approx(held, abs=1e-12)
    assert np.diff(instants) == pytest.approx(np.full(POINTS - 1, PERIOD))
    assert instants[0] == pytest.approx(600e-9, abs=0.5e-9)


def test_held_record_needs_every_hold():
    with pytest.raises(MeasureError):
        model_fit.held_record(sampler_table(np.zeros(POINTS)), 1.8, POINTS + 1, 10e-9, PERIOD)


def test_held_record_needs_a_periodic_clock():
    with pytest.raises(MeasureError):
        model_fit.held_record(sampler_table(np.zeros(POINTS)), 1.8, POINTS, 10e-9, 1.5 * PERIOD)


def test_odd_extension_gives_record_sfdr():
    # 15.5 cycles in 32 holds, third harmonic 70 dB down
    phase = 2 * np.pi * 15.5 * np.arange(POINTS) / POINTS + 0.4
    held = 1.2 * np.sin(phase) + 1.2 * 10 ** (-70 / 20) * np.sin(3 * phase + 1.0)
    assert model_fit.sampler_sfdr(held, 15) == pytest.approx(70, abs=0.01)
    doubled = 1.2 * np.sin(phase) + 2.4 * 10 ** (-70 / 20) * np.sin(3 * phase + 1.0)
    assert model_fit.sampler_sfdr(doubled, 15) == pytest.approx(70 - 6.02, abs=0.01)
    with pytest.raises(MeasureError):
        model_fit.sampler_sfdr(held, 14)


# ------------------------------------------------------------------------------
# Bit steps
# ------------------------------------------------------------------------------

FIRST, SLOT, ON = 10e-9, 30e-9, 15e-9


def steps_table(steps, drift=0.0):
    time = np.arange(0, FIRST + 9 * SLOT, 0.1e-9)
    difference = drift * time
    for order, bit in enumerate(range(8, -1, -1)):
        start = FIRST + SLOT * order
        difference = difference - np.where((time >= start) & (time < start + ON), steps[bit], 0.0)
    return {"time": time, "v(xcore.topp)": 0.9 + difference / 2, "v(xcore.topn)": 0.9 - difference / 2}


def test_bit_steps_are_recovered_under_drift():
    known = 2.3e-3 * 2.0 ** np.arange(9) * (1 + 0.001 * np.arange(9))
    measured = model_fit.bit_steps(steps_table(known, drift=100.0), FIRST, SLOT, ON)
    assert measured == pytest.approx(known, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("case", ["negative", "not binary"])
def test_bad_bit_steps_fail(case):
    known = 2.3e-3 * 2.0 ** np.arange(9)
    if case == "negative":
        known[4] = -known[4]
    else:
        known[7], known[6] = known[6], known[7]
    with pytest.raises(MeasureError):
        model_fit.bit_steps(steps_table(known), FIRST, SLOT, ON)


# ------------------------------------------------------------------------------
# Array capacitance and mismatch
# ------------------------------------------------------------------------------

UNIT = 9.245


def cdac_log(scale=None):
    scale = scale or {}
    lines = []
    for side in ("p", "n"):
        for bit in list(range(9)) + ["dum"]:
            units = 1 if bit == "dum" else 2**bit
            value = UNIT * units * scale.get(f"{side}{bit}", 1.0)
            lines.append(f"cap_{side}{bit}_ff = {value:.10e}")
    return "\n".join(lines) + "\n"


def test_capacitances_are_read():
    caps = model_fit.capacitances(cdac_log())
    assert caps["p"][8] == pytest.approx(256 * UNIT * 1e-15)
    assert caps["n"][9] == pytest.approx(UNIT * 1e-15)


@pytest.mark.parametrize("text", [
    cdac_log().replace("cap_n3_ff", "cap_n3_pf"),
    cdac_log().replace("cap_p0_ff = ", "cap_p0_ff = x"),
    cdac_log() + "cap_p5_ff = 1.0\n",
    cdac_log({"n4": -1.0}),
])
def test_garbled_capacitances_fail(text):
    with pytest.raises(MeasureError):
        model_fit.capacitances(text)


def test_step_ratio_of_one_larger_bit():
    nominal = model_fit.capacitances(cdac_log())
    drawn = model_fit.capacitances(cdac_log({"p7": 1.01}))
    ratios = model_fit.step_ratios(nominal, drawn)
    total = 512 + 128 * 0.01
    assert ratios[7] == pytest.approx((1.01 * 512 / total + 1) / 2, rel=1e-9)
    assert ratios[3] == pytest.approx((512 / total + 1) / 2, rel=1e-9)


def test_unit_sigma_of_scaled_draws():
    nominal = model_fit.capacitances(cdac_log())
    # every bit off by 0.2 % over sqrt(units), half up and half down
    draws = []
    for sign in (1, -1):
        scale = {}
        for side in ("p", "n"):
            for bit in list(range(9)) + ["dum"]:
                units = 1 if bit == "dum" else 2**bit
                scale[f"{side}{bit}"] = 1 + sign * 0.002 / np.sqrt(units)
        draws.append(model_fit.capacitances(cdac_log(scale)))
    assert model_fit.unit_sigma(nominal, draws) == pytest.approx(0.002, rel=1e-6)


def test_ktc_of_one_array():
    # 2 kT/C at 300 K over 4.7 pF is 42.0 uV rms
    assert model_fit.ktc_rms(4.7e-12, 26.85) == pytest.approx(41.98e-6, rel=1e-3)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figure_is_read_once():
    assert model_fit.figure("noise_mv = 3.2300000000e-01\n", "noise_mv") == pytest.approx(0.323)


@pytest.mark.parametrize("text", ["", "noise_mv = nan\n", "noise_mv = 1\nnoise_mv = 2\n", "noise_mv = 1.2.3\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(MeasureError):
        model_fit.figure(text, "noise_mv")


# ------------------------------------------------------------------------------
# Linearity from a ramp
# ------------------------------------------------------------------------------

def ramp_codes(edges, hits=16):
    """Codes of a ramp across the given transition levels (in LSB), `hits` samples an LSB."""
    levels = np.arange(-2, 1026, 1 / hits)
    return np.searchsorted(np.asarray(edges), levels, side="right")


IDEAL = np.arange(1, 1024, dtype=float)


def test_ideal_ramp_has_no_dnl():
    dnl, inl = ramp_linearity(ramp_codes(IDEAL))
    assert worst(dnl) < 1e-9
    assert worst(inl) < 1e-9


def test_wide_and_missing_codes():
    edges = IDEAL.copy()
    edges[300] += 0.5      # code 300 half an LSB wider, 301 half narrower
    edges[700] = edges[699]  # code 700 missing
    dnl, inl = ramp_linearity(ramp_codes(edges))
    assert dnl[299] == pytest.approx(0.5, abs=1e-9)
    assert dnl[300] == pytest.approx(-0.5, abs=1e-9)
    assert dnl[699] == pytest.approx(-1.0, abs=1e-9)
    assert inl[300] == pytest.approx(0.5, abs=0.01)


def test_worst_in_either_order():
    assert worst([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert worst([0.3, 0.4, -0.1]) == pytest.approx(0.4)


@pytest.mark.parametrize("case", ["short of the top", "out of range", "too few", "fraction"])
def test_bad_ramp_fails(case):
    codes = ramp_codes(IDEAL)
    if case == "short of the top":
        codes = codes[codes < 1000]
    elif case == "out of range":
        codes = np.r_[codes, 1024]
    elif case == "too few":
        codes = ramp_codes(IDEAL, hits=2)
    else:
        codes = codes + 0.5
    with pytest.raises(MeasureError):
        ramp_linearity(codes)


def test_ramp_short_of_the_top_names_its_range():
    codes = ramp_codes(IDEAL)
    with pytest.raises(RampRangeError) as raised:
        ramp_linearity(codes[codes < 1000])
    assert (raised.value.lowest, raised.value.highest) == (0, 999)


# ------------------------------------------------------------------------------
# End transitions of a ramp
# ------------------------------------------------------------------------------

def volt_ramp(low_end, high_end, start=-1.3, stop=1.3, points=20001):
    """Codes of a ramp over an ideal quantiser whose end transitions lie at the given inputs."""
    inputs = np.linspace(start, stop, points)
    width = (high_end - low_end) / 1022
    codes = np.clip(np.floor((inputs - low_end) / width) + 1, 0, 1023).astype(int)
    return codes, start, stop


@pytest.mark.parametrize("low_end, high_end", [(-1.1977, 1.1977), (-1.17, 1.19), (-1.23, 1.21)])
def test_ramp_ends_are_found_in_volts(low_end, high_end):
    codes, start, stop = volt_ramp(low_end, high_end)
    step = (stop - start) / (codes.size - 1)
    low, high = ramp_ends(codes, start, stop)
    assert low == pytest.approx(low_end, abs=step)
    assert high == pytest.approx(high_end, abs=step)


def test_ramp_ends_do_not_swap():
    codes, start, stop = volt_ramp(-1.22, 1.18)
    low, high = ramp_ends(codes, start, stop)
    assert low < -1.21 and 1.17 < high < 1.19


@pytest.mark.parametrize("case", ["clipped", "falling", "garbled", "empty"])
def test_bad_ramp_ends_fail(case):
    codes, start, stop = volt_ramp(-1.1977, 1.1977)
    if case == "clipped":
        codes = np.minimum(codes, 1020)
    elif case == "falling":
        start, stop = stop, start
    elif case == "garbled":
        codes = codes + 0.5
    else:
        codes = codes[:0]
    with pytest.raises(MeasureError):
        ramp_ends(codes, start, stop)

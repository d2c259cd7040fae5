# =============================================================================
# model_fit.py : block figures for the real-number model
# =============================================================================

import re

import numpy as np

from .spectrum import analyse
from .waveform import MeasureError, column, crossings, value_at

BITS = 9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def figure(text, name):
    """The one value printed as 'name = value' in a simulator log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {name} in the log, one expected")
    if not re.fullmatch(NUMBER, found[0]):
        raise MeasureError(f"{name} = {found[0]} is not a number")
    value = float(found[0])
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Sampler run
# ------------------------------------------------------------------------------

def held_record(table, vdd, samples, hold_delay, period):
    """Hold instants and the top-plate difference hold_delay after each.

    The last `samples` falls of sample are taken. Their interpolated
    crossings scatter by about 1 ps, which is 18 uV on a full-scale 2.4 MHz
    slope, so the instants are placed one clock period apart from their mean
    offset.
    """
    time = column(table, "time")
    falls = crossings(time, column(table, "v(sample)"), vdd / 2, -1)
    if falls.size < samples:
        raise MeasureError(f"{falls.size} hold edges, {samples} needed")
    falls = falls[-samples:]
    steps = period * np.arange(samples)
    instants = np.mean(falls - steps) + steps
    if np.max(np.abs(falls - instants)) > 0.01 * period:
        raise MeasureError("the hold edges are not one period apart")
    held = value_at(time, column(table, "v(xcore.topp)") - column(table, "v(xcore.topn)"), falls + hold_delay)
    return instants, held


def odd_extension(held):
    """The record followed by its negative.

    With M + 1/2 input cycles in the record, the second half of a record
    twice as long samples the opposite phases, and a differential sampler
    gives the negative of the first half there.
    """
    held = np.asarray(held, dtype=float)
    return np.concatenate([held, -held])


def sampler_sfdr(held, cycles):
    """SFDR (dB) of a record holding cycles + 1/2 input cycles, from its odd extension."""
    result = analyse(odd_extension(held))
    if result["bin"] != 2 * cycles + 1:
        raise MeasureError(f"the signal is in bin {result['bin']} of the extended record, not {2 * cycles + 1}")
    return result["sfdr_db"]


# ------------------------------------------------------------------------------
# Bit steps on sar_core
# ------------------------------------------------------------------------------

def bit_steps(table, first, slot, on, settle=1e-9):
    """Differential step of bits 8 to 0, indexed by bit, in V.

    Bit b is set at first + slot (8 - b) for `on`. Each step is taken from the
    level while set against the mean of the levels just before and after, so
    a slow drift of the held plates cancels.
    """
    time = column(table, "time")
    difference = column(table, "v(xcore.topp)") - column(table, "v(xcore.topn)")
    steps = np.zeros(BITS)
    for order, bit in enumerate(range(BITS - 1, -1, -1)):
        start = first + slot * order
        before, during, after = value_at(time, difference,
                                         [start - settle, start + on - settle, start + slot - settle])
        steps[bit] = (before + after) / 2 - during
    if np.any(steps <= 0):
        raise MeasureError("a bit step does not lower the top-plate difference")
    ratios = steps[1:] / steps[:-1]
    if np.any(np.abs(ratios - 2) > 0.2):
        raise MeasureError("the bit steps are not binary within 10 %")
    return steps


def top_load(table, rise, period, early, steps, slots=9):
    """Coefficient a (1/V) of the plates' charge, q = x + a |x| x, from bit 7 stepped twice.

    Bit 7 steps once from a difference near zero and once on plates that bit
    8 holds near -0.6 V. The first of five readings, one a period from the
    cmp_clk rise after the single-bit slots, comes before bit 8 is set, the
    third with bit 7 set as well and the last after both are parked again.
    """
    time = column(table, "time")
    difference = column(table, "v(xcore.topp)") - column(table, "v(xcore.topn)")
    instants = rise + (2 * slots + np.arange(5)) * period - early
    before, held, both, again, after = value_at(time, difference, instants)
    base = (before + after) / 2
    start = (held + again) / 2 - base
    end = both - base
    step = steps[7]
    if not (-1.2 * steps[8] < start < -0.8 * steps[8]) or abs(start - end - step) > 0.05 * step:
        raise MeasureError("bit 7 on the held plates does not step as the single-bit slots do")
    return ((start - end) - step) / (start ** 2 - end ** 2 + step ** 2)


# ------------------------------------------------------------------------------
# Array capacitance and mismatch
# ------------------------------------------------------------------------------

def capacitances(text):
    """Capacitance (F) of bits 0 to 8 and the dummy of each side, from the cdac deck's log."""
    sides = {}
    for side in ("p", "n"):
        names = [f"cap_{side}{bit}_ff" for bit in range(BITS)] + [f"cap_{side}dum_ff"]
        values = np.array([figure(text, name) for name in names]) * 1e-15
        if np.any(values <= 0):
            raise MeasureError(f"a capacitance of side {side} is not positive")
        sides[side] = values
    return sides


def step_ratios(nominal, drawn):
    """Factor on each bit's differential step for a mismatch draw.

    Each side's step is its bit's share of that side's whole array, so a
    draw scales it by the bit's own change over the array's change. The
    differential step takes the mean of the two sides.
    """
    factors = []
    for side in ("p", "n"):
        share = drawn[side][:BITS] / drawn[side].sum()
        nominal_share = nominal[side][:BITS] / nominal[side].sum()
        factors.append(share / nominal_share)
    return (factors[0] + factors[1]) / 2


def unit_sigma(nominal, draws):
    """Relative sigma of one unit, pooled over the bits of both sides of every draw.

    A bit of 2^b units scatters by the unit sigma over sqrt(2^b).
    """
    scaled = []
    for drawn in draws:
        for side in ("p", "n"):
            units = np.concatenate([2.0 ** np.arange(BITS), [1.0]])
            relative = drawn[side] / nominal[side] - 1
            scaled.append(relative * np.sqrt(units))
    scaled = np.concatenate(scaled)
    if scaled.size < 2:
        raise MeasureError("no draws")
    return float(np.sqrt(np.mean(scaled**2)))


def ktc_rms(capacitance, temperature_c):
    """Differential kT/C noise (V rms) of two arrays of the given capacitance each."""
    if capacitance <= 0:
        raise MeasureError("the array capacitance must be positive")
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance))

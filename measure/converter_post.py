# =============================================================================
# converter_post.py : codes, DC error, common mode and power of a run
# =============================================================================
# Reads conversions.txt written by bench/converter.sp in the run folder.

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.dcfit import fit_error_lsb, line_distance_lsb  # noqa: E402
from measure.waveform import MeasureError, run_post, column, crossings, read_table, value_at  # noqa: E402

CONVERSIONS = 10
FITTED = 8          # the eight inputs of the DC row; the last two lie near full scale
CYCLES = 14
DECISIONS = 10
BITS = 10
VINCM = 0.9

# Supply strap of each block in sar_core, and the links of its control pins
BUSES = ("set", "bitp", "bitn")
BLOCKS = {
    "comparator": ("@r.xip.xcore.rvdd_cmp", ["cmp_clk"]),
    "sampler":    ("@r.xip.xcore.rvdd_smp", ["sample"]),
    "drivers":    ("@r.xip.xcore.rvdd_drv", [f"{bus}{bit}" for bus in BUSES for bit in range(9)]),
}


def convert(table, vdd, period):
    time = column(table, "time")
    half = vdd / 2

    # ---------------------------------------------------------------------------
    # Codes, read half a cycle after valid rises
    # ---------------------------------------------------------------------------
    valid_rises = crossings(time, column(table, "v(valid)"), half, 1)
    if valid_rises.size != CONVERSIONS:
        raise MeasureError(f"{valid_rises.size} valid pulses, {CONVERSIONS} expected")
    bits = np.array([value_at(time, column(table, f"v(code{bit})"), valid_rises + period / 2) > half
                     for bit in range(BITS)])
    codes = (bits * (2 ** np.arange(BITS))[:, None]).sum(axis=0)

    # ---------------------------------------------------------------------------
    # Input held by each conversion, at the fall of sample
    # ---------------------------------------------------------------------------
    holds = crossings(time, column(table, "v(xip.sample)"), half, -1)
    holds = holds[holds < valid_rises[-1]]
    if holds.size != CONVERSIONS or np.any(holds > valid_rises):
        raise MeasureError(f"{holds.size} holds before the last code, {CONVERSIONS} expected, one a code")
    vin = value_at(time, column(table, "v(inp_src)") - column(table, "v(inn_src)"), holds)

    # ---------------------------------------------------------------------------
    # Top-plate common mode just before D8 is decided
    # ---------------------------------------------------------------------------
    # sample falls half a cycle before the D9 decision and the 256-unit step
    # follows on the next falling edge, so D8 is taken 1.5 cycles after it.
    before_d8 = holds[:FITTED] + 1.5 * period - 0.2e-9
    common = value_at(time, (column(table, "v(xip.xcore.topp)") + column(table, "v(xip.xcore.topn)")) / 2, before_d8)
    cm_error = np.max(np.abs(common - VINCM))

    # ---------------------------------------------------------------------------
    # Power over the eight whole conversions of the DC row, per block
    # ---------------------------------------------------------------------------
    start = holds[0] - 3.5 * period
    stop = start + FITTED * CYCLES * period
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 100:
        raise MeasureError("too few points in the power window")
    power, pins, cells = block_power(table, time, window)
    return vin, codes, cm_error, power, pins, cells


def residues(table, vdd, period):
    """Top-plate difference just before each decision, D9 first, one row a conversion."""
    time = column(table, "time")
    half = vdd / 2
    valid_rises = crossings(time, column(table, "v(valid)"), half, 1)
    holds = crossings(time, column(table, "v(xip.sample)"), half, -1)
    holds = holds[holds < valid_rises[-1]]
    if holds.size != CONVERSIONS:
        raise MeasureError(f"{holds.size} holds before the last code, {CONVERSIONS} expected")

    # D9 is taken half a cycle after the hold and each later bit a cycle on
    difference = column(table, "v(xip.xcore.topp)") - column(table, "v(xip.xcore.topn)")
    instants = holds[:, None] + (0.5 + np.arange(DECISIONS))[None, :] * period - 0.2e-9
    return np.array([value_at(time, difference, row) for row in instants])


def average(time, value):
    return np.trapezoid(value, time) / (time[-1] - time[0])


def block_power(table, time, window):
    """Average power of each block in watts, and the part of it drawn into its control pins.

    A block's figure holds its own vdd strap and the charge that the logic's
    cells drive into its control pins, counted as vdd times the current
    flowing into each pin while it is positive. Each reference pin counts
    with the magnitude of its average power, as vrefmid both sources and
    sinks charge.
    """
    t = time[window]
    vdd = column(table, "v(vdd)")[window]
    power = {}
    pins = {}
    for block, (strap, names) in BLOCKS.items():
        pins[block] = sum(average(t, vdd * np.maximum(column(table, f"@r.xip.rpin_{name}[i]")[window], 0))
                          for name in names)
        power[block] = average(t, vdd * column(table, f"{strap}[i]")[window]) + pins[block]
    power["references"] = sum(abs(average(t, -column(table, node)[window] * column(table, source)[window]))
                              for source, node in (("i(vvref)", "v(vref_src)"), ("i(vvrefm)", "v(vrefm_src)")))
    supply = average(t, -vdd * column(table, "i(vvdd)")[window])
    cells = supply - sum(average(t, vdd * column(table, f"{strap}[i]")[window]) for strap, _ in BLOCKS.values())
    return power, pins, cells


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    vin, codes, cm_error, power, pins, cells = convert(read_table(folder / "conversions.txt"), vdd, period)
    for index, (value, code) in enumerate(zip(vin, codes), 1):
        print(f"input {index}: {1e3 * value:9.3f} mV  code {int(code):4d}")
    print(f"dc_error_lsb = {fit_error_lsb(vin[:FITTED], codes[:FITTED]):.3f}")
    print(f"end_error_lsb = {line_distance_lsb(vin[:FITTED], codes[:FITTED], vin[FITTED:], codes[FITTED:]):.3f}")
    print(f"cm_error_mv = {1e3 * cm_error:.3f}")
    for block, watts in power.items():
        share = f", {1e6 * pins[block]:.2f} uW of it into its control pins" if block in pins else ""
        print(f"power of {block}: {1e6 * watts:.2f} uW{share}")
    print(f"the logic's cells on the pins drew {1e6 * cells:.2f} uW from vdd, pin charge included")
    for block in ("comparator", "sampler", "drivers", "references"):
        print(f"power_{block}_uw = {1e6 * power[block]:.2f}")
    print(f"pin_power_uw = {1e6 * sum(pins.values()):.2f}")
    decisions = DECISIONS * float(os.environ["SIGNOFF_FCLK"]) / CYCLES
    print(f"comparator_pj = {1e12 * power['comparator'] / decisions:.3f}")
    analog = sum(power.values())
    print(f"power_uw = {1e6 * analog:.2f}")


if __name__ == "__main__":
    run_post(main, "converter_post")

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

from measure.dcfit import fit_error_lsb  # noqa: E402
from measure.waveform import MeasureError, run_post, column, crossings, read_table, value_at  # noqa: E402

CONVERSIONS = 8
CYCLES = 14
BITS = 10
VINCM = 0.9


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
    holds = crossings(time, column(table, "v(sample)"), half, -1)
    holds = holds[holds < valid_rises[-1]]
    if holds.size != CONVERSIONS or np.any(holds > valid_rises):
        raise MeasureError(f"{holds.size} holds before the last code, {CONVERSIONS} expected, one a code")
    vin = value_at(time, column(table, "v(inp_src)") - column(table, "v(inn_src)"), holds)

    # ---------------------------------------------------------------------------
    # Top-plate common mode just before D8 is decided
    # ---------------------------------------------------------------------------
    # sample falls half a cycle before the D9 decision and the 256-unit step
    # follows on the next falling edge, so D8 is taken 1.5 cycles after it.
    before_d8 = holds + 1.5 * period - 0.2e-9
    common = value_at(time, (column(table, "v(xcore.topp)") + column(table, "v(xcore.topn)")) / 2, before_d8)
    cm_error = np.max(np.abs(common - VINCM))

    # ---------------------------------------------------------------------------
    # Power over the eight whole conversions
    # ---------------------------------------------------------------------------
    start = holds[0] - 3.5 * period
    stop = start + CONVERSIONS * CYCLES * period
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 100:
        raise MeasureError("too few points in the power window")
    power = 0.0
    for source, node in (("i(vvdda)", "v(vdda)"), ("i(vvref)", "v(vref_src)"), ("i(vvrefm)", "v(vrefm_src)")):
        delivered = -column(table, node)[window] * column(table, source)[window]
        power += abs(np.trapezoid(delivered, time[window]) / (time[window][-1] - time[window][0]))

    return vin, codes, cm_error, power


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    vin, codes, cm_error, power = convert(read_table(folder / "conversions.txt"), vdd, period)
    for index, (value, code) in enumerate(zip(vin, codes), 1):
        print(f"input {index}: {1e3 * value:9.3f} mV  code {int(code):4d}")
    print(f"dc_error_lsb = {fit_error_lsb(vin, codes):.3f}")
    print(f"cm_error_mv = {1e3 * cm_error:.3f}")
    print(f"power_uw = {1e6 * power:.2f}")


if __name__ == "__main__":
    run_post(main, "converter_post")

# =============================================================================
# tracking_post.py : sampler tracking time constant on both sides
# =============================================================================
# Reads tracking.txt written by bench/sampler_tracking.sp in the run folder
# and prints tau_p_ns, tau_n_ns and their worst, tracking_ns.

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.tracking import time_constant  # noqa: E402
from measure.waveform import MeasureError, column, crossings, read_table, run_post, value_at  # noqa: E402

SIDES = {"p": ("v(srcp)", "v(xcore.topp)"), "n": ("v(srcn)", "v(xcore.topn)")}
FINAL_BEFORE_HOLD = 1e-9  # the final level is read this long before sample falls


def step_time(time, source):
    """The one instant at which the source crosses halfway between its two levels."""
    middle = (source[0] + source[-1]) / 2
    direction = 1 if source[-1] > source[0] else -1
    edges = crossings(time, source, middle, direction)
    if edges.size != 1:
        raise MeasureError(f"{edges.size} source steps, 1 expected")
    return edges[0]


def side_tau(table, side, vdd):
    """Tracking time constant of one side, in s."""
    time = column(table, "time")
    source_name, plate_name = SIDES[side]
    start = step_time(time, column(table, source_name))
    holds = crossings(time, column(table, "v(sample)"), vdd / 2, -1)
    holds = holds[holds > start]
    if holds.size == 0:
        raise MeasureError("sample does not fall after the step")
    plate = column(table, plate_name)
    final = float(value_at(time, plate, holds[0] - FINAL_BEFORE_HOLD)[0])
    window = time <= holds[0] - FINAL_BEFORE_HOLD
    return time_constant(time[window], plate[window], start, final)


def worst(taus):
    """Largest time constant and its side."""
    side = max(taus, key=taus.get)
    return taus[side], side


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(folder / "tracking.txt")
    taus = {side: side_tau(table, side, vdd) for side in SIDES}
    for side, tau in taus.items():
        print(f"tau_{side}_ns = {tau * 1e9:.4f}")
    tau, side = worst(taus)
    if not np.isfinite(tau):
        raise MeasureError("the time constant is not finite")
    print(f"worst tracking time constant on side {side}")
    print(f"tracking_ns = {tau * 1e9:.4f}")


if __name__ == "__main__":
    run_post(main, "tracking_post")

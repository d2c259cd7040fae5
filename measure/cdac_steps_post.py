# =============================================================================
# cdac_steps_post.py : bit steps of one array and their DNL
# =============================================================================
# Reads steps.txt written by bench/cdac_steps.sp in the run folder and
# prints each bit's step, the DNL at each bit's transition and the worst of
# them, dnl_lsb.

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, column, crossings, read_table, run_post, value_at  # noqa: E402

BITS = tuple(range(8, -1, -1))
SETTLED = 1e-9      # levels are read this long before the next edge


def one_edge(time, value, level, direction, name):
    edges = crossings(time, value, level, direction)
    if edges.size != 1:
        raise MeasureError(f"{edges.size} {'rising' if direction > 0 else 'falling'} edges of {name}, 1 expected")
    return edges[0]


def steps(table, vdd):
    """Fall of the top plate as each bit's plate goes from vref to ground, in V."""
    time = column(table, "time")
    top = column(table, "v(xcore.topp)")
    hold = one_edge(time, column(table, "v(sample)"), vdd / 2, -1, "sample")
    found, parked = {}, []
    for bit in BITS:
        rise = one_edge(time, column(table, f"v(set{bit})"), vdd / 2, 1, f"set{bit}")
        switch = one_edge(time, column(table, f"v(bitp{bit})"), vdd / 2, 1, f"bitp{bit}")
        park = one_edge(time, column(table, f"v(set{bit})"), vdd / 2, -1, f"set{bit}")
        if not hold < rise < switch < park:
            raise MeasureError(f"bit {bit}: edges out of order")
        start, before, after = value_at(time, top, [rise - SETTLED, switch - SETTLED, park - SETTLED])
        found[bit] = before - after
        parked.append(start)
    if any(step <= 0 for step in found.values()):
        raise MeasureError("a bit step is not a fall")
    return found, max(parked) - min(parked)


def transitions(weights):
    """DNL at the code transition that each bit sets, in LSB of the end-point line."""
    lsb = sum(weights.values()) / (2 ** len(weights) - 1)
    return {bit: (weights[bit] - sum(weights[lower] for lower in BITS if lower < bit)) / lsb - 1 for bit in BITS}


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    weights, drift = steps(read_table(folder / "steps.txt"), vdd)
    print(f"held_drift_mv = {1e3 * drift:.4f}")
    for bit in BITS:
        print(f"step{bit}_mv = {1e3 * weights[bit]:.5f}")
    dnl = transitions(weights)
    for bit in BITS:
        print(f"dnl{bit}_lsb = {dnl[bit]:.4f}")
    print(f"dnl_lsb = {max(abs(value) for value in dnl.values()):.4f}")


if __name__ == "__main__":
    run_post(main, "cdac_steps_post")

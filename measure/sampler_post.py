# =============================================================================
# sampler_post.py : SFDR of the held samples and sampler device voltages
# =============================================================================
# Reads held.txt and nodes.txt written by bench/sampler_sfdr.sp in the run
# folder and prints sfdr_db and device_v.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.devices import mosfets, worst_terminal_voltage  # noqa: E402
from measure.spectrum import analyse  # noqa: E402
from measure.waveform import MeasureError, run_post, column, crossings, read_table, value_at  # noqa: E402

SAMPLES = 64
HOLD_DELAY = 10e-9  # after sample falls, where the first decision is taken
SIGNAL_BIN = 31

# Sampler ports as the bench's nets; inner nodes are under the instance path.
INSTANCE = "xcore.xsampler"
PORTS = {"vinp": "v(vinp)", "vinn": "v(vinn)", "topp": "v(xcore.topp)", "topn": "v(xcore.topn)",
         "trackp4": "v(xcore.bp4)", "trackp2": "v(xcore.bp2)", "trackn4": "v(xcore.bn4)",
         "trackn2": "v(xcore.bn2)", "tracking": "v(xcore.tracking)", "sample": "v(sample)", "vdd": "v(vdd)",
         "vss": None}


def held_samples(table, vdd):
    time = column(table, "time")
    falls = crossings(time, column(table, "v(sample)"), vdd / 2, -1)
    if falls.size < SAMPLES:
        raise MeasureError(f"{falls.size} hold edges, {SAMPLES} needed")
    instants = falls[-SAMPLES:] + HOLD_DELAY
    return value_at(time, column(table, "v(xcore.topp)") - column(table, "v(xcore.topn)"), instants)


def column_name(node):
    if node in PORTS:
        return PORTS[node]
    return f"v({INSTANCE}.{node})"


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    held = held_samples(read_table(folder / "held.txt"), vdd)
    result = analyse(held)
    if result["bin"] != SIGNAL_BIN:
        raise MeasureError(f"the signal is in bin {result['bin']}, not {SIGNAL_BIN}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")

    _, devices = mosfets((ROOT / "analog" / "sampler.spice").read_text(), "sampler")
    worst, where = worst_terminal_voltage(read_table(folder / "nodes.txt"), devices, column_name)
    print(f"worst device voltage at {where}")
    print(f"device_v = {worst:.4f}")


if __name__ == "__main__":
    run_post(main, "sampler_post")

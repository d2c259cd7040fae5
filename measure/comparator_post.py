# =============================================================================
# comparator_post.py : comparator device voltages over the delay run
# =============================================================================
# Reads nodes.txt written by bench/comparator_delay.sp in the run folder and
# prints device_v.

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.devices import mosfets, node_voltage, worst_terminal_voltage  # noqa: E402
from measure.waveform import MeasureError, run_post, column, crossings, read_table  # noqa: E402

DECISIONS = 20
NETLIST = ROOT / "analog" / "comparator.spice"

# Bench nets of the comparator ports. Inner nodes sit under the instance path.
INSTANCE = "xdut"
PORTS = {"inp": "v(inp)", "inn": "v(inn)", "clk": "v(clk)", "q": "v(q)", "qb": "v(qb)",
         "vdd": "v(vdd)", "vss": "v(vss)"}


def column_name(node):
    if node in PORTS:
        return PORTS[node]
    return f"v({INSTANCE}.{node})"


def scan(table, netlist_text):
    """Worst terminal voltage of the comparator's MOSFETs: (volts, device and pair, time)."""
    time = column(table, "time")
    clock = column(table, "v(clk)")
    vdd = float(np.median(column(table, "v(vdd)")))
    edges = crossings(time, clock, vdd / 2, 1)
    if edges.size != DECISIONS:
        raise MeasureError(f"{edges.size} rising clock edges in the record, {DECISIONS} expected")

    _, devices = mosfets(netlist_text, "comparator")
    worst, where = worst_terminal_voltage(table, devices, column_name)

    # instant of the worst, from the device and pair named
    name, pair = where.split()
    nodes = dict(devices)[name]
    difference = (node_voltage(table, column_name, nodes[pair[1]])
                  - node_voltage(table, column_name, nodes[pair[2]]))
    instant = float(time[np.argmax(np.abs(np.broadcast_to(difference, time.shape)))])
    return worst, where, instant


def main(folder):
    worst, where, instant = scan(read_table(folder / "nodes.txt"), NETLIST.read_text())
    print(f"worst device voltage at {where}, {instant * 1e9:.3f} ns")
    print(f"device_v = {worst:.4f}")


if __name__ == "__main__":
    run_post(main, "comparator_post")

# =============================================================================
# test_comparator_post.py : comparator device voltage scan
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.comparator_post import DECISIONS, NETLIST, column_name, scan
from measure.devices import mosfets
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 14.29e-9
TIME = np.arange(0, (DECISIONS + 1) * PERIOD, 50e-12)

# A two-device stand-in with the comparator's ports: one device on a port
# and an inner node, one on an inner node and the supply.
CELL = """
.subckt comparator inp inn clk q qb vdd vss
xa  mid  clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked
xb  q    mid  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output
.ends comparator
"""


def clock(pulses=DECISIONS):
    phase = TIME % PERIOD
    high = (phase > 0.1 * PERIOD) & (phase < 0.6 * PERIOD) & (TIME < pulses * PERIOD)
    return np.where(high, VDD, 0.0)


def dip(level, at):
    """0.9 V with one sample at level, taken while the clock is low."""
    wave = np.full(TIME.size, 0.9)
    wave[np.searchsorted(TIME, at)] = level
    return wave


FIRST = 3.8 * PERIOD
SECOND = 11.8 * PERIOD


def table(mid, q, pulses=DECISIONS):
    return {"time": TIME, "v(clk)": clock(pulses), "v(q)": q, "v(vdd)": np.full(TIME.size, VDD),
            "v(vss)": np.zeros(TIME.size), "v(xdut.mid)": mid}


def test_ports_and_inner_nodes_have_their_columns():
    assert column_name("clk") == "v(clk)"
    assert column_name("vss") == "v(vss)"
    assert column_name("setb") == "v(xdut.setb)"


def test_fifty_millivolts_over_the_limit_is_caught():
    worst, where, instant = scan(table(dip(-0.2, FIRST), dip(0.9, SECOND)), CELL)
    assert worst == pytest.approx(2.0)
    assert where == "xb Vgs"
    assert instant == pytest.approx(FIRST, abs=50e-12)


@pytest.mark.parametrize("mid_level, q_level, expected", [
    (-0.2, -0.1, ("xb Vgs", FIRST)),
    (-0.1, -0.2, ("xb Vds", SECOND)),
])
def test_worst_is_found_in_either_order(mid_level, q_level, expected):
    worst, where, instant = scan(table(dip(mid_level, FIRST), dip(q_level, SECOND)), CELL)
    assert worst == pytest.approx(2.0)
    assert where == expected[0]
    assert instant == pytest.approx(expected[1], abs=50e-12)


def test_a_short_record_fails():
    with pytest.raises(MeasureError):
        scan(table(dip(0.9, FIRST), dip(0.9, SECOND), pulses=DECISIONS - 1), CELL)


@pytest.mark.parametrize("missing", ["v(xdut.mid)", "v(clk)"])
def test_a_missing_column_fails(missing):
    broken = table(dip(0.9, FIRST), dip(0.9, SECOND))
    del broken[missing]
    with pytest.raises(MeasureError):
        scan(broken, CELL)


def test_a_garbled_netlist_fails():
    with pytest.raises(MeasureError):
        scan(table(dip(0.9, FIRST), dip(0.9, SECOND)), CELL.replace("xb  q    mid  vdd", "xb  q    mid"))


# ------------------------------------------------------------------------------
# Post script on the comparator's own netlist
# ------------------------------------------------------------------------------

def write_nodes(folder, clkd_peak):
    """Every comparator node at 0.9 V, supplies and clock at their rails, clkd with one peak."""
    ports, devices = mosfets(NETLIST.read_text(), "comparator")
    nodes = sorted({node for _, terminals in devices for node in terminals.values()} | set(ports))
    columns = {"time": TIME}
    for node in nodes:
        columns[column_name(node)] = np.full(TIME.size, 0.9)
    columns["v(vdd)"] = np.full(TIME.size, VDD)
    columns["v(vss)"] = np.zeros(TIME.size)
    columns["v(clk)"] = clock()
    columns["v(xdut.clkd)"] = dip(clkd_peak, FIRST)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    (folder / "nodes.txt").write_text(text + "\n")


def run_post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "measure" / "comparator_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_post_prints_the_worst_of_the_comparator(tmp_path):
    write_nodes(tmp_path, 2.0)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "device_v = 2.0000" in result.stdout


def test_post_fails_without_its_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "device_v" not in result.stdout


def test_post_fails_on_a_garbled_record(tmp_path):
    write_nodes(tmp_path, 2.0)
    lines = (tmp_path / "nodes.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "nodes.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "device_v" not in result.stdout

# =============================================================================
# test_devices.py : device voltage scan
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.devices import mosfets, worst_terminal_voltage
from measure.waveform import MeasureError

CELL = """
* a two-device cell
.subckt pair a b gate vdd vss
xm1 a   gate mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 mid gate b   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c1  a   vss 1f
.ends pair
"""

TIME = np.linspace(0, 1e-6, 101)


def table(a_peak, b_peak):
    ramp = np.linspace(0, 1, TIME.size)
    return {"time": TIME, "v(a)": a_peak * ramp, "v(b)": b_peak * ramp,
            "v(x1.gate)": np.full(TIME.size, 0.5), "v(x1.mid)": np.zeros(TIME.size)}


def column(node):
    return None if node == "vss" else f"v({node})" if node in ("a", "b") else f"v(x1.{node})"


def test_devices_are_read_with_continuations():
    ports, devices = mosfets(CELL, "pair")
    assert ports == ["a", "b", "gate", "vdd", "vss"]
    assert [name for name, _ in devices] == ["xm1", "xm2"]
    assert devices[0][1] == {"d": "a", "g": "gate", "s": "mid", "b": "vss"}


def test_fifty_millivolts_over_the_limit_is_caught():
    _, devices = mosfets(CELL, "pair")
    worst, where = worst_terminal_voltage(table(2.0, 1.0), devices, column)
    assert worst == pytest.approx(2.0)
    assert worst > 1.95
    assert where == "xm1 Vds"


def test_worst_is_found_in_either_order():
    _, devices = mosfets(CELL, "pair")
    first = worst_terminal_voltage(table(1.2, 1.7), devices, column)
    second = worst_terminal_voltage(table(1.7, 1.2), devices, column)
    assert first[0] == pytest.approx(1.7) and first[1] == "xm2 Vds"
    assert second[0] == pytest.approx(1.7) and second[1] == "xm1 Vds"


def test_missing_node_fails():
    _, devices = mosfets(CELL, "pair")
    broken = table(1.0, 1.0)
    del broken["v(x1.mid)"]
    with pytest.raises(MeasureError):
        worst_terminal_voltage(broken, devices, column)


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        mosfets(CELL, "other")


DOLLAR_CELL = """
.subckt pair a b gate vdd vss
xm1 a   gate mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ upper
xm2 mid gate b   vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower; a note
.ends pair
"""


def test_dollar_comments_are_dropped():
    _, devices = mosfets(DOLLAR_CELL, "pair")
    assert [name for name, _ in devices] == ["xm1", "xm2"]
    assert devices[1][1] == {"d": "mid", "g": "gate", "s": "b", "b": "vss"}


def test_garbled_mosfet_line_fails():
    garbled = DOLLAR_CELL.replace("xm2 mid gate b   vss", "xm2 mid gate vss")
    with pytest.raises(MeasureError):
        mosfets(garbled, "pair")


@pytest.mark.parametrize("cell", ["comparator", "sampler", "dac_driver"])
def test_every_analog_cell_yields_its_devices(cell):
    text = (Path(__file__).resolve().parent.parent / "analog" / f"{cell}.spice").read_text()
    _, devices = mosfets(text, cell)
    declared = sum(1 for line in text.splitlines() if line.lower().startswith("x") and "fet_" in line)
    assert len(devices) == declared

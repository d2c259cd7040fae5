# =============================================================================
# test_pin_post.py : charge per edge of the control inputs
# =============================================================================

import numpy as np
import pytest

from measure import pin_post
from measure.waveform import MeasureError

VDD = 1.8
RESISTANCE = 100.0
TIME = np.linspace(0, 40e-9, 8001)


def rc_edges(capacitances, starts, edge=100e-12, width=8e-9):
    """Source voltage and branch current of a ramp source pulsing C through R, one pulse a capacitor."""
    voltage = np.zeros(TIME.size)
    load = np.full(TIME.size, capacitances[0])
    for capacitance, start in zip(capacitances, starts):
        rise = np.clip((TIME - start) / edge, 0, 1)
        fall = np.clip((TIME - start - width) / edge, 0, 1)
        voltage += VDD * (rise - fall)
        load = np.where(TIME >= start, capacitance, load)
    pin = np.zeros(TIME.size)
    current = np.zeros(TIME.size)
    dt = TIME[1] - TIME[0]
    for index in range(1, TIME.size):
        settle = 1 - np.exp(-dt / (RESISTANCE * load[index]))
        pin[index] = pin[index - 1] + (voltage[index] - pin[index - 1]) * settle
        current[index] = -load[index] * (pin[index] - pin[index - 1]) / dt
    return voltage, current


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_charge_of_one_edge_is_c_times_vdd():
    voltage, current = rc_edges([50e-15], [5e-9])
    charges = pin_post.edge_charges(TIME, voltage, current, VDD / 2)
    assert charges.size == 1
    assert charges[0] / VDD == pytest.approx(50e-15, rel=0.02)


def test_twice_the_capacitor_gives_twice_the_charge():
    voltage, current = rc_edges([20e-15], [5e-9])
    small = pin_post.edge_charges(TIME, voltage, current, VDD / 2)[0]
    voltage, current = rc_edges([40e-15], [5e-9])
    large = pin_post.edge_charges(TIME, voltage, current, VDD / 2)[0]
    assert large / small == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("capacitances", [[30e-15, 60e-15], [60e-15, 30e-15]])
def test_largest_edge_is_taken_in_either_order(capacitances):
    voltage, current = rc_edges(capacitances, [5e-9, 20e-9])
    charges = pin_post.edge_charges(TIME, voltage, current, VDD / 2)
    assert charges / VDD == pytest.approx(capacitances, rel=0.02)
    table = {"time": TIME}
    for node, source in pin_post.PINS.values():
        table[f"v({node})"], table[f"i({source})"] = rc_edges([10e-15], [5e-9])
    table["v(s_set3)"], table["i(vset3)"] = voltage, current
    loads = pin_post.pin_loads(table, VDD)
    assert loads["set3"] == pytest.approx(60e-15, rel=0.02)
    assert loads["set4"] == pytest.approx(10e-15, rel=0.02)


def test_sign_of_the_current_counts():
    voltage, current = rc_edges([50e-15], [5e-9])
    charges = pin_post.edge_charges(TIME, voltage, -current, VDD / 2)
    assert charges[0] < 0


# ------------------------------------------------------------------------------
# Missing or broken input
# ------------------------------------------------------------------------------

def test_no_edge_fails():
    with pytest.raises(MeasureError):
        pin_post.edge_charges(TIME, np.zeros(TIME.size), np.zeros(TIME.size), VDD / 2)


def test_edge_at_the_end_of_the_record_fails():
    voltage, current = rc_edges([50e-15], [39e-9])
    with pytest.raises(MeasureError):
        pin_post.edge_charges(TIME, voltage, current, VDD / 2)


def test_missing_column_fails():
    voltage, current = rc_edges([50e-15], [5e-9])
    table = {"time": TIME, "v(s_sample)": voltage}
    with pytest.raises(MeasureError):
        pin_post.pin_loads(table, VDD)


# ------------------------------------------------------------------------------
# Constrained loads
# ------------------------------------------------------------------------------

SDC_TEXT = """
set analog_load {
    sample     0.050
    cmp_clk    0.060
    set[*]     0.100
    bitp[*]    0.040
    bitn[*]    0.030
}
"""


def test_sdc_table_is_read_in_farads():
    loads = pin_post.sdc_loads(SDC_TEXT)
    assert loads["set[*]"] == pytest.approx(100e-15)
    assert len(loads) == 5


def test_ratio_is_the_worst_port():
    measured = {"sample": 25e-15, "cmp_clk": 30e-15, "set": 50e-15, "bit": 36e-15}
    assert pin_post.load_ratio(measured, pin_post.sdc_loads(SDC_TEXT)) == pytest.approx(1.2)


def test_missing_table_or_port_fails():
    with pytest.raises(MeasureError):
        pin_post.sdc_loads("set_load 0.02 [all_outputs]")
    with pytest.raises(MeasureError):
        pin_post.load_ratio({"sample": 1e-15, "cmp_clk": 1e-15, "set": 1e-15, "bit": 1e-15},
                            pin_post.sdc_loads(SDC_TEXT.replace("bitn[*]    0.030\n", "")))


def test_garbled_table_line_fails():
    with pytest.raises(MeasureError):
        pin_post.sdc_loads(SDC_TEXT.replace("0.060", "sixty"))

# =============================================================================
# drivers_post.py : device voltages of every DAC driver
# =============================================================================
# Reads the driver_SIDEBIT.txt tables written by bench/dac_drivers.sp in the
# run folder and prints driver_v, and from power.txt the drivers' power at
# 5 MS/s.

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.devices import mosfets, worst_terminal_voltage  # noqa: E402
from measure.waveform import MeasureError, column, crossings, read_table, run_post, value_at  # noqa: E402

SIDES = ("p", "n")
BITS = tuple(range(8, -1, -1))
LEVEL_TOLERANCE = 0.05  # V, a bottom plate against the level its driver is set to
SETTLED = 1e-9  # before the release, where the switched levels are checked
PINS = tuple(f"set{bit}" for bit in BITS) + tuple(f"bit{side}{bit}" for side in SIDES for bit in BITS)
IDLE = (1e-9, 9e-9)  # before the first step, where the idle power is read
SAMPLE_RATE = 5e6  # conversions a second of the power figures


def column_name(side, bit):
    """Column of each driver node of instance xcore.xdrv<side><bit>."""
    ports = {"set": f"v(set{bit})", "bit": f"v(bit{side}{bit})", "out": f"v(xcore.b{side}{bit})",
             "tracking": "v(xcore.tracking)", "vref": "v(vref)", "vrefmid": "v(vrefmid)", "vdd": "v(vdd)", "vss": None}

    def name(node):
        if node in ports:
            return ports[node]
        return f"v(xcore.xdrv{side}{bit}.{node})"
    return name


def release_time(table, vdd):
    """The one fall of set8, where the conversion ends and every plate is parked."""
    falls = crossings(column(table, "time"), column(table, "v(set8)"), vdd / 2, -1)
    if falls.size != 1:
        raise MeasureError(f"{falls.size} falls of set8, 1 expected")
    return falls[0]


def check_levels(tables, vdd):
    """Fail unless each plate sat where its bit put it before the release, and at vrefmid after it."""
    release = release_time(tables[("p", 8)], vdd)
    for (side, bit), table in sorted(tables.items()):
        time = column(table, "time")
        before = release - SETTLED
        if value_at(time, column(table, f"v(set{bit})"), before)[0] < vdd / 2:
            raise MeasureError(f"set{bit} is low before the release")
        high = value_at(time, column(table, f"v(bit{side}{bit})"), before)[0] > vdd / 2
        target = 0.0 if high else value_at(time, column(table, "v(vref)"), before)[0]
        checks = ((value_at(time, column(table, f"v(xcore.b{side}{bit})"), before)[0], target, "before"),
                  (column(table, f"v(xcore.b{side}{bit})")[-1], column(table, "v(vrefmid)")[-1], "after"))
        for level, expected, when in checks:
            if abs(level - expected) > LEVEL_TOLERANCE:
                raise MeasureError(f"b{side}{bit} is at {level:.3f} V {when} the release, not {expected:.3f} V")


def driver_cells(text):
    """Cell of each driver instance of sar_core, keyed by (side, bit)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^xdrv([pn])(\d)\s.*\s(dac_driver\w*)\s*$", line)
        if match:
            found[match[1], int(match[2])] = match[3]
    wanted = {(side, bit) for side in SIDES for bit in BITS}
    if set(found) != wanted:
        raise MeasureError(f"sar_core has drivers {sorted(found)}, {len(wanted)} expected")
    return found


def cell_devices(cells):
    """MOSFETs of each driver cell, from its own netlist."""
    return {cell: mosfets((ROOT / "analog" / f"{cell}.spice").read_text(), cell)[1] for cell in set(cells.values())}


def worst_driver(tables, devices):
    """Worst (voltage, where) over every driver table, keyed by (side, bit).

    devices maps (side, bit) to that driver's MOSFETs.
    """
    worst = (-1.0, None)
    for (side, bit), table in sorted(tables.items()):
        voltage, where = worst_terminal_voltage(table, devices[side, bit], column_name(side, bit))
        if voltage > worst[0]:
            worst = (voltage, f"xdrv{side}{bit}.{where}")
    return worst


def average(time, value):
    return np.trapezoid(value, time) / (time[-1] - time[0])


def conversion_power(table, sample_rate):
    """Power in watts of the drivers' strap, of the charge into their pins and of the cells on the pins.

    The run holds one conversion. Each figure is its idle power plus the
    energy of the conversion above it, once per conversion. Only current
    into a pin costs supply charge; the charge that leaves it goes to ground.
    """
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    idle = (time >= IDLE[0]) & (time <= IDLE[1])
    after = time >= IDLE[1]
    if np.count_nonzero(idle) < 10 or np.count_nonzero(after) < 100:
        raise MeasureError("too few points for the power")
    sources = {"drivers": vdd * column(table, "@r.xcore.rvdd_drv[i]"),
               "pins": vdd * sum(np.clip(column(table, f"i(vp{pin})"), 0, None) for pin in PINS),
               "cells": -vdd * column(table, "i(vlogic)")}
    power = {}
    for name, watts in sources.items():
        idle_power = average(time[idle], watts[idle])
        energy = np.trapezoid(watts[after] - idle_power, time[after])
        power[name] = idle_power + energy * sample_rate
    return power


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = driver_cells((ROOT / "analog" / "sar_core.spice").read_text())
    by_cell = cell_devices(cells)
    devices = {key: by_cell[cell] for key, cell in cells.items()}
    tables = {(side, bit): read_table(folder / f"driver_{side}{bit}.txt") for side in SIDES for bit in BITS}
    check_levels(tables, vdd)
    worst, where = worst_driver(tables, devices)
    print(f"worst driver device voltage at {where}")
    print(f"driver_v = {worst:.4f}")

    power = conversion_power(read_table(folder / "power.txt"), SAMPLE_RATE)
    print(f"drivers_uw = {1e6 * power['drivers']:.3f}")
    print(f"driver_pins_uw = {1e6 * power['pins']:.3f}")
    print(f"drivers_total_uw = {1e6 * (power['drivers'] + power['pins']):.3f}")
    print(f"driver_cells_uw = {1e6 * power['cells']:.3f}")


if __name__ == "__main__":
    run_post(main, "drivers_post")

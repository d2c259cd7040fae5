# =============================================================================
# drivers_post.py : device voltages of every DAC driver
# =============================================================================
# Reads the driver_SIDEBIT.txt tables written by bench/dac_drivers.sp in the
# run folder and prints driver_v, from tracking.txt the sampler's tracking
# inverter's tracking_v, and from power.txt the drivers' power at 5 MS/s.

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
PARKED = 0.2e-9  # before sample rises again, where the parked levels are checked
TRACKED_BITS = (4, 2)  # plates that follow the input once sample is high
GROUNDED_BITS = (3, 1)  # plates grounded once sample is high
TRACKING_DEVICES = ("xtkip", "xtkin")  # the sampler's inverter that drives tracking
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


def sample_edges(tracking, vdd):
    """(fall, restart): the one fall of sample, where the input is held, and its last rise."""
    time, sample = column(tracking, "time"), column(tracking, "v(sample)")
    falls = crossings(time, sample, vdd / 2, -1)
    rises = crossings(time, sample, vdd / 2, 1)
    if falls.size != 1 or rises.size != 2:
        raise MeasureError(f"sample falls {falls.size} and rises {rises.size} times, 1 and 2 expected")
    return falls[0], rises[-1]


def check_levels(tables, tracking, vdd):
    """Fail unless each plate sat where its bit put it before the release, at vrefmid
    before sample rose again, and at the input or ground at the end of the run."""
    release = release_time(tables[("p", 8)], vdd)
    restart = sample_edges(tracking, vdd)[1]
    if restart <= release:
        raise MeasureError("sample rises again before the release")
    for (side, bit), table in sorted(tables.items()):
        time = column(table, "time")
        before = release - SETTLED
        if value_at(time, column(table, f"v(set{bit})"), before)[0] < vdd / 2:
            raise MeasureError(f"set{bit} is low before the release")
        high = value_at(time, column(table, f"v(bit{side}{bit})"), before)[0] > vdd / 2
        target = 0.0 if high else value_at(time, column(table, "v(vref)"), before)[0]
        plate = column(table, f"v(xcore.b{side}{bit})")
        checks = [(value_at(time, plate, before)[0], target, "before the release"),
                  (value_at(time, plate, restart - PARKED)[0], value_at(time, column(table, "v(vrefmid)"), restart - PARKED)[0],
                   "as sample rises again")]
        if bit in TRACKED_BITS:
            checks.append((plate[-1], column(tracking, f"v(vin{side})")[-1], "at the end"))
        elif bit in GROUNDED_BITS:
            checks.append((plate[-1], 0.0, "at the end"))
        for level, expected, when in checks:
            if abs(level - expected) > LEVEL_TOLERANCE:
                raise MeasureError(f"b{side}{bit} is at {level:.3f} V {when}, not {expected:.3f} V")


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


def tracking_devices(text):
    """xtkip and xtkin of the sampler, from its own netlist."""
    ports, devices = mosfets(text, "sampler")
    found = [(name, nodes) for name, nodes in devices if name in TRACKING_DEVICES]
    if sorted(name for name, _ in found) != sorted(TRACKING_DEVICES):
        raise MeasureError(f"the sampler has {sorted(name for name, _ in found)}, not {TRACKING_DEVICES}")
    if ports is None or "vdd" not in ports or "vss" not in ports:
        raise MeasureError("the sampler has no vdd and vss ports")
    return found


def tracking_column(node):
    """Column of each node of the tracking inverter in tracking.txt; the sampler's vdd is sar_core's vdd_smp."""
    names = {"tracking": "v(xcore.tracking)", "trkb": "v(xcore.xsampler.trkb)", "vdd": "v(xcore.vdd_smp)", "vss": "v(vss)"}
    if node not in names:
        raise MeasureError(f"tracking.txt has no column for the sampler's node {node}")
    return names[node]


def average(time, value):
    return np.trapezoid(value, time) / (time[-1] - time[0])


def conversion_power(table, hold, sample_rate):
    """Power in watts of the drivers' strap, of the charge into their pins and of the cells on the pins.

    The run holds one conversion, from sample's fall at hold to its rise
    again after the release, and the first tracking before it. Each figure
    is its idle power plus the energy from just before hold to the end of
    the run above it, once per conversion, so the start of tracking is
    counted once, with the release. Only current into a pin costs supply
    charge; the charge that leaves it goes to ground.
    """
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    idle = (time >= IDLE[0]) & (time <= IDLE[1])
    after = time >= hold - SETTLED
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
    tracking = read_table(folder / "tracking.txt")
    check_levels(tables, tracking, vdd)
    worst, where = worst_driver(tables, devices)
    print(f"worst driver device voltage at {where}")
    print(f"driver_v = {worst:.4f}")

    inverter = tracking_devices((ROOT / "analog" / "sampler.spice").read_text())
    worst, where = worst_terminal_voltage(tracking, inverter, tracking_column)
    print(f"worst device voltage of the sampler's tracking inverter at {where}")
    print(f"tracking_v = {worst:.4f}")

    power = conversion_power(read_table(folder / "power.txt"), sample_edges(tracking, vdd)[0], SAMPLE_RATE)
    print(f"drivers_uw = {1e6 * power['drivers']:.3f}")
    print(f"driver_pins_uw = {1e6 * power['pins']:.3f}")
    print(f"drivers_total_uw = {1e6 * (power['drivers'] + power['pins']):.3f}")
    print(f"driver_cells_uw = {1e6 * power['cells']:.3f}")


if __name__ == "__main__":
    run_post(main, "drivers_post")

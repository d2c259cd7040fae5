# =============================================================================
# pin_post.py : charge per edge of the sar_core control inputs
# =============================================================================
# Reads pins.txt written by bench/pin_loads.sp in the run folder.

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, column, crossings, read_table, run_post  # noqa: E402

BITS = range(8, -1, -1)
PINS = {"sample": ("s_sample", "vsample"), "cmp_clk": ("s_cmp_clk", "vcmpclk")}
PINS.update({f"{bus}{bit}": (f"s_{bus}{bit}", f"v{bus}{bit}") for bit in BITS for bus in ("set", "bitp", "bitn")})
GROUPS = {"sample": ["sample"], "cmp_clk": ["cmp_clk"],
          "set": [f"set{bit}" for bit in BITS],
          "bit": [f"{bus}{bit}" for bit in BITS for bus in ("bitp", "bitn")]}

SDC = ROOT / "flow" / "sar_logic.sdc"
SDC_PORTS = {"sample": ["sample"], "cmp_clk": ["cmp_clk"], "set": ["set[*]"], "bit": ["bitp[*]", "bitn[*]"]}

BEFORE = 0.2e-9  # window start before the source's mid-swing crossing
AFTER = 3e-9     # window end after it; the pin has settled by then


def edge_charges(time, voltage, current, level):
    """Charge delivered into the pin by the source at each rising edge, in coulombs.

    current is the source's own branch current, positive into its + terminal,
    so the charge that it drives into the pin is the negative of its integral.
    """
    edges = crossings(time, voltage, level, 1)
    if edges.size == 0:
        raise MeasureError("no rising edge")
    charges = []
    for edge in edges:
        window = (time >= edge - BEFORE) & (time <= edge + AFTER)
        if np.count_nonzero(window) < 10 or time[-1] < edge + AFTER:
            raise MeasureError(f"too few points after the edge at {edge:.3e} s")
        charges.append(-np.trapezoid(current[window], time[window]))
    return np.array(charges)


def pin_loads(table, vdd):
    """Largest charge per rising edge of each pin over vdd, in farads."""
    time = column(table, "time")
    loads = {}
    for pin, (node, source) in PINS.items():
        charges = edge_charges(time, column(table, f"v({node})"), column(table, f"i({source})"), vdd / 2)
        loads[pin] = charges.max() / vdd
    return loads


def sdc_loads(text):
    """Output loads of the analog ports in the flow's constraints, in farads."""
    start = text.find("set analog_load {")
    end = text.find("}", start)
    if start < 0 or end < 0:
        raise MeasureError("the constraints hold no analog_load table")
    loads = {}
    for line in text[start:end].splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasureError(f"unparsed analog_load line: {line.strip()}")
        try:
            loads[fields[0]] = 1e-12 * float(fields[1])
        except ValueError:
            raise MeasureError(f"unparsed analog_load line: {line.strip()}") from None
    return loads


def load_ratio(measured, constrained):
    """Worst ratio of a group's measured pin load to the load the flow times it against."""
    ratios = []
    for group, ports in SDC_PORTS.items():
        for port in ports:
            if port not in constrained:
                raise MeasureError(f"the constraints give no load for {port}")
            ratios.append(measured[group] / constrained[port])
    return max(ratios)


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    loads = pin_loads(read_table(folder / "pins.txt"), vdd)
    for pin, farads in loads.items():
        print(f"pin {pin}: {1e15 * farads:.2f} fF")
    groups = {group: max(loads[pin] for pin in pins) for group, pins in GROUPS.items()}
    for group, farads in groups.items():
        print(f"{group}_ff = {1e15 * farads:.2f}")
    print(f"sdc_load_ratio = {load_ratio(groups, sdc_loads(SDC.read_text())):.3f}")


if __name__ == "__main__":
    run_post(main, "pin_post")

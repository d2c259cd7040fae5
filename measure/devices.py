# =============================================================================
# devices.py : terminal voltages of a cell's MOSFETs over a transient
# =============================================================================

import re

import numpy as np

from .waveform import MeasureError

PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")

# ngspice ends a line at ';' and at a '$' that follows a space.
INLINE_COMMENT = re.compile(r";|\s\$|^\$")


def subckt_lines(text, cell):
    """Body lines of .subckt cell, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = INLINE_COMMENT.split(line.strip())[0].rstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    body, inside = [], False
    ports = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, body
        if inside:
            body.append(line)
    raise MeasureError(f"no .subckt {cell}")


def mosfets(text, cell):
    """(name, {d, g, s, b}) of each kit MOSFET instance in the cell."""
    ports, body = subckt_lines(text, cell)
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        named = [word for word in words if MOSFET.match(word)]
        if not named:
            continue
        if words[0][0].lower() != "x" or len(words) != 6 or len(named) != 1:
            raise MeasureError(f"{cell}: unparsed MOSFET line: {line}")
        found.append((words[0], dict(zip("dgsb", words[1:5]))))
    if not found:
        raise MeasureError(f"{cell} has no MOSFET")
    return ports, found


def node_voltage(table, column_of, node):
    name = column_of(node)
    if name is None:
        return 0.0
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"node {node} has no column {name}") from None


def worst_terminal_voltage(table, devices, column_of):
    """Largest |Vgs|, |Vgd| or |Vds| over every device and instant, with where it was."""
    worst = (-1.0, None)
    for name, nodes in devices:
        voltage = {terminal: node_voltage(table, column_of, nodes[terminal]) for terminal in "dgs"}
        for first, second in PAIRS:
            peak = float(np.max(np.abs(np.asarray(voltage[first] - voltage[second]))))
            if peak > worst[0]:
                worst = (peak, f"{name} V{first}{second}")
    return worst

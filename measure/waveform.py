# =============================================================================
# waveform.py : ngspice wrdata tables and edge times
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    time = table.get("time")
    if time is None or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: no rising time column")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}") from None


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instants):
    """value at each instant, linearly interpolated; an instant outside the record fails."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, value)


def run_post(main, name):
    """Run a post script's main on the run folder; a failed measurement exits 1."""
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

# =============================================================================
# flow_report.py : figures of the routed logic from OpenROAD reports
# =============================================================================

import json
import re
from pathlib import Path

from measure.waveform import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def derate_percent(sdc_text):
    """Smaller of the early and late derates that an SDC sets on every delay, in percent."""
    early = late = None
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or sorted(flags) not in (["-early"], ["-late"]):
            raise MeasureError(f"derate not read: {line.strip()}")
        try:
            factor = float(values[0])
        except ValueError:
            raise MeasureError(f"derate not read: {line.strip()}") from None
        if flags == ["-early"]:
            early = factor
        else:
            late = factor
    if early is None or late is None:
        raise MeasureError("the SDC sets no early and late derate")
    return 100 * min(1 - early, late - 1)


def worst_slacks(report_text):
    """Setup and hold slack of one report.tcl run, in ns."""
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^slack \S+ {check} ({NUMBER})\s*$", report_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} {check} slack lines, one expected")
        slacks[check] = float(found[0])
        if abs(slacks[check]) > 1e6:
            raise MeasureError(f"{check} slack {found[0]}: no constrained path")
    return slacks


def constraint_warnings(report_text, allowed=()):
    """check_setup's findings of what the constraints leave out, with the names that each lists.

    An unconstrained endpoint named in allowed is dropped, and a finding left with no name
    is dropped with it.
    """
    findings = []
    current = None
    for line in report_text.splitlines():
        if line.startswith("Warning: There "):
            current = [line.strip(), []]
            findings.append(current)
        elif current is not None and line.startswith("  ") and line.strip():
            current[1].append(line.strip())
        else:
            current = None
    kept = []
    for warning, names in findings:
        if "unconstrained endpoint" in warning and names:
            names = [name for name in names if name not in allowed]
            if not names:
                continue
        kept.append(" ".join([warning, *names]))
    return kept


def total_power_w(report_text):
    """Total power of report_power's table, in W."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100",
                       report_text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} power totals, one expected")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total):
        raise MeasureError("power total is not the sum of its parts")
    return total


def net_capacitance_pf(report_text, net):
    """Larger total capacitance that report_net gives a net, in pF."""
    block = re.search(rf"^Net {re.escape(net)}\s*\n(.*?)(?:^Net |\Z)", report_text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise MeasureError(f"no report of net {net}")
    found = re.findall(rf"^\s*Total capacitance:\s*({NUMBER})(?:-({NUMBER}))?\s*$", block.group(1), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} total capacitances for net {net}, one expected")
    low, high = found[0]
    return max(float(low), float(high or low))


def limit_violations(report_text):
    """Counts of max-transition and max-capacitance violations of one report.tcl run."""
    found = {}
    for check in ("slew", "capacitance"):
        lines = re.findall(rf"^limit \S+ {check} (\S+)\s*$", report_text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{len(lines)} {check} limit lines, one expected")
        if not re.fullmatch(r"\d+", lines[0]):
            raise MeasureError(f"{check} violations not a count: {lines[0]}")
        found[check] = int(lines[0])
    return found


def unannotated_pins(report_text):
    """Pins that report_activity_annotation finds without an activity from the VCD."""
    found = re.findall(r"^unannotated\s+(\d+)\s*$", report_text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} counts of unannotated pins, one expected")
    return int(found[0])


POWER_CLASSES = ("clock", "register", "port", "other")


def power_classes(report_text, total):
    """Power of each class of instance in W; the classes must add up to total."""
    classes = {}
    for name in POWER_CLASSES:
        found = re.findall(rf"^power class {name} ({NUMBER})\s*$", report_text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} power lines of class {name}, one expected")
        classes[name] = float(found[0])
    extra = set(re.findall(r"^power class (\S+)", report_text, re.MULTILINE)) - set(POWER_CLASSES)
    if extra:
        raise MeasureError(f"unknown power class {' '.join(sorted(extra))}")
    if abs(sum(classes.values()) - total) > 1e-3 * abs(total):
        raise MeasureError("the power classes do not add up to the total")
    return classes


def port_activities(report_text):
    """Transition density of each port that report.tcl lists, in transitions a second."""
    activities = {}
    for port, value in re.findall(rf"^activity (\S+) ({NUMBER})\s*$", report_text, re.MULTILINE):
        if port in activities:
            raise MeasureError(f"port {port} has two activities")
        activities[port] = float(value)
    if not activities:
        raise MeasureError("no port activity")
    return activities


def port_loads_pf(sdc_text):
    """Pin load that an SDC sets on each port, in pF; bus ports are named bit by bit."""
    loads = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_load":
            continue
        match = re.fullmatch(rf"set_load\s+(?:-pin_load\s+)?({NUMBER})\s+"
                             r"\[get_ports\s+(?:\{([^{}\s]+)\}|([^{}\s\[\]]+))\]", line.strip())
        if match is None:
            raise MeasureError(f"load not read: {line.strip()}")
        loads[match.group(2) or match.group(3)] = float(match.group(1))
    return loads


def pin_load_power_w(loads_pf, activities, vdd):
    """Power charging the pin loads of the ports with an activity, in W."""
    power = 0.0
    for port, density in activities.items():
        if port not in loads_pf:
            raise MeasureError(f"port {port} has no load")
        power += 0.5 * loads_pf[port] * 1e-12 * vdd ** 2 * density
    return power


def route_violations(metrics_path):
    """Violations left by the detailed router, from its metrics file."""
    path = Path(metrics_path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path}: no count of route violations")
    return value

# ==============================================================================
# logic_flow.py : timing, limits and power of the routed sar_logic
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_report import (constraint_warnings, derate_percent, limit_violations,  # noqa: E402
                                 net_capacitance_pf, pin_load_power_w, port_activities, port_loads_pf,
                                 power_classes, route_violations, total_power_w, unannotated_pins,
                                 worst_slacks)
from measure.logic_sim import compile_testbench, counts, designs, run_folder, simulate  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

FLOW = ROOT / "build" / "flow"
RESULTS = FLOW / "results" / "sky130hd" / "sar_logic" / "base"
LOGS = FLOW / "logs" / "sky130hd" / "sar_logic" / "base"
FLOW_SOURCES = (ROOT / "build" / "synth" / "sar_logic.v", ROOT / "flow" / "config.mk", ROOT / "flow" / "sar_logic.sdc")
ROUTED = ("6_final.v", "6_final.odb", "6_final.sdc", "6_final.spef")

REPORT = ROOT / "flow" / "report.tcl"
REPORT_MINUTES = 3
ACTIVITY_BENCH = ROOT / "bench" / "logic" / "sar_logic_activity.sv"

# Timing is judged at the kit's slowest and fastest libraries, hot and cold,
# one at a time; transition and capacitance at the slow ones; power and the
# cmp load at the typical one.
SLOW = ["ss_100C_1v60", "ss_n40C_1v60"]
FAST = ["ff_n40C_1v95", "ff_100C_1v95"]
TYPICAL = "tt_025C_1v80"
TYPICAL_VDD = 1.8

# cmp_clk is a clock port, the output of an AND gate behind a port buffer,
# and no output delay is set on it, so check_setup lists it as unconstrained.
ALLOWED_UNCONSTRAINED = {"cmp_clk"}

# Activity of whole conversions with a random comparator
SEED = 7
CONVERSIONS = 40
POWER_GOAL_UW = 40.0

# The kit models switch in zero time. Each flip-flop gets 0.1 ns from clock
# to output, because the routed clock tree is several buffers deep and a
# register at its far end would otherwise take the new value of one nearer
# the root on the same edge.
FLIP_FLOP_DELAY = "#0.1"


def liberty(corner):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def routed():
    """The flow's results folder; missing files or files older than their sources fail."""
    for name in ROUTED:
        path = RESULTS / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing: run make flow")
        for source in FLOW_SOURCES:
            if source.is_file() and source.stat().st_mtime > path.stat().st_mtime:
                raise MeasureError(f"{path} is older than {source.name}: run make flow")
    return RESULTS


def run_report(folder, corner, extra=None):
    environment = dict(os.environ, SNECTA_RESULTS=str(RESULTS), SNECTA_LIBERTY=str(liberty(corner)),
                       SNECTA_CORNER=corner, **(extra or {}))
    log = folder / f"report_{corner}.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT)], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, env=environment, timeout=60 * REPORT_MINUTES)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"openroad ran past {REPORT_MINUTES} minutes, see {log}") from None
    if result.returncode != 0:
        raise MeasureError(f"openroad exited with {result.returncode}, see {log}")
    text = log.read_text()
    warnings = constraint_warnings(text, ALLOWED_UNCONSTRAINED)
    if warnings:
        raise MeasureError(f"{corner}: " + " ".join(warnings))
    return text


def activity(folder):
    """VCD of the routed netlist over whole conversions, each code checked."""
    vvp = folder / "activity.vvp"
    vcd = folder / "activity.vcd"
    compile_testbench("sar_logic_activity", [RESULTS / "6_final.v", ACTIVITY_BENCH], vvp,
                      unit_delay=FLIP_FLOP_DELAY)
    text = simulate(vvp, folder / "activity.log", [f"+seed={SEED}", f"+conversions={CONVERSIONS}", f"+vcd={vcd}"])
    found = counts(text, ["codes", "code mismatches", "unknown outputs"])
    print(f"activity: {CONVERSIONS} conversions, {found['codes']} codes, {found['code mismatches']} mismatches, "
          f"{found['unknown outputs']} unknown outputs")
    if found["codes"] != CONVERSIONS or found["code mismatches"] or found["unknown outputs"]:
        raise MeasureError(f"the routed netlist did not convert correctly, see {folder / 'activity.log'}")
    return vcd


def main():
    folder = run_folder("logic_flow")
    designs()
    routed()
    wall_time = FLOW / "wall_time.txt"
    if wall_time.is_file():
        print(wall_time.read_text().strip())

    # ---------------------------------------------------------------------------
    # Reports, one Liberty a run
    # ---------------------------------------------------------------------------

    vcd = activity(folder)
    texts = {corner: run_report(folder, corner) for corner in SLOW + FAST}
    texts[TYPICAL] = run_report(folder, TYPICAL, {"SNECTA_VCD": str(vcd), "SNECTA_SCOPE": "sar_logic_activity/dut"})

    # ---------------------------------------------------------------------------
    # Timing and limits
    # ---------------------------------------------------------------------------

    slacks = {corner: worst_slacks(text) for corner, text in texts.items()}
    limits = {corner: limit_violations(texts[corner]) for corner in SLOW}
    for corner, slack in slacks.items():
        line = f"{corner}: setup slack {slack['setup']:.3f} ns, hold slack {slack['hold']:.3f} ns"
        if corner in limits:
            line += f", {limits[corner]['slew']} slew and {limits[corner]['capacitance']} capacitance violations"
        print(line)

    print(f"setup_slack_ns = {min(slacks[corner]['setup'] for corner in SLOW + FAST):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner]['hold'] for corner in SLOW + FAST):.4f}")
    print(f"slew_violations = {sum(limit['slew'] for limit in limits.values())}")
    print(f"cap_violations = {sum(limit['capacitance'] for limit in limits.values())}")
    print(f"derate_pct = {derate_percent((RESULTS / '6_final.sdc').read_text()):.2f}")
    print(f"route_violations = {route_violations(LOGS / '5_2_route.json')}")
    print(f"cmp_load_ff = {1e3 * net_capacitance_pf(texts[TYPICAL], 'cmp'):.2f}")

    # ---------------------------------------------------------------------------
    # Power
    # ---------------------------------------------------------------------------
    # The charge into the analog pin loads of the constraints is counted in the
    # converter's power, so the logic's own figure leaves it out. The port
    # class holds it.

    typical = texts[TYPICAL]
    unannotated = unannotated_pins(typical)
    if unannotated:
        raise MeasureError(f"{unannotated} pins have no activity from the VCD")
    total = total_power_w(typical)
    classes = power_classes(typical, total)
    pins = pin_load_power_w(port_loads_pf((RESULTS / "6_final.sdc").read_text()), port_activities(typical),
                            TYPICAL_VDD)
    own = total - pins

    print(f"power_uw = {1e6 * own:.2f}")
    print(f"power_with_pins_uw = {1e6 * total:.2f}")
    for name in ("clock", "register", "port", "other"):
        print(f"power_{name}_uw = {1e6 * classes[name]:.2f}")
    print(f"power_pins_uw = {1e6 * pins:.2f}")
    verdict = "met" if 1e6 * own <= POWER_GOAL_UW else "missed"
    print(f"power goal {POWER_GOAL_UW:.0f} uW: {verdict} ({1e6 * own:.1f} uW without the analog pin loads, "
          f"{1e6 * total:.1f} uW with them)")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)

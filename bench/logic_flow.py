# ==============================================================================
# logic_flow.py : sar_logic through the kit's stock OpenROAD flow
# ==============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_report import (constraint_warnings, derate_percent, net_capacitance_pf,  # noqa: E402
                                 route_violations, total_power_w, worst_slacks)
from measure.logic_sim import designs, run_folder  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
CORES = 2
FLOW_MINUTES = 20
REPORT_MINUTES = 3

# Timing is judged at the kit's slowest and fastest libraries, hot and cold,
# one at a time; power and the cmp load come from the typical one.
SLOW = ["ss_100C_1v60", "ss_n40C_1v60"]
FAST = ["ff_n40C_1v95", "ff_100C_1v95"]
TYPICAL = "tt_025C_1v80"

# cmp_clk is a clock port, the output of the clock gate ANDed with compare,
# and no output delay is set on it, so check_setup lists it as unconstrained.
ALLOWED_UNCONSTRAINED = {"cmp_clk"}


def liberty(corner):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def run(command, log, minutes, folder, environment=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    folder = run_folder("logic_flow")
    designs()
    flow_home = Path(os.environ["FLOW_HOME"])
    work = folder / "flow"
    results = work / "results" / "sky130hd" / "sar_logic" / "base"
    logs = work / "logs" / "sky130hd" / "sar_logic" / "base"

    # ---------------------------------------------------------------------------
    # Flow
    # ---------------------------------------------------------------------------
    # make runs in the run folder, so nothing is written under FLOW_HOME.

    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}"], folder / "flow.log", FLOW_MINUTES, work)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"the flow wrote no {name}")

    # ---------------------------------------------------------------------------
    # Reports, one Liberty a run
    # ---------------------------------------------------------------------------

    texts = {}
    for corner in SLOW + FAST + [TYPICAL]:
        environment = dict(os.environ, SNECTA_RESULTS=str(results), SNECTA_LIBERTY=str(liberty(corner)),
                           SNECTA_CORNER=corner)
        texts[corner] = run(["openroad", "-no_init", "-exit", str(REPORT)], folder / f"report_{corner}.log",
                            REPORT_MINUTES, folder, environment)
        warnings = constraint_warnings(texts[corner], ALLOWED_UNCONSTRAINED)
        if warnings:
            raise MeasureError(f"{corner}: " + " ".join(warnings))

    # ---------------------------------------------------------------------------
    # Figures
    # ---------------------------------------------------------------------------

    slacks = {corner: worst_slacks(texts[corner]) for corner in SLOW + FAST + [TYPICAL]}
    for corner, slack in slacks.items():
        print(f"{corner}: setup slack {slack['setup']:.3f} ns, hold slack {slack['hold']:.3f} ns")
    setup = min(slacks[corner]["setup"] for corner in SLOW + FAST)
    hold = min(slacks[corner]["hold"] for corner in SLOW + FAST)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and reports took {cpu.ru_utime + cpu.ru_stime:.0f} s of CPU")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate_percent((results / '6_final.sdc').read_text()):.2f}")
    print(f"route_violations = {route_violations(logs / '5_2_route.json')}")
    print(f"power_uw = {1e6 * total_power_w(texts[TYPICAL]):.1f}")
    print(f"cmp_load_ff = {1e3 * net_capacitance_pf(texts[TYPICAL], 'cmp'):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)

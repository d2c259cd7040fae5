# =============================================================================
# logic_sim.py : Icarus runs of sar_logic and their counts
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
NETLIST = ROOT / "build" / "synth" / "sar_logic.v"
NETLIST_SOURCES = (RTL, ROOT / "rtl" / "synth.tcl")

# Kit cell models are compiled as libraries: only the cells in use are elaborated.
KIT_DEFINES = ("-DFUNCTIONAL",)


def kit_models():
    verilog = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"{model} is missing")
    return models


def designs():
    """The RTL and the synthesised netlist, by name; a netlist older than its sources fails."""
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST} is missing: run make synth")
    built = NETLIST.stat().st_mtime
    for source in NETLIST_SOURCES:
        if source.stat().st_mtime > built:
            raise MeasureError(f"{NETLIST} is older than {source.name}: run make synth")
    return {"rtl": RTL, "netlist": NETLIST}


def run_folder(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / bench)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_testbench(top, sources, output, unit_delay=""):
    """Icarus build of a testbench; unit_delay is the kit flip-flops' clock-to-output delay, none by default."""
    includes = sorted({f"-I{Path(source).parent}" for source in sources})
    defines = [*KIT_DEFINES, f"-DUNIT_DELAY={unit_delay}"]
    command = ["iverilog", "-g2012", *defines, *includes, "-s", top, "-o", str(output), *map(str, sources)]
    for model in kit_models():
        command += ["-l", str(model)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")


def simulate(vvp, log, plusargs=(), timeout=600):
    try:
        result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{vvp.name} ran past {timeout} s") from None
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise MeasureError(f"vvp {vvp.name} exited with {result.returncode}")
    return text


def counts(text, names):
    """The count printed as 'NAME N' on a line of its own, for each name; each must appear once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} (\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{len(lines)} lines of '{name}', one expected")
        if not re.fullmatch(r"\d+", lines[0]):
            raise MeasureError(f"'{name}' is not a count: {lines[0]}")
        found[name] = int(lines[0])
    return found


def listed(text, start):
    """Lines that begin with start, in order."""
    return [line.strip() for line in text.splitlines() if line.startswith(start)]

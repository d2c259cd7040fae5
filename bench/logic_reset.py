# ==============================================================================
# logic_reset.py : reset release test of sar_logic, RTL and netlist
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic_sim import compile_testbench, counts, designs, listed, run_folder, simulate  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TESTBENCH = ROOT / "bench" / "logic" / "sar_logic_reset.sv"
SHOWN = 5


def main():
    folder = run_folder("logic_reset")
    unknown = 0

    for name, design in designs().items():
        vvp = folder / f"reset_{name}.vvp"
        compile_testbench("sar_logic_reset", [design, TESTBENCH], vvp)
        text = simulate(vvp, folder / f"reset_{name}.log")
        found = counts(text, ["samples", "unknown after release", "controls not low in reset"])
        if found["samples"] == 0:
            raise MeasureError(f"{name}: the testbench took no sample")

        print(f"{name}: {found['samples']} samples, {found['unknown after release']} unknown after release, "
              f"{found['controls not low in reset']} with a control not low in reset")
        for line in listed(text, "case")[:SHOWN]:
            print(f"    {line}")
        unknown += found["unknown after release"] + found["controls not low in reset"]

    # The one figure counts both faults; an unknown control in reset is not low
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)

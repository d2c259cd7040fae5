# ==============================================================================
# logic_bench.py : sar_logic against its reference, RTL and netlist
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic_sim import compile_testbench, counts, designs, listed, run_folder, simulate  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

TESTBENCH = ROOT / "bench" / "logic" / "sar_logic_bench.sv"
SEED = 1
SHOWN = 5


def main():
    folder = run_folder("logic_bench")
    failures = 0
    checks = set()

    for name, design in designs().items():
        vvp = folder / f"bench_{name}.vvp"
        compile_testbench("sar_logic_bench", [design, TESTBENCH], vvp)
        text = simulate(vvp, folder / f"bench_{name}.log", [f"+seed={SEED}"])
        found = counts(text, ["checks", "failures"])
        if found["checks"] == 0:
            raise MeasureError(f"{name}: the testbench made no check")
        checks.add(found["checks"])

        print(f"{name}: {found['checks']} checks, {found['failures']} mismatches")
        for line in listed(text, "mismatch")[:SHOWN]:
            print(f"    {line}")
        failures += found["failures"]

    # Both runs see the same stimulus, so a differing count means one stopped early
    if len(checks) != 1:
        raise MeasureError(f"the runs made different numbers of checks: {sorted(checks)}")

    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)

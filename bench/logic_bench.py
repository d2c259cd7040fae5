# ==============================================================================
# logic_bench.py : sar_logic against its reference and the model
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure.logic_sim import compile_testbench, counts, designs, listed, run_folder, simulate  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from model import model_parameters  # noqa: E402

REFERENCE_BENCH = ROOT / "bench" / "logic" / "sar_logic_bench.sv"
MODEL_BENCH     = ROOT / "bench" / "logic" / "sar_logic_model_bench.sv"
MODEL           = ROOT / "model" / "snecta_model.sv"

SEED  = 1
SHOWN = 5
VREF  = 1.2
LSB   = 2 * VREF / 1024
LINES = ["sample", "cmp_clk", "set", "bitp", "bitn", "valid", "code"]


def ideal_parameters(folder):
    """The model's parameter file with ideal bit steps and nothing else.

    The plates of bits 4 and 2 hold none of the input, so the model holds
    the input times one less their 20 units' share. Steps of 512/532 LSB
    make that exactly the ideal code.
    """
    steps = [LSB * 2 ** bit * 512 / 532 for bit in range(9)]
    path = folder / "ideal.parameters"
    path.write_text(model_parameters(steps, VREF, 0.0, 0.0, 0.0, None, None, SEED))
    return path


def run_part(folder, name, part, top, sources, plusargs, names=()):
    """Counts and first mismatches of one testbench run, which must make checks."""
    vvp = folder / f"{part}_{name}.vvp"
    compile_testbench(top, sources, vvp)
    text = simulate(vvp, folder / f"{part}_{name}.log", plusargs)
    found = counts(text, ["checks", "failures", *names])
    if found["checks"] == 0:
        raise MeasureError(f"{name}, {part}: the testbench made no check")
    return found, listed(text, "mismatch")[:SHOWN]


def main():
    folder = run_folder("logic_bench")
    parameters = ideal_parameters(folder)
    line_counts = [f"{line} mismatches" for line in LINES]
    failures = 0
    checks = {"reference": set(), "model": set()}

    for name, design in designs().items():

        # Against the cycle-level reference
        found, shown = run_part(folder, name, "reference", "sar_logic_bench", [design, REFERENCE_BENCH],
                                [f"+seed={SEED}"])
        print(f"{name}, reference: {found['checks']} checks, {found['failures']} mismatches")
        for line in shown:
            print(f"    {line}")
        checks["reference"].add(found["checks"])
        failures += found["failures"]

        # Closed loop around sar_core_model beside snecta_model
        found, shown = run_part(folder, name, "model", "sar_logic_model_bench", [design, MODEL, MODEL_BENCH],
                                [f"+seed={SEED}", f"+vref={VREF}", f"+model_parameters={parameters}"],
                                ["codes", "ideal failures", *line_counts])
        if found["codes"] == 0:
            raise MeasureError(f"{name}, model: no code was checked against the model")
        by_line = ", ".join(f"{key} {found[key]}" for key in line_counts if found[key])
        print(f"{name}, model: {found['checks']} checks, {found['failures']} mismatches, {found['codes']} codes, "
              f"{found['ideal failures']} codes off ideal" + (f" ({by_line})" if by_line else ""))
        for line in shown:
            print(f"    {line}")
        checks["model"].add(found["checks"])
        failures += found["failures"]

    # Both designs see the same stimulus, so a differing count means one stopped early
    for part, seen in checks.items():
        if len(seen) != 1:
            raise MeasureError(f"the {part} runs made different numbers of checks: {sorted(seen)}")

    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)

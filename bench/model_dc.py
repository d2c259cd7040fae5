#!/usr/bin/env python3
# ==============================================================================
# model_dc.py : model against transistor codes on the converter's DC inputs
# ==============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from measure import model_fit  # noqa: E402
from measure.converter_post import FITTED, convert, residues  # noqa: E402
from measure.waveform import read_table  # noqa: E402

IP_TOP = ROOT / "build" / "ip" / "snecta.spice"


def main():
    settings = model.environment()
    folder = settings["dir"]
    header_text = settings["header"].read_text()
    netlist = settings["netlist"]
    print(f"model_dc: corner {settings['corner']}, {settings['vdd']} V, {settings['temp']} C")

    # --------------------------------------------------------------------------
    # Transistor converter and DC block figures
    # --------------------------------------------------------------------------
    # Only the offset and the bit steps bear on a DC code. The transistor run
    # has nominal devices and silent noise, so the model runs without mismatch,
    # noise or sampler distortion, and every decision is in time.

    if not IP_TOP.is_file():
        raise model.BenchError(f"{IP_TOP} is missing; run make first")
    bench = ROOT / "bench"
    logs = model.run_all([
        ("converter", lambda: model.simulate(folder / "converter", (bench / "converter.sp").read_text(),
                                             header_text, netlist)),
        ("offset", lambda: model.simulate(folder / "offset", (bench / "comparator_memory.sp").read_text(),
                                          header_text, netlist)),
        ("steps", lambda: model.simulate(folder / "steps", (bench / "model_steps.sp").read_text(),
                                         header_text, netlist)),
    ])

    table = read_table(folder / "converter" / "conversions.txt")
    vin, codes, *_ = convert(table, settings["vdd"], 1 / settings["fclk"])
    measured = residues(table, settings["vdd"], 1 / settings["fclk"])
    offset = model_fit.figure(logs["offset"], "offset_after_zero_mv") * 1e-3
    memory = model_fit.figure(logs["offset"], "memory_mv") * 1e-3
    steps, top_load = model.measured_steps(folder, settings["fclk"])
    model.print_figure("offset_mv", offset * 1e3)
    model.print_figure("memory_mv", memory * 1e3)
    for bit in range(model.BITS - 2, -1, -1):
        model.print_figure(f"step_{bit}_mv", steps[bit] * 1e3, 5)
    model.print_figure("top_load_per_v", top_load, 6)
    share = model.tracked_share(steps, settings["vref"], top_load)
    model.print_figure("tracked_share_pct", 100 * share, 3)

    # --------------------------------------------------------------------------
    # Model on the same inputs
    # --------------------------------------------------------------------------

    executable = model.build_model(folder / "model")
    (folder / "model").mkdir(exist_ok=True)
    inputs = folder / "model" / "inputs.txt"
    inputs.write_text("".join(f"{value:.9e}\n" for value in vin))
    parameters = model.model_parameters(steps, settings["vref"], offset, 0.0, 0.0, None, None, 1, memory, top_load)
    model_codes, _ = model.run_model(executable, folder / "model", "dc", parameters, settings, len(vin),
                                     mode="list", inputs=str(inputs))

    # --------------------------------------------------------------------------
    # Decision levels
    # --------------------------------------------------------------------------
    # Along the transistors' own decisions the model's residue is the held
    # difference less the kept steps, taken in the plates' charge. Its difference
    # from the measured top plates moves the model's decision levels, so an
    # input closer to a level than that difference may take the neighbouring
    # code.

    lsb = 2 * model.FULL_SCALE / 2 ** model.BITS
    decided = (codes[:, None].astype(int) >> np.arange(model.BITS - 1, -1, -1)[None, :]) & 1
    kept = (2 * decided[:, :-1] - 1) * steps[::-1][None, :]
    kept_charge = (2 * decided[:, :-1] - 1) * model.plate_charge(steps[::-1], top_load)[None, :]
    before = np.concatenate([np.zeros((len(vin), 1)), np.cumsum(kept_charge, axis=1)], axis=1)
    held = model.held_difference(vin, share, top_load)
    modelled_residue = model.plate_difference(model.plate_charge(held, top_load)[:, None] - before, top_load)
    level_error = (measured - modelled_residue) / lsb
    previous = np.concatenate([[0], decided[:-1, -1]])[:, None]
    threshold = offset + memory * np.concatenate([previous, decided[:, :-1]], axis=1)
    distance = np.abs(measured - threshold) / lsb

    difference = np.abs(model_codes - codes)
    for index, (value, transistor, modelled) in enumerate(zip(vin, codes, model_codes), 1):
        row = index - 1
        print(f"input {index}: {1e3 * value:9.3f} mV  transistors {int(transistor):4d}  model {int(modelled):4d}"
              f"  level error {np.abs(level_error[row]).max():.3f} LSB"
              f"  nearest level {distance[row].min():.3f} LSB (D{model.BITS - 1 - int(distance[row].argmin())})")
    # The error at D9 is the hold's alone. Each later change is split into a
    # part in proportion to the kept step and a part that follows the sign
    # of the decision just taken, which charge left on the top plates by the
    # comparator would give.
    hold_gain = np.polyfit(vin, level_error[:, 0] * lsb, 1)[0]
    change = np.diff(level_error, axis=1).ravel() * lsb
    terms = np.column_stack([kept.ravel(), (2 * decided[:, :-1] - 1).ravel()])
    (step_gain, kick), *_ = np.linalg.lstsq(terms, change, rcond=None)
    unexplained = change - terms @ np.array([step_gain, kick])

    # The row holds the eight inputs of the DC row; the two near full scale
    # are printed beside them.
    print(f"agreement_lsb = {int(difference[:FITTED].max())}")
    print(f"end_agreement_lsb = {int(difference[FITTED:].max())}")
    model.print_figure("level_error_lsb", np.abs(level_error).max(), 3)
    model.print_figure("hold_gain_pct", 100 * hold_gain, 3)
    model.print_figure("step_gain_pct", 100 * step_gain, 3)
    model.print_figure("kick_lsb", kick / lsb, 3)
    model.print_figure("level_rest_lsb", np.sqrt(np.mean(unexplained ** 2)) / lsb, 3)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_dc: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in simulations and model runs")
    return 0


if __name__ == "__main__":
    sys.exit(model.run(main, "model_dc"))

#!/usr/bin/env python3
# ==============================================================================
# model.py : block runs, fits and the model's SNDR and linearity
# ==============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model_fit  # noqa: E402
from measure.delay import fit_polarities, read_delay_table, slower  # noqa: E402
from measure.harmonics import fit_error, held_harmonics, sfdr_from_harmonics  # noqa: E402
from measure.linearity import RampRangeError, ramp_ends, ramp_linearity, worst  # noqa: E402
from measure.spectrum import analyse  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BITS          = 10
FULL_SCALE    = 1.2        # V, differential peak
CYCLES        = 14
SIMULATIONS   = 2          # ngspice runs at a time
DRAWS         = [1001, 1002, 1003, 1004]

SINE_POINTS   = 4096
SINE_CYCLES   = 1983       # 2.4207 MHz at 5 MS/s, odd so that all 4096 phases differ
BACKOFF_DB    = -0.5       # the customary test level, printed beside full scale
RAMP_POINTS   = 16384
RAMP_MARGIN   = 0.06       # V beyond full scale at each end

# Sampler run: 32 conversions of sampler_sfdr.sp's 2.42 MHz sine, 15.5 cycles
SAMPLER_POINTS = 32
SAMPLER_CYCLES = 15
SAMPLER_PERIOD = 200e-9
SAMPLER_HOLD   = 10e-9     # after sample falls, where sampler_sfdr.sp reads the held value
SAMPLER_ORDER  = 11
MODEL_ORDER    = 15        # highest power that snecta_model.sv takes

# Bit step deck timing, as in bench/model_steps.sp: the first rise of
# cmp_clk, the delay of each set after a fall, and how long before a rise
# the plates are read, in the comparator's reset as in a conversion
STEP_RISE  = 5e-9
STEP_LAG   = 0.5e-9
STEP_EARLY = 0.3e-9

# Bits whose bottom plates follow the input while sample is high, as in
# sar_core and snecta_model.sv
TRACKED_BITS = (4, 2)

# comparator_delay.sp alternates the input's sign, and its 1 mV fit decision
# drives q up, so q rises at 1, 5, 20 and 100 mV and falls at the others.
DELAY_INPUTS_MV = [1, 2, 5, 10, 20, 50, 100, 200]
RISING_MV       = [1, 5, 20, 100]
VX              = 1.0

# the simulator settings of signoff's own deck runs, so that figures agree
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    """A run or a figure that the bench cannot make."""


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_FCLK", "SIGNOFF_VREF", "SIGNOFF_VREFMID", "SIGNOFF_VINCM"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    settings = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    for name in ("vdd", "temp", "fclk", "vref", "vrefmid", "vincm"):
        settings[name] = float(settings[name])
    for name in ("dir", "header", "netlist"):
        settings[name] = Path(settings[name])
    for name in ("header", "netlist"):
        if not settings[name].is_file():
            raise BenchError(f"{settings[name]} is missing")
    return settings


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def kit_cells(header_text, deck_text):
    """Subcircuits of the kit's standard cells that the deck uses, from the kit's own netlist."""
    names = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck_text)))
    if not names:
        return ""
    match = re.search(r"(\S*/sky130A)/libs\.tech/", header_text)
    if not match:
        raise BenchError("the header names no sky130A kit folder")
    library = Path(match.group(1)) / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    text = library.read_text()
    cells = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise BenchError(f"{name} is not in {library}")
        cells.append(found.group(0))
    return "\n".join(cells) + "\n"


def mismatch_header(header_text, seed):
    """The header with device mismatch on and its own seed."""
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header_text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise BenchError("the header has no single MC_MM_SWITCH=0 and .option seed line")
    return text


def sampler_deck():
    """bench/sampler_sfdr.sp cut to 32 held samples, writing only the held record."""
    text = (ROOT / "bench" / "sampler_sfdr.sp").read_text()
    checks = [r"^\.param fin\s+= 2\.421875e6$", r"^\.param period\s+= 200n$", r"^\.param window\s+= 450n$",
              r"^vsrcp\s+srcp\s+0\s+sin\(\{vincm\} 0\.6 \{fin\} 0 0 0\)$",
              r"^vsrcn\s+srcn\s+0\s+sin\(\{vincm\} 0\.6 \{fin\} 0 0 180\)$", r"^\.options reltol=\S+$"]
    for check in checks:
        if not re.search(check, text, re.MULTILINE):
            raise BenchError(f"sampler_sfdr.sp no longer matches {check}")
    stop = 450e-9 + SAMPLER_POINTS * 200e-9
    text, count = re.subn(r"^\.param stop\s+= \S+$", f".param stop    = {stop * 1e6:.2f}u", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("sampler_sfdr.sp has no single stop time")
    text = re.sub(r"^\.save .*$\n", "", text, flags=re.MULTILINE)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.MULTILINE | re.DOTALL)
    if not control:
        raise BenchError("sampler_sfdr.sp has no control section")
    lines = text.splitlines()
    lines.insert(1, f"* Written by bench/model.py from sampler_sfdr.sp: {SAMPLER_POINTS} samples.")
    text = "\n".join(lines) + "\n"
    return text.replace(control.group(0), "\n".join([
        ".save v(sample) v(xcore.topp) v(xcore.topn) v(vdd)",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        "wrdata held.txt v(sample) v(xcore.topp) v(xcore.topn)",
        ".endc"]))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(folder, deck_text, header_text, netlist, substitutions=()):
    """Run one deck in its own folder with ngspice; returns the log.

    The deck's title line stays first, then the header, the cells and the
    kit cells that it uses.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "header.spice").write_text(header_text)
    title, _, body = deck_text.partition("\n")
    for old, new in substitutions:
        if old not in body:
            raise BenchError(f"{folder.name}: the deck has no {old}")
        body = body.replace(old, new)
    body = body.replace("$ROOT", str(ROOT))
    included = [Path(name) for name in re.findall(r"^\.include\s+(\S+)", body, re.MULTILINE)]
    used = body + "".join(path.read_text() for path in included if path.is_file())
    (folder / "kit_cells.spice").write_text(kit_cells(header_text, used))
    (folder / "run.sp").write_text("\n".join([
        title, ".include header.spice", f".include {netlist}", ".include kit_cells.spice", body]))
    environment_copy = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment_copy)
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"{folder.name}: ngspice ended with status {result.returncode}")
    errors = [line for line in text.splitlines() if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{folder.name}: {errors[0].strip()}")
    return text


def run_all(jobs):
    """Run (name, function) pairs, SIMULATIONS at a time; a failure ends the bench."""
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def build_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "snecta_model.vvp"
    sources = [ROOT / "model" / "snecta_model.sv", ROOT / "model" / "snecta_model_tb.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return executable


def model_parameters(steps, vref, offset, noise, ktc, delays, sampler, seed, memory=0.0, top_load=0.0):
    """Lines of the model's parameter file.

    steps are the differential steps (V) of bits 0 to 8 at vref; offset is
    the offset after a 0 and memory the offset after a 1 less it; delays maps
    rise and fall to (t0, tau) in s, or is None for decisions that are always
    in time; sampler is (amplitude, frequency, static, moving) or None;
    top_load is a of the plates' charge x + a |x| x, in 1/V.
    """
    lines = [f"weight_{bit} {step / vref:.12e}" for bit, step in enumerate(steps)]
    amplitude, frequency, static, moving = sampler if sampler else (FULL_SCALE, 1e6, [], [])
    for name, terms in (("static", static), ("slope", moving)):
        padded = np.zeros(MODEL_ORDER + 1)
        padded[:len(terms)] = terms
        lines += [f"{name}_{index} {value:.12e}" for index, value in enumerate(padded)]
    rise, fall = (delays["rise"], delays["fall"]) if delays else ((0.0, 0.0), (0.0, 0.0))
    lines += [
        f"offset_v {offset:.12e}",
        f"memory_v {memory:.12e}",
        f"top_load_per_v {top_load:.12e}",
        f"noise_v {noise:.12e}",
        f"ktc_v {ktc:.12e}",
        f"t0_rise_ns {rise[0] * 1e9:.12e}",
        f"tau_rise_ns {rise[1] * 1e9:.12e}",
        f"t0_fall_ns {fall[0] * 1e9:.12e}",
        f"tau_fall_ns {fall[1] * 1e9:.12e}",
        f"vx_v {VX:.12e}",
        f"fit_amplitude_v {amplitude:.12e}",
        f"fit_frequency_hz {frequency:.12e}",
        f"seed {seed}",
    ]
    return "\n".join(lines) + "\n"


def run_model(executable, folder, name, parameters, settings, points, **stimulus):
    """Codes and held differences of one model run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.parameters").write_text(parameters)
    output = folder / f"{name}.codes"
    arguments = [f"+model_parameters={folder / (name + '.parameters')}", f"+output={output}",
                 f"+points={points}", f"+fclk={settings['fclk']}", f"+vref={settings['vref']}",
                 f"+vrefmid={settings['vrefmid']}", f"+vincm={settings['vincm']}"]
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(executable)] + arguments, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"model run {name} ended with status {result.returncode}, see {name}.log")
    try:
        record = np.loadtxt(output, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"model run {name}: {error}") from None
    if record.shape != (points, 2):
        raise BenchError(f"model run {name} wrote {record.shape[0]} lines, {points} expected")
    return record[:, 0].astype(int), record[:, 1]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_jobs(settings, folder, header_text, draws):
    netlist = settings["netlist"]
    bench = ROOT / "bench"

    def deck(name):
        return (bench / name).read_text()

    jobs = [
        ("sampler", lambda: simulate(folder / "sampler", sampler_deck(), header_text, netlist)),
        ("steps", lambda: simulate(folder / "steps", deck("model_steps.sp"), header_text, netlist)),
        ("delay", lambda: simulate(folder / "delay", deck("comparator_delay.sp"), header_text, netlist)),
        ("offset", lambda: simulate(folder / "offset", deck("comparator_memory.sp"), header_text, netlist)),
        ("noise", lambda: simulate(folder / "noise", deck("comparator_noise.sp"), header_text, netlist)),
        ("cdac", lambda: simulate(folder / "cdac", deck("model_cdac.sp"), header_text, netlist)),
    ]
    for seed in draws:
        jobs.append((f"cdac_{seed}", lambda seed=seed: simulate(
            folder / f"cdac_{seed}", deck("model_cdac.sp"), mismatch_header(header_text, seed), netlist)))
    return jobs


def comparator_figures(logs):
    delays = read_delay_table(logs["delay"], DELAY_INPUTS_MV)
    fits = fit_polarities(delays, RISING_MV, VX)
    return {
        "delays": delays,
        "fits": fits,
        "offset": model_fit.figure(logs["offset"], "offset_after_zero_mv") * 1e-3,
        "memory": model_fit.figure(logs["offset"], "memory_mv") * 1e-3,
        "noise": model_fit.figure(logs["noise"], "noise_mv") * 1e-3,
    }


def measured_steps(folder, fclk):
    """Bit steps (V) and the top-plate load coefficient (1/V) of the steps deck."""
    period = 1 / fclk
    table = read_table(folder / "steps" / "steps.txt")
    steps = model_fit.bit_steps(table, STEP_RISE + period / 2 + STEP_LAG, 2 * period, period,
                                settle=period / 2 + STEP_LAG + STEP_EARLY)
    return steps, model_fit.top_load(table, STEP_RISE, period, STEP_EARLY, steps)


def plate_charge(x, top_load):
    """The plates' charge in volts of difference, x + a |x| x, as snecta_model.sv takes it."""
    return x + top_load * np.abs(x) * x


def plate_difference(charge, top_load):
    """Inverse of plate_charge."""
    if top_load == 0:
        return np.asarray(charge, dtype=float)
    magnitude = (np.sqrt(1 + 4 * top_load * np.abs(charge)) - 1) / (2 * top_load)
    return np.sign(charge) * magnitude


def tracked_share(steps, vref, top_load):
    """Share of the input that the tracked bits' plates take off the held difference, as snecta_model.sv takes it."""
    return sum(plate_charge(steps[bit], top_load) for bit in TRACKED_BITS) / vref


def held_difference(value, share, top_load):
    """Top-plate difference after the hold, in the model, for an input held with no error."""
    return plate_difference(plate_charge(value, top_load) - share * value, top_load)


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


# ------------------------------------------------------------------------------
# Sampler fit
# ------------------------------------------------------------------------------

def sampler_fit(folder, settings, share, top_load):
    """Held record of the 32-point run and its error against input and slope.

    The error is taken against the held difference that the tracked bits'
    share leaves, so it holds the sampler's own distortion alone.
    """
    instants, held = model_fit.held_record(read_table(folder / "sampler" / "held.txt"), settings["vdd"],
                                           SAMPLER_POINTS, SAMPLER_HOLD, SAMPLER_PERIOD)
    frequency = 2.421875e6
    omega = 2 * np.pi * frequency
    value = FULL_SCALE * np.sin(omega * instants)
    slope = FULL_SCALE * omega * np.cos(omega * instants)
    error = held - held_difference(value, share, top_load)
    static, moving, residual = fit_error(value, slope, error, FULL_SCALE, frequency, SAMPLER_ORDER)
    return {"held": held, "frequency": frequency, "static": static, "moving": moving, "residual": residual,
            "sfdr": model_fit.sampler_sfdr(held, SAMPLER_CYCLES)}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    settings = environment()
    folder = settings["dir"]
    header_text = settings["header"].read_text()
    fs = settings["fclk"] / CYCLES
    print(f"model: corner {settings['corner']}, {settings['vdd']} V, {settings['temp']} C")

    logs = run_all(block_jobs(settings, folder, header_text, DRAWS))

    # --------------------------------------------------------------------------
    # Block figures
    # --------------------------------------------------------------------------

    comparator = comparator_figures(logs)
    for mv in DELAY_INPUTS_MV:
        print_figure(f"delay_{mv}mv_ns", comparator["delays"][mv] * 1e9)
    for polarity, (t0, tau) in comparator["fits"].items():
        print_figure(f"t0_{polarity}_ns", t0 * 1e9)
        print_figure(f"tau_{polarity}_ns", tau * 1e9, 5)
    worst_polarity = slower(comparator["fits"], 1e-3, VX)
    print(f"slower polarity at 1 mV: q {worst_polarity}s")
    print_figure("t0_ns", comparator["fits"][worst_polarity][0] * 1e9)
    print_figure("tau_ns", comparator["fits"][worst_polarity][1] * 1e9, 5)
    print_figure("offset_mv", comparator["offset"] * 1e3)
    print_figure("memory_mv", comparator["memory"] * 1e3)
    print_figure("noise_mv", comparator["noise"] * 1e3)

    steps, top_load = measured_steps(folder, settings["fclk"])
    lsb = 2 * FULL_SCALE / 2**BITS
    for bit in range(BITS - 2, -1, -1):
        print_figure(f"step_{bit}_mv", steps[bit] * 1e3, 5)
    print_figure("attenuation_pct", 100 * (1 - steps.sum() / (lsb * (2 ** (BITS - 1) - 1))), 3)
    print_figure("top_load_per_v", top_load, 6)
    share = tracked_share(steps, settings["vref"], top_load)
    print_figure("tracked_share_pct", 100 * share, 3)

    nominal = model_fit.capacitances(logs["cdac"])
    drawn = {seed: model_fit.capacitances(logs[f"cdac_{seed}"]) for seed in DRAWS}
    array = (nominal["p"].sum() + nominal["n"].sum()) / 2
    ktc = model_fit.ktc_rms(array, settings["temp"])
    print_figure("array_pf", array * 1e12)
    print_figure("ktc_uv", ktc * 1e6, 2)
    for index, seed in enumerate(DRAWS, 1):
        print(f"mismatch_seed_{index} = {seed}")
    print_figure("mismatch_sigma_pct", 100 * model_fit.unit_sigma(nominal, list(drawn.values())), 4)

    sampler = sampler_fit(folder, settings, share, top_load)
    amplitudes, phases = held_harmonics(sampler["static"], sampler["moving"], FULL_SCALE,
                                        sampler["frequency"], SAMPLER_ORDER)
    for harmonic in range(3, SAMPLER_ORDER + 1, 2):
        print_figure(f"sampler_hd{harmonic}_dbc", 20 * np.log10(amplitudes[harmonic] / amplitudes[1]), 2)
        print_figure(f"sampler_hd{harmonic}_deg", phases[harmonic], 1)
    print_figure("sampler_fit_residual_uv", sampler["residual"] * 1e6, 2)
    print_figure("sampler_fit_sfdr_db", sfdr_from_harmonics(amplitudes), 2)
    print_figure("sampler_sfdr_db", sampler["sfdr"], 2)

    # --------------------------------------------------------------------------
    # Model runs
    # --------------------------------------------------------------------------

    executable = build_model(folder / "model")
    models = folder / "model"
    fits = (FULL_SCALE, sampler["frequency"], sampler["static"], sampler["moving"])

    # the model's sampler alone on the sampler run's sine
    parameters = model_parameters(steps, settings["vref"], comparator["offset"], 0.0, 0.0, comparator["fits"],
                                  fits, DRAWS[0], comparator["memory"], top_load)
    _, held = run_model(executable, models, "sampler", parameters, settings, 2 * SAMPLER_POINTS,
                        mode="sine", amplitude=FULL_SCALE, cycles=2 * SAMPLER_CYCLES + 1)
    model_sampler = analyse(held)
    if model_sampler["bin"] != 2 * SAMPLER_CYCLES + 1:
        raise BenchError("the model's sampler record has its signal in the wrong bin")
    print_figure("model_sampler_sfdr_db", model_sampler["sfdr_db"], 2)

    def draw_job(seed):
        weights = steps * model_fit.step_ratios(nominal, drawn[seed])
        noisy = model_parameters(weights, settings["vref"], comparator["offset"], comparator["noise"], ktc,
                                 comparator["fits"], fits, seed, comparator["memory"], top_load)
        quiet = model_parameters(weights, settings["vref"], comparator["offset"], 0.0, 0.0,
                                 comparator["fits"], fits, seed, comparator["memory"], top_load)
        codes, _ = run_model(executable, models, f"sine_{seed}", noisy, settings, SINE_POINTS,
                             mode="sine", amplitude=FULL_SCALE, cycles=SINE_CYCLES)
        sine = analyse(codes)
        level = FULL_SCALE * 10 ** (BACKOFF_DB / 20)
        codes, _ = run_model(executable, models, f"backoff_{seed}", noisy, settings, SINE_POINTS,
                             mode="sine", amplitude=level, cycles=SINE_CYCLES)
        backoff = analyse(codes)
        low, high = -FULL_SCALE - RAMP_MARGIN, FULL_SCALE + RAMP_MARGIN
        codes, _ = run_model(executable, models, f"ramp_{seed}", quiet, settings, RAMP_POINTS,
                             mode="ramp", **{"from": low, "to": high})
        # A converter that cannot reach an end code over the ramp, which runs
        # past full scale, has lost those codes: each has a DNL of -1, and
        # the INL, taken between the end transitions, is not defined, nor
        # are the end transitions, which lie beyond the ramp. The sine's
        # figures stand.
        try:
            ends = ramp_ends(codes, low, high, BITS)
        except RampRangeError:
            ends = None
        try:
            dnl, inl = ramp_linearity(codes, BITS)
            dnl, inl = worst(dnl), worst(inl)
        except RampRangeError as short:
            print(f"draw {seed}: {short}; the codes beyond are missing, INL not measured")
            dnl, inl = 1.0, None
        for result in (sine, backoff):
            if result["bin"] != SINE_CYCLES:
                raise BenchError(f"draw {seed}: the signal is in bin {result['bin']}, not {SINE_CYCLES}")
        return {"sndr": sine["sndr_db"], "sfdr": sine["sfdr_db"], "backoff_sndr": backoff["sndr_db"],
                "backoff_sfdr": backoff["sfdr_db"], "ends": ends, "dnl": dnl, "inl": inl}

    # The ramp runs without noise, so each code's width is its static one and
    # not the scatter of 16 samples a code.
    draws = run_all([(seed, lambda seed=seed: draw_job(seed)) for seed in DRAWS])
    results = [draws[seed] for seed in DRAWS]
    for seed, result in draws.items():
        print(f"draw {seed}: sndr {result['sndr']:.2f} dB, sfdr {result['sfdr']:.2f} dB, "
              f"{BACKOFF_DB} dBFS sndr {result['backoff_sndr']:.2f} dB, "
              + (f"end transitions {result['ends'][0]:.5f} and {result['ends'][1]:.5f} V, "
                 if result["ends"] is not None
                 else f"end transitions beyond the ramp's +-{FULL_SCALE + RAMP_MARGIN:.2f} V, ")
              + f"dnl {result['dnl']:.3f} LSB, "
              + (f"inl {result['inl']:.3f} LSB" if result["inl"] is not None else "inl not measured"))

    # --------------------------------------------------------------------------
    # Converter figures, worst over the draws
    # --------------------------------------------------------------------------

    # A quantiser of exactly +-1.2 V has its end transitions one LSB inside
    # full scale. The margin is how far the model's lie outside those, so a
    # negative one clips a full-scale sine.
    sndr = min(result["sndr"] for result in results)
    print(f"input {SINE_CYCLES * fs / SINE_POINTS / 1e6:.4f} MHz at 0 dBFS (+-{FULL_SCALE} V) "
          f"and at {BACKOFF_DB} dBFS, {SINE_POINTS} conversions, worst of {len(DRAWS)} mismatch draws")
    print_figure("sndr_db", sndr, 2)
    print_figure("sfdr_db", min(result["sfdr"] for result in results), 2)
    print_figure("enob", (sndr - 1.76) / 6.02, 3)
    print_figure("sndr_m05dbfs_db", min(result["backoff_sndr"] for result in results), 2)
    print_figure("sfdr_m05dbfs_db", min(result["backoff_sfdr"] for result in results), 2)
    ideal_end = FULL_SCALE - lsb
    if all(result["ends"] is not None for result in results):
        print_figure("range_low_v", max(result["ends"][0] for result in results), 5)
        print_figure("range_high_v", min(result["ends"][1] for result in results), 5)
        print_figure("range_margin_mv", 1e3 * min(min(-ideal_end - result["ends"][0], result["ends"][1] - ideal_end)
                                                 for result in results), 2)
    else:
        print("range_low_v, range_high_v and range_margin_mv not printed: a draw's ramp did not reach both end codes")
    print_figure("dnl_lsb", max(result["dnl"] for result in results), 3)
    if all(result["inl"] is not None for result in results):
        print_figure("inl_lsb", max(result["inl"] for result in results), 3)
    else:
        print("inl_lsb not printed: a draw's ramp did not reach both end codes")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in simulations and model runs")
    return 0


def run(main_function, name):
    try:
        return main_function()
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    if shutil.which("ngspice") is None or shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("model: ngspice, iverilog and vvp are needed", file=sys.stderr)
        sys.exit(1)
    sys.exit(run(main, "model"))

#!/usr/bin/env python3
# ==============================================================================
# figures.py : datasheet plots from bench runs at worst corners
# ==============================================================================

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from doc.results import ResultsError, corner_names, load_config, read_printed, read_values, worst  # noqa: E402
from measure.delay import fit_regeneration  # noqa: E402
from measure.sampler_post import held_samples  # noqa: E402
from measure.spectrum import analyse, power_spectrum  # noqa: E402
from measure.waveform import MeasureError, column, crossings, read_table, value_at  # noqa: E402

CONFIG  = "signoff/snecta.toml"
RUN     = "build/signoff/snecta"
WORK    = "build/figures"
FIGURES = "doc/figures"
RECORD  = "figures.md"

# about 640 x 400 pixels
SIZE = (6.4, 4.0)
DPI  = 100

# cycles of the 70 MHz clock in one conversion
CYCLES = 14

DELAY_FIGURE = re.compile(r"^delay_(\d+(?:p\d+)?)mv_ns$")

# Records that the model bench leaves under its run folder for each mismatch
# draw, one conversion a line with the code first: the full-scale sine of the
# sndr row and the slow ramp.
MODEL_RECORDS = "model"
MODEL_SINE    = "sine_*.codes"
MODEL_RAMP    = "ramp_*.codes"


# benches run so far, so that two plots of one run share it
SIMULATED = set()


class FigureError(Exception):
    """A plot that cannot be drawn from its run."""


def printed_figure(path, name):
    printed = read_printed(path)
    if name not in printed:
        raise FigureError(f"{path} does not print {name}")
    return printed[name]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def worst_corner(config, values, row_name, forced):
    """Corner of the row's worst figure in a signoff run, and why it was taken."""
    if forced:
        return forced, "the corner given on the command line"
    if values is None:
        raise FigureError(f"no signoff run to take the worst corner of {row_name} from; give --run or --corner")
    rows = {row["name"]: row for row in config["rows"]}
    if row_name not in values:
        raise FigureError(f"the signoff run has no figure of row {row_name}")
    _, where = worst(rows[row_name], values[row_name])
    corner = re.split(r"[ ,]", where)[0]
    if corner not in corner_names(config):
        raise FigureError(f"row {row_name} is worst at {where!r}, which names no corner")
    return corner, f"the worst corner of row {row_name} ({where})"


def simulate(bench, corner, work, jobs):
    """Run one bench at one corner; the run folder of that corner."""
    out = work / f"{bench}_{corner}"
    folder = out / "spec" / bench / corner
    shown = " ".join(["signoff", "sim", CONFIG, bench, "--corner", corner])
    if (bench, corner) in SIMULATED:
        return folder, shown
    arguments = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs), "--out", str(out)]
    print("figures: " + " ".join(arguments), flush=True)
    try:
        done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise FigureError(f"signoff sim cannot start: {error}") from None
    (work / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)

    # sim exits 1 when a row is missed, which is no fault of the run itself.
    # A failed run's summary line ends by naming its log.
    summary = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", done.stdout)
    if done.returncode not in (0, 1) or not summary or "; see " in summary[1]:
        raise FigureError(f"{bench} at {corner} did not run; see {work / f'{bench}_{corner}.log'}")
    if not folder.is_dir():
        raise FigureError(f"{folder} is missing after the run")
    SIMULATED.add((bench, corner))
    return folder, shown


# ------------------------------------------------------------------------------
# Comparator delay
# ------------------------------------------------------------------------------

def delay_points(printed, table):
    """(input V, delay s, q rising) of each delay_Xmv_ns figure, from its decision in the record.

    The sign of the input at the clock edge of the last decision of that size
    gives the edge of q.
    """
    time = column(table, "time")
    vdd = float(np.median(column(table, "v(vdd)")))
    edges = crossings(time, column(table, "v(clk)"), vdd / 2, 1)
    if edges.size == 0:
        raise FigureError("the clock never rises in the delay record")
    inputs = value_at(time, column(table, "v(inp)") - column(table, "v(inn)"), edges)

    points = []
    for name, delay_ns in printed.items():
        match = DELAY_FIGURE.match(name)
        if not match:
            continue
        size = float(match[1].replace("p", ".")) * 1e-3
        near = np.nonzero(np.abs(np.abs(inputs) - size) <= 0.1 * size)[0]
        if near.size == 0:
            raise FigureError(f"no decision of the record has a {size * 1e3:g} mV input for {name}")
        points.append((size, delay_ns * 1e-9, bool(inputs[near[-1]] > 0)))
    if not points:
        raise FigureError("the delay bench printed no delay_Xmv_ns figure")
    return sorted(points)


def fits(points):
    """t0 and tau for each edge of q, with delay = t0 + tau ln(1 V / dVin)."""
    found = {}
    for rising in (True, False):
        chosen = [(size, delay) for size, delay, edge in points if edge == rising]
        try:
            found[rising] = fit_regeneration([size for size, _ in chosen], [delay for _, delay in chosen])
        except MeasureError as error:
            raise FigureError(f"q {'rising' if rising else 'falling'}: {error}") from None
    return found


def draw_delay(folder, limit, path):
    points = delay_points(read_printed(folder / "run.log"), read_table(folder / "nodes.txt"))
    lines = fits(points)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    sweep = np.geomspace(1e-3, 200e-3, 100)
    for rising, marker, colour in ((True, "^", "tab:blue"), (False, "v", "tab:orange")):
        edge = "rising" if rising else "falling"
        sizes = [size for size, _, chosen in points if chosen == rising]
        delays = [delay for _, delay, chosen in points if chosen == rising]
        t0, tau = lines[rising]
        axes.plot(np.array(sizes) * 1e3, np.array(delays) * 1e9, marker, color=colour, label=f"q {edge}")
        axes.plot(sweep * 1e3, (t0 + tau * np.log(1 / sweep)) * 1e9, "-", color=colour, linewidth=1,
                  label=f"fit, q {edge}: tau {tau * 1e12:.0f} ps")
    axes.axhline(limit, color="tab:red", linestyle=":", linewidth=1, label=f"{limit:g} ns limit at 1 mV")
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100, 200], ["1", "2", "5", "10", "20", "50", "100", "200"])
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("clock edge to q (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    words = [f"q {'rising' if rising else 'falling'} t0 = {t0 * 1e9:.3f} ns and tau = {tau * 1e12:.1f} ps"
             for rising, (t0, tau) in lines.items()]
    return f"Fits with t0 at 1 V: {words[0]}, {words[1]}."


# ------------------------------------------------------------------------------
# Spectra and DNL
# ------------------------------------------------------------------------------

def spectrum_db(samples):
    """Frequency bins and their power against the signal bin, in dB."""
    spectrum = power_spectrum(samples)
    signal = spectrum.max()
    floor = signal * 1e-16
    return np.arange(spectrum.size), 10 * np.log10(np.maximum(spectrum, floor) / signal)


def draw_spectrum(samples, rate, title, path):
    result = analyse(samples)
    bins, power = spectrum_db(samples)
    frequency = bins * rate / len(samples) / 1e6
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    bottom = power[1:].min() - 10

    # stems for a short record, a trace for a long one
    if frequency.size <= 100:
        axes.vlines(frequency[1:], bottom, power[1:], color="tab:blue", linewidth=1.2)
    else:
        axes.plot(frequency[1:], power[1:], color="tab:blue", linewidth=0.6)
    axes.set_ylim(bottom, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"{title}, SFDR {result['sfdr_db']:.1f} dB, SNDR {result['sndr_db']:.1f} dB", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return result, frequency[result["bin"]]


def draw_sampler(folder, vdd, path):
    table = read_table(folder / "held.txt")
    samples = held_samples(table, vdd)
    holds = crossings(column(table, "time"), column(table, "v(sample)"), vdd / 2, -1)
    rate = 1 / float(np.median(np.diff(holds)))
    result, signal = draw_spectrum(samples, rate, f"{len(samples)} held samples", path)
    printed = printed_figure(folder / "post.log", "sfdr_db")
    return (f"{len(samples)} held samples at {rate / 1e6:.3g} MS/s, signal at {signal:.3g} MHz. "
            f"The bench printed sfdr_db = {printed:g}, and the plot gives {result['sfdr_db']:.2f} dB.")


def model_codes(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    try:
        codes = np.array([int(line.split()[0]) for line in path.read_text().splitlines() if line.strip()])
    except ValueError:
        raise FigureError(f"{path}: a line does not begin with a code") from None
    if codes.size == 0:
        raise FigureError(f"{path} holds no code")
    return codes


def model_records(folder, pattern):
    paths = sorted((folder / MODEL_RECORDS).glob(pattern))
    if not paths:
        raise FigureError(f"{folder / MODEL_RECORDS} holds no {pattern}")
    return paths


def worst_draw(figures, lowest):
    """(name, figure) of the worst draw: the lowest figure, or else the highest."""
    if not figures:
        raise FigureError("no draws")
    pick = min if lowest else max
    return pick(figures, key=lambda pair: pair[1])


def agrees(printed, drawn, places):
    if abs(printed - drawn) > 0.6 * 10 ** -places:
        raise FigureError(f"the bench printed {printed:g}, the worst record gives {drawn:.{places + 1}f}")


def draw_model_spectrum(folder, rate, path):
    records = {record.name: model_codes(record) for record in model_records(folder, MODEL_SINE)}
    name, _ = worst_draw([(name, analyse(codes)["sndr_db"]) for name, codes in records.items()], lowest=True)
    codes = records[name]
    result, signal = draw_spectrum(codes, rate, f"model, {codes.size} conversions", path)
    printed = printed_figure(folder / "command.log", "sndr_db")
    agrees(printed, result["sndr_db"], 2)
    return (f"{codes.size} conversions of {name}, the worst of {len(records)} mismatch draws, at "
            f"{rate / 1e6:.3g} MS/s with the signal at {signal:.3g} MHz. The bench printed sndr_db = {printed:g}.")


def draw_model_dnl(folder, path):
    # measure.linearity comes with the model bench, so it is imported only
    # when the model's plots are drawn.
    from measure.linearity import ramp_linearity

    records = {record.name: ramp_linearity(model_codes(record))[0]
               for record in model_records(folder, MODEL_RAMP)}
    name, largest = worst_draw([(name, float(np.max(np.abs(dnl)))) for name, dnl in records.items()], lowest=False)
    dnl = records[name]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(np.arange(1, dnl.size + 1), dnl, ".", markersize=2)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    printed = printed_figure(folder / "command.log", "dnl_lsb")
    agrees(printed, largest, 3)
    return (f"DNL of {name}, the worst of {len(records)} mismatch draws. "
            f"The bench printed dnl_lsb = {printed:g}.")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def write_record(path, entries, skipped, commit):
    lines = ["<!-- This record is generated by doc/figures/figures.py (make figures) and is not edited by hand. -->",
             "", "# Datasheet figures", "",
             f"Each plot below was drawn from the bench run named beside it, on commit {commit}.", "",
             "| Plot | Bench | Corner | Date | Command |", "|---|---|---|---|---|"]
    lines += [f"| {entry['file']} | {entry['bench']} | {entry['corner']}, {entry['why']} | {entry['date']} | "
              f"`{entry['command']}` |" for entry in entries]
    lines += ["", "The figures that each run gave are listed below.", ""]
    lines += [f"- {entry['file']}: {entry['caption']}" for entry in entries]
    if skipped:
        lines += ["", "The plots below were not drawn.", ""]
        lines += [f"- {name}: {reason}" for name, reason in skipped]
    path.write_text("\n".join(lines) + "\n")


def current_commit():
    """The commit of the tree, and whether its sources differ from it.

    doc/ is left out, because the make target redraws the layout picture there
    before the plots run.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise FigureError("git cannot name the commit; give --commit") from None
    return f"{commit} with uncommitted changes" if changed else commit


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches that the datasheet plots need and draw them.")
    parser.add_argument("--run", default=RUN, help=f"signoff run that gives each row's worst corner (default {RUN})")
    parser.add_argument("--corner", help="this corner for every plot, in place of the worst")
    parser.add_argument("--commit", help="commit named in the record (default: git describe)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (default 2)")
    args = parser.parse_args(argv)

    work, figures = ROOT / WORK, ROOT / FIGURES
    work.mkdir(parents=True, exist_ok=True)
    figures.mkdir(parents=True, exist_ok=True)
    entries, skipped = [], []
    try:
        config = load_config(CONFIG)
        commit = args.commit or current_commit()
        values = None
        if not args.corner:
            values = read_values(ROOT / args.run / "spec" / "values.csv", config)
        rows = {row["name"]: row for row in config["rows"]}
        corners = {corner["name"]: corner for corner in config["corners"]}

        def record(file, bench, corner, why, command, caption):
            entries.append({"file": file, "bench": bench, "corner": corner, "why": why, "command": command,
                            "date": datetime.date.today().isoformat(), "caption": caption})

        corner, why = worst_corner(config, values, "decision_time", args.corner)
        folder, command = simulate("comparator_delay", corner, work, args.jobs)
        caption = draw_delay(folder, rows["decision_time"]["max"], figures / "comparator_delay.png")
        record("comparator_delay.png", "comparator_delay", corner, why, command, caption)

        corner, why = worst_corner(config, values, "sampler_sfdr", args.corner)
        folder, command = simulate("sampler_sfdr", corner, work, args.jobs)
        caption = draw_sampler(folder, corners[corner]["vdd"], figures / "sampler_spectrum.png")
        record("sampler_spectrum.png", "sampler_sfdr", corner, why, command, caption)

        if "model" in config["benches"]:
            corner, why = worst_corner(config, values, "sndr", args.corner)
            folder, command = simulate("model", corner, work, args.jobs)
            rate = corners[corner]["params"]["fclk"] / CYCLES
            caption = draw_model_spectrum(folder, rate, figures / "model_spectrum.png")
            record("model_spectrum.png", "model", corner, why, command, caption)

            corner, why = worst_corner(config, values, "dnl", args.corner)
            folder, command = simulate("model", corner, work, args.jobs)
            caption = draw_model_dnl(folder, figures / "model_dnl.png")
            record("model_dnl.png", "model", corner, why, command, caption)
        else:
            reason = "signoff/snecta.toml has no bench named model yet"
            skipped += [("model_spectrum.png", reason), ("model_dnl.png", reason)]

        write_record(figures / RECORD, entries, skipped, commit)
    except (FigureError, ResultsError, MeasureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for entry in entries:
        print(f"figures: {entry['file']} at {entry['corner']}. {entry['caption']}")
    for name, reason in skipped:
        print(f"figures: {name} not drawn, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

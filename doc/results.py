#!/usr/bin/env python3
# ==============================================================================
# results.py : datasheet results table from signoff runs
# ==============================================================================

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG  = "signoff/snecta.toml"
PENDING = "signoff/pending"
RUN     = "build/signoff/snecta"
OUTPUT  = "doc/results.rst"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS      = {"schematic", "configured", "layout"}
STATUS_WORDS  = {"met", "missed", "measured", "not measured"}
FIGURE_LINE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Markers that let the datasheet include one part of the generated file
MODEL_MARK   = ".. model figures"
PENDING_MARK = ".. open items"


class ResultsError(Exception):
    """An input of the results table that is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Rows, benches and cells of a signoff configuration with its included files."""
    path = root / path
    text = read_toml(path)
    rows, benches, cells, library, corners = [], {}, {}, [], []
    includes = text.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(name, root)
        rows += included["rows"]
        benches |= included["benches"]
        cells |= included["cells"]
        library += included["library"]
        corners += included["corners"]

    origin = "specification" if path.name.endswith(".limits.toml") else "own"
    for entry in text.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise ResultsError(f"{path}: a [[spec]] row has no name or figure")
        if entry["figure"].count(".") != 1:
            raise ResultsError(f"{path}: row {entry['name']} has the figure {entry['figure']!r}")
        rows.append(dict(entry, origin=origin))
    for entry in text.get("bench", []):
        benches[entry["name"]] = entry
    for entry in text.get("cell", []):
        cells[entry["name"]] = entry
    library += text.get("library", {}).get("cells", [])
    corners += text.get("corner", [])

    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise ResultsError(f"{path}: a row name appears twice")
    return {"name": text.get("name", path.name.removesuffix(".toml")), "path": path, "rows": rows,
            "benches": benches, "cells": cells, "library": library, "corners": corners}


def corner_names(config):
    return [corner["name"] for corner in config["corners"]]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at {word} {row[key]:g}{unit}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(parts) or "no limit"


def margin(row, value):
    """Distance inside the limit, negative outside; the least is the worst figure."""
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds, default=0.0)


def read_pending(path):
    """Reasons of the open items, by key, in file order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    items = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ResultsError(f"{path}:{number}: an item without a reason")
        items[parts[0]] = parts[1].strip()
    return items


def pending_reason(pending, config_name, row_name):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(config_name, parts[0]) and parts[1] == "spec" \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


# ------------------------------------------------------------------------------
# Source of a figure
# ------------------------------------------------------------------------------
# signoff labels the figures of kind models "schematic" or "configured", so
# the source is read from what each bench simulates instead.

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;](?=\s|$)", raw, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_model(line):
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[-1].lower() if words else None


def read_netlist(path, root, definitions, top, title=False):
    """Instances of a deck and its includes: top-level ones into top, others by subcircuit."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    text = path.read_text().partition("\n")[2] if title else path.read_text()
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            if "$PDK_ROOT" in name or "libs.tech" in name:
                continue
            read_netlist(root / name.replace("$ROOT/", ""), root, definitions, top)
        elif word == ".subckt":
            current = line.split()[1].lower()
            definitions.setdefault(current, set())
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            model = instance_model(line)
            (top if current is None else definitions[current]).add(model)


def deck_cells(deck, root):
    definitions, top = {}, set()
    read_netlist(root / deck, root, definitions, top, title=True)
    reached, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += definitions.get(name, ())
    return reached


def script_text(command, root):
    """Text of the project files that a bench command names."""
    texts = []
    for word in command.split():
        path = root / word
        if path.is_file() and path.resolve().is_relative_to(root.resolve()):
            texts.append(path.read_text())
    if not texts:
        raise ResultsError(f"the command {command!r} names no file of the project")
    return "\n".join(texts)


def source_words(root, folders):
    """File names and module names under the given folders, as a script would name them."""
    words = set()
    for folder in folders:
        for path in (root / folder).glob("*") if (root / folder).is_dir() else ():
            if path.is_file():
                words.add(path.name)
                if path.suffix in (".sv", ".v"):
                    words |= set(re.findall(r"(?m)^\s*module\s+(\w+)", path.read_text()))
    return words


def names_any(text, words, folders):
    if any(re.search(rf"(?<![\w/.]){re.escape(folder)}/", text) for folder in folders):
        return True
    return any(re.search(rf"(?<![\w.]){re.escape(word)}(?!\w)", text) for word in words)


def bench_source(config, bench_name, root=ROOT, schematic=False):
    """model, logic, extracted or schematic, from the bench's deck or command and cells."""
    bench = config["benches"].get(bench_name)
    if bench is None:
        raise ResultsError(f"there is no bench {bench_name} in {config['path'].name}")
    listed = {name.lower() for name in config["library"]} | {name.lower() for name in config["cells"]}
    drawn = {name.lower() for name, entry in config["cells"].items() if entry.get("layout")}
    cells = {name.lower() for name in bench.get("cell", [])} if isinstance(bench.get("cell"), list) \
        else {bench["cell"].lower()} if bench.get("cell") else set()

    if "deck" in bench:
        cells |= deck_cells(bench["deck"], root) & listed
    elif "command" in bench:
        text = script_text(bench["command"], root)
        if not cells:
            if names_any(text, source_words(root, ["rtl", "flow"]), ["rtl", "flow"]):
                return "logic"
            raise ResultsError(f"bench {bench_name} simulates no cell and names no logic source")
        if names_any(text, source_words(root, ["model"]), ["model"]):
            return "model"
    else:
        raise ResultsError(f"bench {bench_name} has neither deck nor command")

    if not cells:
        raise ResultsError(f"bench {bench_name} holds no cell of the project")
    if schematic or not cells & drawn:
        return "schematic"
    if cells <= drawn:
        return "extracted"
    return f"schematic, {' and '.join(sorted(cells & drawn))} extracted"


def row_source(config, row, root=ROOT, schematic=False):
    source, quantity = row["figure"].split(".")
    if source not in config["benches"] and quantity in ("area_um2", "width_um", "height_um"):
        return "layout"
    return bench_source(config, source, root, schematic)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_values(path, config):
    """Figures of spec/values.csv by row: a list of (value, where) in file order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    rows = {row["name"]: row for row in config["rows"]}
    values = {}
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ResultsError(f"{path}:{number}: {len(line)} fields")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise ResultsError(f"{path}:{number}: no row {name} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}:{number}: the value {text!r} is no number") from None
        if not math.isfinite(value) or not where or netlist not in NETLISTS:
            raise ResultsError(f"{path}:{number}: unparsed line")
        if unit != rows[name].get("unit", ""):
            raise ResultsError(f"{path}:{number}: unit {unit!r}, the row has {rows[name].get('unit', '')!r}")
        values.setdefault(name, []).append((value, where))
    return values


def worst(row, values):
    """The (value, where) of least margin; the first of equal ones."""
    if not values:
        raise ResultsError(f"row {row['name']} has no figures")
    return min(values, key=lambda pair: margin(row, pair[0]))


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_statuses(path, config, values):
    """signoff's status of each row in spec/table.md, matched to the rows in order."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise ResultsError(f"{path}: the header is not that of a signoff table")
    statuses, rows, start = {}, config["rows"], 0
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise ResultsError(f"{path}:{number}: unparsed line")
        label, where, status = cells[0], cells[4], cells[7]
        for index in range(start, len(rows)):
            if rows[index].get("about", rows[index]["name"]) == label:
                break
        else:
            raise ResultsError(f"{path}:{number}: no row of the configuration reads {label!r}")
        row, start = rows[index], index + 1

        word = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if word not in STATUS_WORDS or status.endswith(" (stretch)") != bool(row.get("stretch")):
            raise ResultsError(f"{path}:{number}: status {status!r}")
        if (word == "not measured") == (row["name"] in values):
            raise ResultsError(f"{path}:{number}: row {row['name']} is {word} but values.csv "
                               f"{'has' if row['name'] in values else 'has no'} figures for it")
        if row["name"] in values and worst(row, values[row["name"]])[1] != where:
            raise ResultsError(f"{path}:{number}: row {row['name']} is worst at {where}, values.csv says otherwise")
        statuses[row["name"]] = word
    if missing := [name for name in values if name not in statuses]:
        raise ResultsError(f"{path}: no status for {', '.join(missing)}")
    return statuses


def read_report(path, config):
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "spec" not in report["checks"] \
            or not isinstance(report.get("verdict"), str):
        raise ResultsError(f"{path}: no verdict or spec check")
    if report.get("name") != config["name"]:
        raise ResultsError(f"{path} is a run of {report.get('name')}, not of {config['name']}")
    return report


def read_printed(path):
    """Every 'name = number' line of a bench log."""
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if match := FIGURE_LINE.match(line):
            figures[match[1]] = float(match[2])
    if not figures:
        raise ResultsError(f"{path} prints no figure")
    return figures


def read_run(folder, config, command=None, root=ROOT):
    """One run folder: its figures, statuses and description."""
    spec = folder / "spec"
    report_path = folder / "report.json"
    if command is None:
        if not report_path.is_file():
            raise ResultsError(f"{report_path} is missing; a folder of signoff sim is given with --sim and its command")
        report = read_report(report_path, config)
        command = f"signoff run {config['path'].relative_to(root)}"
        verdict = report["verdict"]
        failures = {item["name"]: item.get("text", "") for item in report["checks"]["spec"].get("items", [])
                    if isinstance(item, dict) and item.get("status") == "fail" and "name" in item}
    else:
        if report_path.exists():
            raise ResultsError(f"{folder} holds report.json, so it is a whole run: give it with --run")
        verdict = "none, signoff sim"
        failures = {}

    values = read_values(spec / "values.csv", config)
    statuses = read_statuses(spec / "table.md", config, values)
    made = datetime.datetime.fromtimestamp((spec / "values.csv").stat().st_mtime, datetime.timezone.utc)

    model = {}
    if (spec / "model").is_dir():
        for point in sorted(path for path in (spec / "model").iterdir() if path.is_dir()):
            model[point.name] = read_printed(point / "command.log")
        if not model:
            raise ResultsError(f"{spec / 'model'} holds no run")
    return {"folder": folder, "command": command, "verdict": verdict, "date": made.date().isoformat(),
            "values": values, "statuses": statuses, "model": model, "failures": failures,
            "schematic": "--schematic" in command.split()}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def status_text(row, word, reason):
    if word is None:
        text = "not run"
    elif row.get("stretch"):
        text = f"stretch, {word}"
    else:
        text = {"met": "met", "missed": "not met", "measured": "measured"}[word]
    if reason and word == "missed" and not row.get("stretch"):
        return f"open: {reason}"
    return f"{text}, open: {reason}" if reason else text


def number(value):
    return f"{value:.4g}"


def table_rows(config, runs, pending, root=ROOT):
    found = []
    for row in config["rows"]:
        made = [index for index, run in enumerate(runs, 1) if row["name"] in run["values"]]
        if len(made) > 1:
            raise ResultsError(f"row {row['name']} has figures from runs {made[0]} and {made[1]}")
        run = runs[made[0] - 1] if made else None
        bench = row["figure"].split(".")[0]
        configured = bench in config["benches"] or run is not None
        source = row_source(config, row, root, run["schematic"] if run else False) if configured else "no bench yet"
        reason = pending_reason(pending, config["name"], row["name"])
        name = row["name"] + (" (own)" if row["origin"] == "own" else "")
        if run is None:
            failed = [run["failures"][row["name"]] for run in runs if row["name"] in run["failures"]]
            status = f"no figure: {failed[0]}" if failed and configured else status_text(row, None, reason)
            if failed and configured and reason:
                status += f", open: {reason}"
            found.append([plain(name), plain(limit_text(row)), "", "", plain(source), plain(status), ""])
            continue
        value, where = worst(row, run["values"][row["name"]])
        unit = f" {row['unit']}" if row.get("unit") else ""
        found.append([plain(name), plain(limit_text(row)), plain(number(value) + unit), plain(where), plain(source),
                      plain(status_text(row, run["statuses"][row["name"]], reason)), str(made[0])])
    return found


def plain(text):
    """Text with reStructuredText's inline markup escaped."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?!\w)", r"\\_", text)


def literal(text):
    return f"``{text}``"


def list_table(header, rows, widths):
    """Cells are given escaped or as literals."""
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0] or ' '}")
        lines += [f"     - {cell or ' '}" for cell in cells[1:]]
    return lines + [""]


def model_table(config, runs):
    printed = {}
    for run in runs:
        for point, figures in run["model"].items():
            if point in printed:
                raise ResultsError(f"the model bench ran at {point} in two runs")
            printed[point] = figures
    corners = corner_names(config)
    order = sorted(printed, key=lambda name: (corners.index(name) if name in corners else len(corners), name))
    taken = {row["figure"].split(".")[1] for row in config["rows"] if row["figure"].split(".")[0] == "model"}
    names = list(dict.fromkeys(name for point in order for name in printed[point] if name not in taken))
    return order, [[literal(name)] + [number(printed[point][name]) if name in printed[point] else "" for point in order]
                   for name in names]


def write(config, runs, pending, commit, output, root=ROOT):
    lines = [".. This file is generated by doc/results.py and is not edited by hand.", ""]

    lines += [f"The figures below come from the runs listed here, all of commit {plain(commit)}."
              + " A run of signoff sim covers only the benches and corners in its command and gives no verdict."
              * any(run["verdict"].startswith("none") for run in runs), ""]
    lines += list_table(["Run", "Date", "Commit", "Command", "Verdict"],
                        [[str(index), run["date"], plain(commit), literal(run["command"]), plain(run["verdict"])]
                         for index, run in enumerate(runs, 1)], [6, 14, 12, 52, 16])

    lines += ["Every row of the specification and each own row of the project is given below with "
              "its worst figure over the corners that its run covered. The source is model for the "
              "real-number model's bench, logic for the logic's benches, extracted for a bench whose "
              "cells are all drawn, schematic with the drawn cells named as extracted for a bench that "
              "holds them beside the schematics of other blocks, and schematic for one that holds "
              "schematics alone. "
              "An open row stands in signoff/pending with the reason given.", ""]
    lines += list_table(["Row", "Limit", "Worst", "Where", "Source", "Status", "Run"],
                        table_rows(config, runs, pending, root), [18, 14, 12, 12, 10, 30, 4])

    lines += [MODEL_MARK, ""]
    order, rows = model_table(config, runs)
    if rows:
        lines += ["The figures that the model bench printed beside its rows are listed below at each "
                  "corner that it ran. They include the block figures that the model took from the "
                  "transistor runs of the same corner.", ""]
        lines += list_table(["Figure"] + [plain(point) for point in order], rows, [30] + [12] * len(order))
    else:
        lines += ["No run of the results table holds the model bench, so the block figures that "
                  "the model takes are not listed yet.", ""]

    lines += [PENDING_MARK, ""]
    if pending:
        lines += ["The open items of signoff/pending are listed below. A key with a colon names an item "
                  "of a signoff configuration, and a key without one a part that is not built yet.", ""]
        lines += list_table(["Item", "Reason"], [[literal(key), plain(reason)] for key, reason in pending.items()],
                            [30, 70])
    else:
        lines += ["signoff/pending holds no open item: every row is met and every part is built.", ""]

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines).rstrip("\n") + "\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table.")
    parser.add_argument("--run", action="append", default=[], metavar="FOLDER",
                        help=f"folder of a whole signoff run (default {RUN})")
    parser.add_argument("--sim", action="append", nargs=2, default=[], metavar=("FOLDER", "COMMAND"),
                        help="folder of a signoff sim run, with the command that made it")
    parser.add_argument("--commit", required=True, help="commit that the runs were made on")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUTPUT)
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        pending = read_pending(ROOT / args.pending)
        folders = args.run if args.run or args.sim else [RUN]
        runs = [read_run(ROOT / folder, config) for folder in folders]
        runs += [read_run(ROOT / folder, config, command) for folder, command in args.sim]
        write(config, runs, pending, args.commit, ROOT / args.out)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: wrote {args.out} from {len(runs)} run(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# datasheet.py -- datasheet tables from a sign-off run
# ============================================================================
# Rewrites only the blocks between '.. begin datasheet-NAME' and
# '.. end datasheet-NAME' in the datasheet. Rows come from a run folder through
# results_table.py, or from the README's results table when no run is at hand.
import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_runs as runs  # noqa: E402
import results_table  # noqa: E402

HEADER = ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Status"]
BLOCKS = ["source", "characteristics", "design", "mismatch", "sequencer", "model", "mismatch30", "pending"]
LOOP_ROWS = ["rrl_fast", "rrl_slow", "rrl_fast_updates", "ripple_settle", "step_ripple", "ripple_hold", "ripple",
             "wake", "wake_aligned", "wake_mismatch"]
SUMMARY_HEADER = ["figure", "condition", "n", "mean", "sigma", "worst", "sample", "unit"]
UNITS = {"_pct": "%", "_uv": "uV", "_ua": "uA", "_us": "us", "_mhz": "MHz", "_khz": "kHz", "_ns": "ns",
         "_mv": "mV", "_v": "V", "_db": "dB", "_deg": "deg"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def parse_markdown(text, origin):
    """Rows of a results table in the README's form, as dicts keyed by HEADER."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or results_table.cells_of(lines[0]) != HEADER:
        raise DatasheetError(f"{origin}: the first line is not the results header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = results_table.cells_of(line)
        if not line.startswith("|") or len(cells) != len(HEADER):
            raise DatasheetError(f"{origin}:{number}: not a results line of {len(HEADER)} cells")
        if set("".join(cells)) <= set("-:"):
            continue
        rows.append(dict(zip(HEADER, cells)))
    if not rows:
        raise DatasheetError(f"{origin}: no rows")
    return rows


def rows_from_run(run, configs):
    spec = os.path.join(run, "spec")
    text = results_table.render(os.path.join(spec, "table.md"), os.path.join(spec, "values.csv"), configs)
    return parse_markdown(text, run)


def rows_from_readme(path):
    with open(path) as handle:
        text = handle.read()
    if text.count(results_table.BEGIN) != 1 or text.count(results_table.END) != 1:
        raise DatasheetError(f"{path} has no single pair of results markers")
    block = text.split(results_table.BEGIN, 1)[1].split(results_table.END, 1)[0]
    return parse_markdown(block, path)


def read_specs(configs):
    """Row name -> its [[spec]] entry and whether the specification's limits file holds it."""
    specs = {}
    for path in configs:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            if "name" in spec:
                specs[spec["name"]] = dict(spec, locked=path.endswith(".limits.toml"))
    return specs


def group_of(spec):
    figure = spec.get("figure", "")
    if figure.startswith(("logic.", "flow.")):
        return "sequencer"
    if figure.split(".")[0] in ("model", "model_gain", "model_ripple"):
        return "model"
    if spec.get("samples"):
        return "mismatch"
    return "characteristics" if spec["locked"] else "design"


def grouped(rows, specs):
    groups = {name: [] for name in BLOCKS}
    for row in rows:
        if row["Row"] not in specs:
            raise DatasheetError(f"no configuration names the row '{row['Row']}'")
        spec = specs[row["Row"]]
        entry = dict(row, About=spec.get("about", ""))
        if spec.get("stretch"):
            entry["Status"] += " (stretch, gates nothing)" if "stretch" not in entry["Status"] else ""
        groups[group_of(spec)].append(entry)
    return groups


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            text = str(cell).replace("|", "/")
            lines.append(("   * - " if index == 0 else "     - ") + text if text else
                         ("   * -" if index == 0 else "     -"))
    return "\n".join(lines)


def row_table(rows):
    header = ["Row", "Parameter", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Status"]
    body = [[f"``{row['Row']}``", row["About"], row["Limit"], row["Unit"], row["tt"], row["ss_cold"],
             row["ff_hot"], row["Status"]] for row in rows]
    return list_table(header, body, [12, 30, 12, 6, 10, 10, 10, 10])


def loop_block(rows, run=None):
    """The loop's rows in their own order, whatever their group, and the hold's
    common mode that the rrl bench prints at each corner of a run."""
    by_name = {row["Row"]: row for row in rows}
    missing = [name for name in LOOP_ROWS if name not in by_name]
    if missing:
        raise DatasheetError(f"rows {', '.join(missing)} of the loop table are missing")
    body = [[f"``{name}``", by_name[name]["Limit"], by_name[name]["Unit"], by_name[name]["tt"],
             by_name[name]["ss_cold"], by_name[name]["ff_hot"], by_name[name]["Status"]] for name in LOOP_ROWS]
    if run is not None:
        held = {}
        for corner, parameters, path in runs.bench_runs(run, "rrl", "run.log"):
            printed = runs.read_printed(path)
            if parameters or corner in held:
                raise DatasheetError(f"{path}: the rrl bench runs once at each corner")
            if "hold_cm_v" not in printed:
                raise DatasheetError(f"{path} prints no hold_cm_v")
            held[corner] = f"{printed['hold_cm_v']:.3f}"
        body.append(["``rrl.hold_cm_v``", "", "V"] + [held.get(corner, "n/a") for corner in runs.CORNERS]
                    + ["printed"])
    return list_table(["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Status"], body,
                      [18, 20, 8, 14, 14, 14, 12])


def unit_of(name):
    for suffix, unit in UNITS.items():
        if name.endswith(suffix):
            return unit
    return ""


def model_block(run, rows):
    row = row_table(rows) if rows else "The run holds no model row."
    if run is None:
        return (row + "\n\nThe model parameters come from the model bench of a sign-off run folder. "
                "None was given, so the parameter table is empty.")
    folder = os.path.join(run, "spec", "model")
    if not os.path.isdir(folder):
        return (row + f"\n\nRun ``{runs.run_name(run)}`` holds no run of the model bench, so the parameter table "
                "is empty.")
    figures = {}
    for entry in sorted(os.listdir(folder)):
        corner, parameters = runs.split_condition(entry)
        if parameters:
            raise DatasheetError(f"model run {entry} has parameters beyond its corner")
        logs = [os.path.join(folder, entry, name) for name in ("command.log", "run.log")]
        logs = [path for path in logs if os.path.exists(path)]
        if not logs:
            raise DatasheetError(f"{os.path.join(folder, entry)} holds no command.log or run.log")
        figures[corner] = runs.read_printed(logs[0])
    if not figures:
        raise DatasheetError(f"{folder} holds no runs")
    names = []
    for printed in figures.values():
        names += [name for name in printed if name not in names]
    body = [[f"``model.{name}``", unit_of(name)]
            + [f"{figures[corner][name]:.4g}" if name in figures.get(corner, {}) else "n/a"
               for corner in runs.CORNERS] for name in names]
    return row + "\n\n" + list_table(["Figure", "Unit"] + runs.CORNERS, body, [30, 10, 20, 20, 20])


def read_summary(path):
    """Table lines and closing statements of a mismatch_summary.py report in a log."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split() == SUMMARY_HEADER]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: {len(starts)} summary headers, expected 1")
    rows, statements = [], []
    index = starts[0] + 2
    if index > len(lines) or not set(lines[index - 1].strip()) == {"-"}:
        raise DatasheetError(f"{path}: the summary header is not followed by a rule")
    while index < len(lines) and lines[index].strip():
        fields = lines[index].split()
        unit = "" if NUMBER.match(fields[-1]) else fields.pop()
        if len(fields) < 7 or not all(NUMBER.match(field) for field in fields[-5:]):
            raise DatasheetError(f"{path}:{index + 1}: not a summary line")
        rows.append([fields[0], " ".join(fields[1:-5])] + fields[-5:] + [unit])
        index += 1
    for line in lines[index:]:
        if line.startswith("three-sigma offset at "):
            statements.append(line.strip())
    if not rows:
        raise DatasheetError(f"{path}: the summary has no lines")
    if not statements:
        raise DatasheetError(f"{path}: the summary has no three-sigma statement")
    return rows, statements


def mismatch30_block(path):
    if not os.path.exists(path):
        return (f"Not yet run: ``{path}`` is absent, so the 30-sample run of ``make mismatch30`` has no "
                "figures here.")
    rows, statements = read_summary(path)
    header = ["Figure", "Condition", "n", "Mean", "Sigma", "Worst", "Sample", "Unit"]
    text = list_table(header, rows, [10, 30, 5, 10, 10, 10, 6, 6])
    return text + "\n\n" + "\n".join(f"- {statement}" for statement in statements)


def pending_block(path):
    """Items of signoff/pending, each a key and its reason."""
    body = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split(None, 1)
            if len(fields) < 2:
                raise DatasheetError(f"{path}:{number}: item '{fields[0]}' has no reason")
            body.append([f"``{fields[0]}``", fields[1].strip()])
    if not body:
        return "Nothing is pending."
    return list_table(["Item", "Reason"], body, [25, 75])


def source_block(run, readme):
    if run is not None:
        return (f"The figures in the tables below are generated by ``scripts/datasheet.py`` from the sign-off "
                f"run in ``{run}``.")
    return ("The figures in the tables below are generated by ``scripts/datasheet.py`` from the results table "
            f"of the README (``{readme}``), which holds the figures of the last full ``signoff run "
            "signoff/apuchop.toml``.")


def render(run, readme, configs, mismatch30, pending, model_run=None):
    rows = rows_from_run(run, configs) if run is not None else rows_from_readme(readme)
    groups = grouped(rows, read_specs(configs))
    blocks = {"source": source_block(run, readme), "model": model_block(model_run or run, groups["model"]),
              "mismatch30": mismatch30_block(mismatch30), "pending": pending_block(pending),
              "loop": loop_block(rows, run)}
    for name in ("characteristics", "design", "mismatch", "sequencer"):
        blocks[name] = row_table(groups[name]) if groups[name] else "The run holds no such rows."
    return blocks


def update(path, blocks):
    with open(path) as handle:
        lines = handle.read().split("\n")
    for name, content in blocks.items():
        begin = f".. begin datasheet-{name} (generated by scripts/datasheet.py)"
        end = f".. end datasheet-{name}"
        starts = [index for index, line in enumerate(lines) if line.rstrip() == begin]
        stops = [index for index, line in enumerate(lines) if line.rstrip() == end]
        if len(starts) != 1 or len(stops) != 1 or starts[0] > stops[0]:
            raise DatasheetError(f"{path} has no single pair of markers for the block '{name}'")
        lines[starts[0] + 1:stops[0]] = [""] + content.split("\n") + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--run", help="sign-off run folder (default build/signoff/apuchop)")
    source.add_argument("--readme", help="take the rows from this README's results table instead")
    parser.add_argument("--config", action="append", help="configuration naming the rows")
    parser.add_argument("--mismatch30", default="runs/mismatch30.log")
    parser.add_argument("--model-run", help="take the model figures from this run folder instead")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--update", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    run = args.run if args.readme is None else None
    if run is None and args.readme is None:
        run = "build/signoff/apuchop"
    try:
        blocks = render(run, args.readme, args.config or runs.CONFIGS, args.mismatch30, args.pending,
                        args.model_run)
        update(args.update, blocks)
    except (OSError, DatasheetError, runs.RunError, results_table.ResultsError,
            tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: updated {args.update}")


if __name__ == "__main__":
    main()

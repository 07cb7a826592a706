#!/usr/bin/env python3
"""Writes the results table from the figures of a signoff run (spec/values.csv and report.json of
each configuration) and the rows and goals of its configurations: for the README as Markdown, which
is pasted as it comes, or for the datasheet as a reStructuredText include."""

import argparse
import csv
import fnmatch
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ("signoff/wiltap.toml", "signoff/wiltap_strobe.toml")


class TableError(Exception):
    pass


# Where each bench's figures come from. signoff labels a deck with any schematic cell in it as
# schematic, so the strobe figures, whose path cells are extracted, carry this column too.
SOURCES = {
    "delay_line": "schematic",
    "d2s_duty": "schematic",
    "pfd_arming": "schematic",
    "lock_window": "schematic",
    "lock_hold": "schematic",
    "vcmon_trip": "schematic",
    "pump_offset": "schematic",
    "lor": "schematic",
    "psij": "schematic, strobe path extracted",
    "loop": "schematic, strobe path as tap dummies",
    "strobe": "schematic chain, strobe path extracted",
    "sbuf_gate": "extracted layout",
    "strobe_path": "extracted layout",
    "model": "model",
    "model_lor": "model",
    "logic": "logic",
    "logic_reset": "logic",
    "logic_harmonic": "logic",
    "flow": "logic flow",
    "rj": "estimate",
}
FIGURE_SOURCES = {
    "loop.agreement_pct": "model against schematic",
    "loop.power_mw": "schematic, strobe path extracted",
    "ip_power_mw": "schematic, strobe path extracted, and logic flow",
}
COLUMNS = ("configuration", "row", "limit", "figure (where)", "source", "status")


def source_of(spec):
    """Where a row's figure comes from, by its bench; a bench not listed fails."""
    figure = spec.get("figure", "")
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"row {spec.get('name')} has figure {figure!r} of a bench with no source")
    return SOURCES[bench]


def listed(config, table):
    """Every [[table]] entry of a configuration and of the files it includes, in file order."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    found = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += listed(name, table)
    return found + data.get(table, [])


def rows_of(config):
    return listed(config, "spec")


def goals_of(config):
    return listed(config, "goal")


def read_goal_figures(path):
    """Figure name -> value from a run's report.json."""
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as problem:
            raise TableError(f"{path}: {problem}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise TableError(f"{path} has no figures")
    return figures


def read_values(path):
    """(row, where) -> list of values; a run with no value is left out."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} at {line['where']} has value "
                                 f"{line['value']!r}") from None
            # the samples of one corner share a cell
            where = re.sub(r"[ _]sample[ _]?\d+$", " samples", line["where"].strip())
            values.setdefault(line["row"], {}).setdefault(where, []).append(value)
    return values


def pending_keys(path):
    with open(path) as handle:
        return [line.split()[0] for line in handle if line.strip()]


def is_pending(config_name, row, keys, check="spec"):
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config_name and parts[1] == check:
            pattern = parts[2]
            if fnmatch.fnmatchcase(row, pattern):
                return True
    return False


def holds(spec, value):
    if "min" in spec and value < spec["min"]:
        return False
    if "max" in spec and value > spec["max"]:
        return False
    return True


def worst(spec, values):
    """The value farthest on the wrong side: the least for a lone min, the greatest for a lone
    max, and for a band the one farthest outside or nearest its edge."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    low, high = spec["min"], spec["max"]
    return min(values, key=lambda value: min(value - low, high - value))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    if "value" in spec:
        return "no bound"
    raise TableError(f"row {spec.get('name', spec.get('figure'))} has no limit")


def status_of(spec, runs_found, pending):
    status = "no figure"
    if runs_found:
        status = "met" if all(holds(spec, run) for runs in runs_found.values() for run in runs) \
            else "missed"
    if status != "met" and spec.get("stretch"):
        status += ", stretch"
    elif status != "met":
        status += ", pending" if pending else ", not pending"
    return status


def entries(config_values, keys):
    """One entry a row and a goal: the six columns of the table, figures as a list of cells."""
    found_entries = []
    for config, values, goal_figures in config_values:
        name = os.path.splitext(os.path.basename(config))[0]
        for spec in rows_of(config):
            found = values.get(spec["name"], {})
            cells = []
            for where in sorted(found):
                runs = found[where]
                count = f", worst of {len(runs)}" if len(runs) > 1 else ""
                cells.append(f"{worst(spec, runs):.4g} ({where}{count})")
            status = status_of(spec, found, is_pending(name, spec["name"], keys))
            found_entries.append({"configuration": name, "row": spec["name"],
                                  "limit": limit_text(spec), "figures": cells,
                                  "source": source_of(spec), "status": status})
        for goal in goals_of(config):
            figure = goal.get("figure")
            if not figure:
                raise TableError(f"{config} has a goal with no figure")
            found = {}
            if goal_figures is not None and figure in goal_figures:
                found = {"run": [float(goal_figures[figure])]}
            status = status_of(goal, found, is_pending(name, figure, keys, "goals"))
            found_entries.append({"configuration": name, "row": f"{figure} (goal)",
                                  "limit": limit_text(goal),
                                  "figures": [f"{value:.4g}" for value in found.get("run", [])],
                                  "source": source_of({"name": figure, "figure": figure}),
                                  "status": status})
    return found_entries


def markdown(found_entries):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for entry in found_entries:
        lines.append(f"| {entry['configuration']} | `{entry['row']}` | {entry['limit']} | "
                     f"{'; '.join(entry['figures']) or 'none'} | {entry['source']} | "
                     f"{entry['status']} |")
    return "\n".join(lines)


def table(config_values, keys):
    return markdown(entries(config_values, keys))


def rst(found_entries, run, table_file=None):
    """The datasheet's include: a comment and a sentence that say how it was made, and the table
    with each corner's figure on a line of its own."""
    made = f"from {run}" if table_file is None else \
        f"from the results table in ``{table_file}``, which it wrote from {run}"
    lines = [".. generated by doc/results_table.py (make datasheet-results); do not edit", "",
             f"Generated by ``doc/results_table.py`` {made}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 10 24 12 28 14 12", "",
             "   * - " + "\n     - ".join(COLUMNS)]
    for entry in found_entries:
        row, _, kind = entry["row"].partition(" ")
        figures = entry["figures"] or ["none"]
        lines += [f"   * - {entry['configuration']}",
                  f"     - ``{row}``" + (f" {kind}" if kind else ""),
                  f"     - {entry['limit']}",
                  f"     - | {figures[0]}"]
        lines += [f"       | {figure}" for figure in figures[1:]]
        lines += [f"     - {entry['source']}", f"     - {entry['status']}"]
    return "\n".join(lines) + "\n"


ROW = re.compile(r"^\| ([^|]+) \| `([^`|]+)` \| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$")


def entries_from_markdown(text):
    """The entries of a results table that this script wrote as Markdown (the README's)."""
    lines = text.splitlines()
    header = "| " + " | ".join(COLUMNS) + " |"
    if header not in lines:
        raise TableError("no results table in the text")
    found_entries = []
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        match = ROW.match(line)
        if not match:
            raise TableError(f"cannot read the table line {line!r}")
        configuration, row, limit, figures, source, status = (part.strip() for part in match.groups())
        found_entries.append({"configuration": configuration, "row": row, "limit": limit,
                              "figures": [] if figures == "none" else figures.split("; "),
                              "source": source, "status": status})
    if not found_entries:
        raise TableError("the results table has no rows")
    return found_entries


def refresh_sources(found_entries):
    """The source column from this script's own table, for rows the configurations still hold."""
    specs = {}
    for config in CONFIGS:
        name = os.path.splitext(os.path.basename(config))[0]
        specs.update({(name, spec["name"]): spec for spec in rows_of(config)})
    for entry in found_entries:
        spec = specs.get((entry["configuration"], entry["row"]))
        if spec is not None:
            entry["source"] = source_of(spec)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", help="folder of the signoff runs (build/signoff of a clone)")
    parser.add_argument("--from-table", metavar="FILE",
                        help="read the rows from the Markdown table that this script wrote into FILE")
    parser.add_argument("--rst", metavar="FILE", help="write the datasheet's include to FILE")
    parser.add_argument("--run", help="the run that made the figures, for the include's text")
    args = parser.parse_args(argv)
    if (args.runs is None) == (args.from_table is None):
        raise TableError("give either the runs folder or --from-table")
    if args.rst and not args.run:
        raise TableError("--rst needs --run to name the run")

    if args.from_table:
        with open(args.from_table) as handle:
            found_entries = entries_from_markdown(handle.read())
        refresh_sources(found_entries)
    else:
        config_values = []
        for config in CONFIGS:
            name = os.path.splitext(os.path.basename(config))[0]
            path = os.path.join(args.runs, name, "spec", "values.csv")
            if not os.path.exists(path):
                raise TableError(f"{path} is missing")
            goal_figures = None
            if goals_of(config):
                goal_figures = read_goal_figures(os.path.join(args.runs, name, "report.json"))
            config_values.append((config, read_values(path), goal_figures))
        found_entries = entries(config_values, pending_keys(os.path.join(ROOT, "signoff", "pending")))

    if args.rst:
        with open(args.rst, "w") as handle:
            handle.write(rst(found_entries, args.run, args.from_table))
    else:
        print(markdown(found_entries))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, ValueError, tomllib.TOMLDecodeError) as problem:
        print(f"results_table: {problem}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Writes the README's results table from the figures of a signoff run (spec/values.csv of each
configuration) and the rows of its configurations; the table it prints is generated, so it is
pasted into the README as it comes."""

import argparse
import csv
import fnmatch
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
    "vcmon_trip": "schematic",
    "lor": "schematic",
    "psij": "schematic",
    "loop": "schematic, strobe path extracted at tt",
    "strobe": "schematic chain, strobe path extracted",
    "sbuf_gate": "extracted layout",
    "strobe_path": "extracted layout",
    "model": "model",
    "model_lor": "model",
    "logic": "logic",
    "logic_reset": "logic",
    "logic_harmonic": "logic",
    "flow": "flow",
    "rj": "estimate",
}
FIGURE_SOURCES = {
    "loop.agreement_pct": "model against schematic",
}


def source_of(spec):
    """Where a row's figure comes from, by its bench; a bench not listed fails."""
    figure = spec.get("figure", "")
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"row {spec.get('name')} has figure {figure!r} of a bench with no source")
    return SOURCES[bench]


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in file order."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += rows_of(name)
    return rows + data.get("spec", [])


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


def is_pending(config_name, row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config_name and parts[1] == "spec":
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
    raise TableError(f"row {spec['name']} has no limit")


def table(config_values, keys):
    lines = ["| configuration | row | limit | figure (where) | source | status |",
             "|---|---|---|---|---|---|"]
    for config, values in config_values:
        name = os.path.splitext(os.path.basename(config))[0]
        for spec in rows_of(config):
            found = values.get(spec["name"], {})
            cells = []
            status = "met" if found else "no figure"
            for where in sorted(found):
                runs = found[where]
                value = worst(spec, runs)
                count = f", worst of {len(runs)}" if len(runs) > 1 else ""
                cells.append(f"{value:.4g} ({where}{count})")
                if not all(holds(spec, run) for run in runs):
                    status = "missed"
            if status != "met" and spec.get("stretch"):
                status += ", stretch"
            elif status != "met":
                status += ", pending" if is_pending(name, spec["name"], keys) else ", not pending"
            lines.append(f"| {name} | `{spec['name']}` | {limit_text(spec)} | "
                         f"{'; '.join(cells) or 'none'} | {source_of(spec)} | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the signoff runs (build/signoff of a clone)")
    args = parser.parse_args(argv)
    config_values = []
    for config in CONFIGS:
        name = os.path.splitext(os.path.basename(config))[0]
        path = os.path.join(args.runs, name, "spec", "values.csv")
        if not os.path.exists(path):
            raise TableError(f"{path} is missing")
        config_values.append((config, read_values(path)))
    print(table(config_values, pending_keys(os.path.join(ROOT, "signoff", "pending"))))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"results_table: {problem}", file=sys.stderr)
        sys.exit(1)

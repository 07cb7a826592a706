#!/usr/bin/env python3
"""Area of wiltap_dll by block: each drawn cell from its layout, every other block estimated from
the devices of its SPICE netlist."""

import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "wiltap_dll"

# Device footprints, in um, are those of the kit's Magic generator without guard rings: a MOS
# gate grows by 0.88 um across its width and 0.58 um along its length for its contacted source and
# drain, a res_high_po by its two contact heads (4.16 um in all) and across by its implant and the
# spacing to the next strip, and a cap_mim_m3_1 by the bottom plate's enclosure plus the 0.84 um
# spacing to the next capacitor.
MOS_GROWTH = (0.9, 0.6)
RESISTOR_GROWTH = (1.3, 4.2)
MIM_GROWTH = (2.7, 1.24)

# With their resistors and capacitors taken out, the drawn mux and strobe buffer hold 7.8 and 10.8
# times their MOS footprints, wiring, spacing and well taps included, and the estimate takes 8.
# Resistors and MIM capacitors are laid as arrays of strips and plates with little wiring between
# them, so they count at their footprints alone.
LAYOUT_FACTOR = 8.0

LEF = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


class AreaError(Exception):
    pass


def logical_lines(text, path):
    """Lines with continuations joined and comments dropped, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def read_netlists(paths):
    """name -> list of (kind, model, parameters, where) for every subcircuit in paths."""
    cells = {}
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        current = None
        for number, line in logical_lines(text, path):
            where = f"{path}:{number}"
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise AreaError(f"{where}: unexpected .subckt")
                current = words[1]
                if current in cells:
                    raise AreaError(f"{where}: {current} is defined twice")
                cells[current] = []
            elif words[0] == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise AreaError(f"{where}: line outside a subcircuit")
            elif words[0].startswith("x"):
                cells[current].append(instance(words, where))
            elif words[0].startswith("c") and len(words) == 4:
                # estimated wire load, no device
                continue
            else:
                raise AreaError(f"{where}: cannot read {line!r}")
        if current is not None:
            raise AreaError(f"{path}: {current} has no .ends")
    return cells


def instance(words, where):
    parameters = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                parameters[key] = float(value)
            except ValueError:
                raise AreaError(f"{where}: {key}={value} is not a plain number") from None
        else:
            if parameters:
                raise AreaError(f"{where}: node {word} after the parameters")
            nodes.append(word)
    if len(nodes) < 2:
        raise AreaError(f"{where}: instance with no subcircuit")
    model = nodes[-1]
    if model.startswith("sky130_fd_pr__"):
        kind = device_kind(model, where)
        needed = ("w", "l")
        missing = [key for key in needed if key not in parameters]
        if missing:
            raise AreaError(f"{where}: {model} has no {', '.join(missing)}")
        if any(parameters[key] <= 0 for key in needed):
            raise AreaError(f"{where}: {model} has a size of zero or less")
    elif model.startswith("sky130_fd_sc_"):
        kind = "standard cell"
    else:
        kind = "subcircuit"
    count = parameters.get("m", parameters.get("mult", 1.0))
    if count < 1 or count != int(count):
        raise AreaError(f"{where}: multiplier {count:g} is not a whole number")
    return kind, model, parameters, where


def device_kind(model, where):
    name = model[len("sky130_fd_pr__"):]
    if re.fullmatch(r"[np]fet_01v8(_lvt|_hvt)?", name):
        return "mos"
    if name.startswith("cap_mim_m3_") or name.startswith("cap_mim_m4_"):
        return "mim"
    if name.startswith("res_high_po") or name.startswith("res_xhigh_po"):
        return "resistor"
    raise AreaError(f"{where}: no footprint for {model}")


def standard_cell_areas(lef_path):
    """Cell name -> area in um² from the SIZE lines of a LEF."""
    areas = {}
    macro = None
    with open(lef_path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                macro = words[1].lower()
            elif words[:1] == ["SIZE"] and macro is not None:
                if len(words) != 5 or words[2] != "BY":
                    raise AreaError(f"{lef_path}: cannot read the size of {macro}")
                areas[macro] = float(words[1]) * float(words[3])
                macro = None
    if not areas:
        raise AreaError(f"{lef_path} gives no cell size")
    return areas


def footprint(kind, parameters):
    """(W·L or drawn w·l, footprint) of one instance, in um², with its multiplier."""
    count = parameters.get("m", parameters.get("mult", 1.0))
    width, length = parameters["w"], parameters["l"]
    growth = {"mos": MOS_GROWTH, "resistor": RESISTOR_GROWTH, "mim": MIM_GROWTH}[kind]
    return count * width * length, count * (width + growth[0]) * (length + growth[1])


def own_totals(cells, name, standard_cells):
    """Sums over the devices and standard cells of a cell itself, without its subcircuits: the
    drawn sizes by kind, the MOS footprints, the other footprints and the estimate."""
    totals = dict.fromkeys(("mos", "mim", "resistor", "standard cell", "mos footprint",
                            "other footprint"), 0.0)
    for kind, model, parameters, where in cells[name]:
        if kind == "subcircuit":
            continue
        if kind == "standard cell":
            if standard_cells is None:
                raise AreaError(f"{where}: {model} needs the kit's LEF (PDK_ROOT or --lef)")
            if model not in standard_cells:
                raise AreaError(f"{where}: the LEF has no {model}")
            count = parameters.get("m", parameters.get("mult", 1.0))
            totals["standard cell"] += count * standard_cells[model]
            totals["other footprint"] += count * standard_cells[model]
            continue
        drawn, area = footprint(kind, parameters)
        totals[kind] += drawn
        totals["mos footprint" if kind == "mos" else "other footprint"] += area
    totals["estimate"] = LAYOUT_FACTOR * totals["mos footprint"] + totals["other footprint"]
    return totals


def count_cells(cells, name, counts=None, weight=1, path=()):
    """Subcircuit -> instances under name, through every level."""
    if counts is None:
        counts = {}
    if name not in cells:
        raise AreaError(f"subcircuit {name} is not defined")
    if name in path:
        raise AreaError(f"{name} instantiates itself")
    counts[name] = counts.get(name, 0) + weight
    for kind, model, parameters, _ in cells[name]:
        if kind == "subcircuit":
            count = int(parameters.get("m", parameters.get("mult", 1.0)))
            count_cells(cells, model, counts, weight * count, path + (name,))
    return counts


def drawn_areas(folder):
    """Cell -> bounding-box area in um² of each GDS in folder, with KLayout."""
    import klayout.db as db

    areas = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.gds"))):
        name = os.path.splitext(os.path.basename(path))[0]
        layout = db.Layout()
        layout.read(path)
        cell = layout.cell(name)
        if cell is None:
            raise AreaError(f"{path} holds no cell {name}")
        box = cell.dbbox()
        areas[name] = box.width() * box.height()
    if not areas:
        raise AreaError(f"no GDS in {folder}: run make layout first")
    return areas


def block_rows(cells, top, standard_cells, drawn):
    """A row for every cell with devices of its own; levels are left out."""
    rows = []
    for name, count in sorted(count_cells(cells, top).items()):
        if all(kind == "subcircuit" for kind, *_ in cells[name]):
            continue
        totals = own_totals(cells, name, standard_cells)
        if name in drawn:
            each, source = drawn[name], "layout"
        else:
            each, source = totals["estimate"], "estimate"
        row = {"block": name, "count": count, "each": each, "area": each * count, "source": source}
        row.update(totals)
        if name in drawn and totals["mos footprint"] > 0:
            row["factor"] = (each - totals["other footprint"]) / totals["mos footprint"]
        rows.append(row)
    return rows


def table_lines(rows, logic_um2):
    """Header and cells of the per-block table, in um²."""
    lines = [("block", "count", "MOS W·L", "MIM w·l", "res w·l", "std cells", "estimate each",
              "layout each", "area", "source")]
    for row in rows:
        layout = f"{row['each']:.1f}" if row["source"] == "layout" else ""
        lines.append((row["block"], str(row["count"]), f"{row['mos']:.1f}", f"{row['mim']:.1f}",
                      f"{row['resistor']:.1f}", f"{row['standard cell']:.1f}",
                      f"{row['estimate']:.1f}", layout, f"{row['area']:.0f}", row["source"]))
    analog = sum(row["area"] for row in rows)
    blank = ("",) * 7
    lines.append(("analog IP",) + blank + (f"{analog:.0f}", ""))
    logic = "not given (--logic-um2)" if logic_um2 is None else f"{logic_um2:.0f}"
    lines.append(("wiltap_ctrl", "1") + blank[:6] + (logic, "logic flow"))
    if logic_um2 is not None:
        lines.append(("total",) + blank + (f"{analog + logic_um2:.0f}", ""))
    return lines


def text_table(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def rst_table(lines, command, made):
    text = [f".. generated by {command}; edit the netlists or doc/area.py, not this file", "",
            f"Generated by ``{command}`` {made}.", "", ".. list-table::", "   :header-rows: 1", ""]
    for index, line in enumerate(lines):
        for column, cell in enumerate(line):
            if index and column == 0 and cell.startswith("wiltap_"):
                cell = f"``{cell}``"
            text.append(f"   {'*' if column == 0 else ' '} - {cell}".rstrip())
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of the netlists")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--layout", help="folder of the drawn cells' GDS (build/layout)")
    parser.add_argument("--lef", help="standard-cell LEF (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--logic-um2", type=float, help="area of wiltap_ctrl from its flow")
    parser.add_argument("--rst", help="also write the table as a reStructuredText include")
    args = parser.parse_args(argv)

    paths = sorted(glob.glob(os.path.join(args.cells, "*.spice")))
    if not paths:
        raise AreaError(f"no netlist in {args.cells}")
    cells = read_netlists(paths)
    lef = args.lef or (os.path.join(os.environ["PDK_ROOT"], LEF) if "PDK_ROOT" in os.environ else None)
    standard_cells = standard_cell_areas(lef) if lef else None
    drawn = drawn_areas(args.layout) if args.layout else {}
    rows = block_rows(cells, args.top, standard_cells, drawn)
    lines = table_lines(rows, args.logic_um2)
    print(text_table(lines))
    if args.rst:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True)
        if commit.returncode:
            raise AreaError("the tree's commit is unknown, so the include cannot name it")
        drawn_text = " and the drawn cells' GDS" if drawn else ""
        made = f"from the netlists in ``cells/``{drawn_text} at {commit.stdout.strip()}"
        with open(args.rst, "w") as handle:
            handle.write(rst_table(lines, "doc/area.py", made))
    print(f"um²; estimate = {LAYOUT_FACTOR:g} x MOS footprints + resistor, MIM and standard-cell "
          "footprints")
    factors = [f"{row['block']} {row['factor']:.1f}" for row in rows if "factor" in row]
    if factors:
        print("drawn area less other footprints, over MOS footprints: " + ", ".join(factors))


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError) as problem:
        print(f"area: {problem}", file=sys.stderr)
        sys.exit(1)

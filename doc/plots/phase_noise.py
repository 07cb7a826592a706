#!/usr/bin/env python3
"""Phase noise by device group at the worst tap and the strobe, from the rj bench's
phase_noise.csv in a run folder.

Usage: phase_noise.py RUN_FOLDER [--run TEXT] [--output PNG]
"""

import argparse
import csv
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUTPUT = os.path.join(ROOT, "doc", "plots", "phase_noise_tt.png")
COLUMNS = ["point", "group", "offset_hz", "psd_s2_per_hz", "phase_noise_dbc_hz"]


def read_curves(path):
    """Curves by point and group: (offsets, dBc/Hz)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if not rows or rows[0] != COLUMNS:
        raise SystemExit(f"{path} does not open with the columns {', '.join(COLUMNS)}")
    curves = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise SystemExit(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        try:
            offset, level = float(row[2]), float(row[4])
        except ValueError as error:
            raise SystemExit(f"{path}:{number}: {error}")
        entry = curves.setdefault(row[0], {}).setdefault(row[1], ([], []))
        entry[0].append(offset)
        entry[1].append(level)
    if len(curves) != 2 or "strobe" not in curves:
        raise SystemExit(f"{path} holds the points {sorted(curves)}, not a tap and the strobe")
    return curves


def logged(folder, name):
    with open(os.path.join(folder, "command.log")) as handle:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", handle.read(), re.MULTILINE)
    if not found:
        raise SystemExit(f"{folder}/command.log has no line '{name} = ...'")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the rj bench at one corner")
    parser.add_argument("--run", help="the run's name for the title, by default the folder")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    curves = read_curves(os.path.join(args.folder, "phase_noise.csv"))
    bandwidth = logged(args.folder, "loop_bandwidth_mhz") * 1e6
    figures = {name: logged(args.folder, name) for name in ("tap_rj_ps", "strobe_rj_ps")}
    tap = next(point for point in curves if point != "strobe")
    run = args.run or os.path.relpath(os.path.abspath(args.folder), ROOT)

    figure, panels = plt.subplots(1, 2, figsize=(11.5, 4.4), sharey=True)
    for axes, point, label in ((panels[0], tap, f"tap {tap[3:]} at its converter"),
                               (panels[1], "strobe", "strobe, through the strobe path")):
        for group, (offsets, levels) in curves[point].items():
            order = np.argsort(offsets)
            axes.semilogx(np.array(offsets)[order], np.array(levels)[order], label=group)
        axes.axvline(bandwidth, color="grey", linestyle="--", linewidth=0.8)
        axes.text(bandwidth * 1.1, axes.get_ylim()[1] - 5, "loop bandwidth", fontsize=7,
                  va="top")
        axes.set_xlabel("offset from 800 MHz (Hz)")
        axes.set_title(label, fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("L(f) by device group (dBc/Hz)")
    panels[1].legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle(f"wiltap phase noise by source, estimate from .noise and kick sensitivities: "
                    f"{figures['tap_rj_ps']:.2f} ps worst tap, {figures['strobe_rj_ps']:.2f} ps "
                    f"strobe path\nrun: {run}", fontsize=9)
    figure.tight_layout()
    stamp = {"Description": f"made by doc/plots/phase_noise.py from {run}; an estimate, not a "
                            "simulated random jitter"}
    figure.savefig(args.output, dpi=110, metadata=stamp)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Tuning curves and lock transient of wiltap at tt, from the delay_line and loop benches."""

import argparse
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402
import loopmeasure as lm  # noqa: E402

HERE = os.path.join(ROOT, "doc", "plots")
STAMP = {"Description": "made by doc/plots/make_plots.py from signoff runs at tt (schematic)"}


def simulate(bench):
    subprocess.run(["signoff", "sim", "signoff/wiltap.toml", bench, "--corner", "tt"],
                   cwd=ROOT, check=True)
    return os.path.join(ROOT, "build", "signoff", f"wiltap.sim.{bench}", "spec", bench, "tt")


def tuning_curves(folder):
    # the band lines are printed by benches/delay_post.py
    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    rows = re.findall(r"^band (\d): ((?:vc [0-9.]+ V [-0-9.eE+]+ ps,? ?)+)$", text, re.MULTILINE)
    if len(rows) != 8:
        raise SystemExit(f"delay_line command.log holds {len(rows)} band lines, not 8")
    figure, axes = plt.subplots(figsize=(6, 4))
    for band, points in rows:
        pairs = re.findall(r"vc ([0-9.]+) V ([-0-9.eE+]+) ps", points)
        vc = np.array([float(v) for v, _ in pairs])
        delay = np.array([float(d) for _, d in pairs])
        order = np.argsort(vc)
        axes.plot(vc[order], delay[order], marker="o", label=f"band {band}")
    for level, label in ((234.375, "3T/16"), (156.25, "2T/16"), (312.5, "4T/16")):
        axes.axhline(level, color="grey", linestyle="--" if level != 234.375 else "-", linewidth=0.8)
        axes.text(1.31, level, label, va="center", fontsize=8)
    axes.set_xlabel("control voltage Vc (V)")
    axes.set_ylabel("stage delay D (ps)")
    axes.set_title("wiltap tuning curves, tt, schematic (delay_line)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "tuning_tt.png"), dpi=110, metadata=STAMP)


def lock_transient(folder):
    time, vectors = lm.read_wrdata(os.path.join(folder, "loop.txt"), loop_post.NAMES)
    vdd = 1.8
    ref = lm.edges(time, vectors["tap0"], vdd / 2, spacing=300e-12)
    fb = lm.edges(time, vectors["tap16"], vdd / 2, spacing=300e-12)
    when, error = lm.phase_errors(ref, fb)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    top.plot(when * 1e9, error * 1e12, marker=".", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("tap 16 error (ps)")
    top.set_title("wiltap loop from its locked start, 100 ps step, tt, schematic (loop)")
    bottom.plot(time * 1e9, vectors["vc"], linewidth=0.8)
    bottom.set_ylabel("Vc (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "lock_tt.png"), dpi=110, metadata=STAMP)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="spec folder of an earlier signoff run (build/signoff/wiltap/spec) "
                        "to plot instead of simulating again")
    args = parser.parse_args()
    if args.runs:
        curves = os.path.join(args.runs, "delay_line", "tt")
        lock = os.path.join(args.runs, "loop", "tt")
    else:
        curves, lock = simulate("delay_line"), simulate("loop")
    tuning_curves(curves)
    lock_transient(lock)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Tuning curves at every corner and temperature end, the lock transient and the model against
the transistors on the 100 ps reference step, from the delay_line and loop benches."""

import argparse
import io
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fitting as ft  # noqa: E402
import loop_post  # noqa: E402
import loop_run  # noqa: E402
import loopmeasure as lm  # noqa: E402

HERE = os.path.join(ROOT, "doc", "plots")

# run folder, label
TUNING_POINTS = (
    ("tt", "tt, 1.8 V, 27 °C"),
    ("ss_hot", "ss, 1.71 V, 125 °C (ss_hot)"),
    ("ss_hot_temp_-40", "ss, 1.71 V, -40 °C"),
    ("ff_cold", "ff, 1.89 V, -40 °C (ff_cold)"),
    ("ff_cold_temp_125", "ff, 1.89 V, 125 °C"),
)
STEP_CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = 8
PRESET_V = 0.9
LEVELS = ((234.375, "3T/16", "-"), (156.25, "2T/16", "--"), (312.5, "4T/16", "--"))

BAND_LINE = re.compile(r"^band (\d): (vc .*)$", re.MULTILINE)
CELL = re.compile(r"^vc ([0-9.]+) V (?:([-0-9.eE+]+) ps|stages ([-0-9.eE+]+) ps, no taps|not read)$")


class PlotError(Exception):
    pass


def head_commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def simulate(bench, corners):
    out = os.path.join("build", "signoff", f"plots.{bench}")
    subprocess.run(["signoff", "sim", "-j", "1", "--out", out, "signoff/wiltap.toml", bench,
                    "--corner", corners], cwd=ROOT, check=True)
    return os.path.join(ROOT, out, "spec")


def save(figure, name, run, source):
    """PNG with the run in its metadata, reduced to a palette to keep it small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Title", name)
    info.add_text("Description", f"made by doc/plots/make_plots.py from the {run} ({source})")
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(os.path.join(HERE, name), pnginfo=info, optimize=True)


def band_curves(folder):
    """Band -> (vc, delay in ps, read at the taps) from a delay_line command.log; a point the
    bench did not read is left out, and a band line missing fails."""
    path = os.path.join(folder, "command.log")
    with open(path) as handle:
        text = handle.read()
    curves = {}
    for band, cells in BAND_LINE.findall(text):
        points = []
        for cell in cells.split(", vc "):
            cell = cell if cell.startswith("vc ") else "vc " + cell
            found = CELL.match(cell)
            if not found:
                raise PlotError(f"{path}: cannot read {cell!r} of band {band}")
            vc, taps, stages = found.groups()
            if taps is not None:
                points.append((float(vc), float(taps), True))
            elif stages is not None:
                points.append((float(vc), float(stages), False))
        curves[int(band)] = sorted(points)
    if sorted(curves) != list(range(BANDS)):
        raise PlotError(f"{path} holds band lines for {sorted(curves)}, not bands 0 to 7")
    return curves


def draw_curves(axes, curves, title):
    for band, points in curves.items():
        vc = [point[0] for point in points]
        delay = [point[1] for point in points]
        line, = axes.plot(vc, delay, marker="o", markersize=3, linewidth=1, label=f"band {band}")
        hollow = [point for point in points if not point[2]]
        if hollow:
            axes.plot([point[0] for point in hollow], [point[1] for point in hollow], "o",
                      markerfacecolor="white", color=line.get_color(), markersize=5)
    for level, label, style in LEVELS:
        axes.axhline(level, color="grey", linestyle=style, linewidth=0.8)
        axes.text(1.32, level, label, va="center", fontsize=7)
    axes.axvline(PRESET_V, color="grey", linestyle=":", linewidth=0.8)
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0.45, 1.45)
    axes.tick_params(labelsize=7)


def tuning_curves(spec, run):
    folder = os.path.join(spec, "delay_line")
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    draw_curves(axes, band_curves(os.path.join(folder, "tt")), "")
    axes.set_xlabel("control voltage Vc (V)")
    axes.set_ylabel("stage delay D (ps)")
    axes.set_title(f"wiltap tuning curves, tt, schematic (delay_line)\n{run}", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    save(figure, "tuning_tt.png", run, "schematic, delay_line bench")

    figure, grid = plt.subplots(2, 3, figsize=(9, 5.6), sharex=True, sharey=True)
    panels = grid.flatten()
    for axes, (name, label) in zip(panels, TUNING_POINTS):
        draw_curves(axes, band_curves(os.path.join(folder, name)), label)
    for axes in grid[:, 0]:
        axes.set_ylabel("stage delay D (ps)", fontsize=8)
    for axes in grid[1, :]:
        axes.set_xlabel("Vc (V)", fontsize=8)
    handles, labels = panels[0].get_legend_handles_labels()
    panels[-1].axis("off")
    panels[-1].legend(handles, labels, loc="center", fontsize=8, ncol=2,
                      title="open marker: read at the stages, no tap edge", title_fontsize=7)
    figure.suptitle(f"wiltap tuning curves, schematic (delay_line), {run}", fontsize=10)
    figure.tight_layout()
    save(figure, "tuning_corners.png", run, "schematic, delay_line bench")


def lock_transient(folder, run):
    time, vectors, when, error = tap16_errors(folder, 1.8)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    top.plot(when * 1e9, error * 1e12, marker=".", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("tap 16 error (ps)")
    top.set_title(f"wiltap loop from its locked start, 100 ps step, tt, schematic (loop)\n{run}",
                  fontsize=9)
    bottom.plot(time * 1e9, vectors["vc"], linewidth=0.8)
    bottom.set_ylabel("Vc (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    save(figure, "lock_tt.png", run, "schematic, strobe path as tap dummies, loop bench")


def tap16_errors(folder, vdd):
    """The loop run's waveforms and tap 16's error against tap 0 three periods before."""
    time, vectors = lm.read_wrdata(os.path.join(folder, "loop.txt"), loop_post.NAMES)
    ref = lm.edges(time, vectors["tap0"], vdd / 2, spacing=300e-12)
    fb = lm.edges(time, vectors["tap16"], vdd / 2, spacing=300e-12)
    when, error = lm.phase_errors(ref, fb)
    return time, vectors, when, error


def step_response(folder):
    """Transistor and model errors after the step, each against its own settled value, with the
    settling times that the loop bench printed."""
    with open(os.path.join(folder, "run.log")) as handle:
        step = lm.logged(handle.read(), "step_time_ns") * 1e-9
    corner = os.path.basename(folder)
    vdd = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}[corner]
    _, _, when, error = tap16_errors(folder, vdd)
    final = loop_post.settled_before(when, error, step)[0]

    with open(os.path.join(folder, "model_step.log")) as handle:
        model_when, model_error = ft.read_model_edges(handle.read())
    model_final = loop_run.model_lock_point(model_error)

    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    figures = {name: lm.logged(text, name)
               for name in ("settle_ns", "model_settle_ns", "agreement_pct")}
    after = when > step - 5 * lm.PERIOD
    model_after = model_when > step - 5 * lm.PERIOD
    return {"transistors": ((when[after] - step) * 1e9, (error[after] - final) * 1e12),
            "model": ((model_when[model_after] - step) * 1e9,
                      (model_error[model_after] - model_final) * 1e12),
            "figures": figures}


def step_plot(spec, run):
    folder = os.path.join(spec, "loop")
    corners = [corner for corner in STEP_CORNERS if os.path.isdir(os.path.join(folder, corner))]
    if "tt" not in corners:
        raise PlotError(f"{folder} holds no tt run")
    figure, panels = plt.subplots(1, len(corners), figsize=(3.3 * len(corners) + 0.6, 3.6),
                                  sharey=True, squeeze=False)
    band = loop_post.SETTLE_BAND * 1e12
    for axes, corner in zip(panels[0], corners):
        response = step_response(os.path.join(folder, corner))
        stop = response["transistors"][0][-1]
        axes.plot(*response["transistors"], marker=".", markersize=3, linewidth=0.8,
                  label="transistors")
        model_time, model_error = response["model"]
        keep = model_time <= stop
        axes.plot(model_time[keep], model_error[keep], linewidth=1, label="model")
        for value, style in ((band, "--"), (-band, "--"), (0, "-")):
            axes.axhline(value, color="grey", linestyle=style, linewidth=0.7)
        figures = response["figures"]
        for name, color in (("settle_ns", "C0"), ("model_settle_ns", "C1")):
            axes.axvline(figures[name], color=color, linestyle=":", linewidth=1)
        axes.set_title(f"{corner} (schematic, without the strobe path)\n"
                       f"settling {figures['settle_ns']:.1f} against "
                       f"{figures['model_settle_ns']:.1f} ns, {figures['agreement_pct']:.1f} %",
                       fontsize=8)
        axes.set_xlabel("time after the step (ns)", fontsize=8)
        axes.tick_params(labelsize=7)
    panels[0][0].set_ylabel("tap 16 error less its settled value (ps)", fontsize=8)
    panels[0][0].legend(fontsize=7)
    figure.suptitle(f"100 ps reference step, model against transistors (loop)\n{run}", fontsize=9)
    figure.tight_layout()
    save(figure, "step_model.png", run, "model against schematic, loop bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="spec folder of a signoff run (build/signoff/wiltap/spec) to "
                        "plot instead of simulating again")
    parser.add_argument("--run", help="the run to name on the plots (default: runs at HEAD)")
    args = parser.parse_args(argv)
    if args.runs:
        curves = lock = args.runs
        run = args.run or f"signoff run at {head_commit()}"
    else:
        curves = simulate("delay_line", "tt,ss_hot,ff_cold")
        lock = simulate("loop", "tt")
        run = args.run or f"signoff sim runs at {head_commit()}"
    tuning_curves(curves, run)
    lock_transient(os.path.join(lock, "loop", "tt"), run)
    step_plot(lock, run)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, lm.MeasureError, ft.MeasureError, OSError, KeyError) as problem:
        print(f"make_plots: {problem}", file=sys.stderr)
        sys.exit(1)

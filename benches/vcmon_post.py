#!/usr/bin/env python3
"""Trip points of the control-voltage monitor from its dc sweeps up and down."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["vc", "vc_low", "vc_high", "vdd"]
LOW_CENTRE = 0.475  # middle of the 0.45 to 0.5 V window of vc_low


def read_sweep(path, names=NAMES):
    """Sweep axis and one array per name from a dc wrdata file; the axis may run either way."""
    width = 2 * len(names)
    table = lm.read_table(path, width, least=3)
    axis = table[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(table[:, column], axis, rtol=1e-9, atol=0.0):
            raise lm.MeasureError(f"{path}: sweep columns disagree")
    steps = np.diff(axis)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise lm.MeasureError(f"{path}: sweep is not monotonic")
    return axis, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def trip(vc, out, vdd, high_below):
    """Vc at which out crosses vdd/2, read on one sweep.

    high_below says which side of the trip holds out high. The output must sit at the rails at
    both ends of the sweep and cross exactly once.
    """
    vc = np.asarray(vc, dtype=float)
    out = np.asarray(out, dtype=float)
    low_end, high_end = (0, -1) if vc[0] < vc[-1] else (-1, 0)
    expect_low_end = vdd if high_below else 0.0
    expect_high_end = 0.0 if high_below else vdd
    for index, expect in ((low_end, expect_low_end), (high_end, expect_high_end)):
        if abs(out[index] - expect) > 0.1 * vdd:
            raise lm.MeasureError(
                f"output is {out[index]:.3f} V at vc = {vc[index]:.3f} V, expected {expect:.2f} V")
    above = out > vdd / 2
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if crossings.size != 1:
        raise lm.MeasureError(f"output crosses mid supply {crossings.size} times")
    index = crossings[0]
    fraction = (vdd / 2 - out[index]) / (out[index + 1] - out[index])
    return float(vc[index] + fraction * (vc[index + 1] - vc[index]))


def figures(up, down):
    """Worse trip of each comparator over the two sweeps, and its headroom to vdd."""
    lows, highs, headrooms = [], [], []
    for axis, vectors in (up, down):
        vdd = float(np.mean(vectors["vdd"]))
        if not 1.5 < vdd < 2.1:
            raise lm.MeasureError(f"supply reads {vdd:.3f} V")
        low = trip(axis, vectors["vc_low"], vdd, high_below=True)
        high = trip(axis, vectors["vc_high"], vdd, high_below=False)
        lows.append(low)
        highs.append(high)
        headrooms.append(vdd - high)
    return {
        "low_trip_v": max(lows, key=lambda value: abs(value - LOW_CENTRE)),
        "high_trip_v": min(highs),
        "high_headroom_v": min(headrooms),
        "low_hysteresis_mv": round(abs(lows[0] - lows[1]) * 1e3, 3),
        "high_hysteresis_mv": round(abs(highs[0] - highs[1]) * 1e3, 3),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    up = read_sweep(os.path.join(folder, "vcmon_up.txt"))
    down = read_sweep(os.path.join(folder, "vcmon_down.txt"))
    for name, value in figures(up, down).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    lm.run_post(main, "vcmon_post")

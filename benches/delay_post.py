#!/usr/bin/env python3
"""Figures of the delay-line sweep: stage delay of every band at 1.3, 0.9 and 0.5 V.

The deck holds each band for three points and writes the seventeen taps to delay.txt. The order
snakes (band 0 at 0.5, 0.9 and 1.3 V, band 1 at 1.3, 0.9 and 0.5 V, and so on), so that a band
switch never comes with a step of Vc: the first point of a band waits out the switch, the others
a 0.4 V step of Vc through the bias network. At the end of each point the stage delay is read
from one period of tap edges: for every tap k the first rising edge after the launch instant, and the first rising
edge of tap k + 1 after it. The sixteen gaps add up to the delay of the whole line in steady
state, so a point needs one period and a stage delay of settled chain, not the three periods that
one edge takes to walk the line. The same reading two periods earlier says whether the point had
settled.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

TARGET = lm.PERIOD * lm.LAG_PERIODS / 16  # 234.375 ps, the stage delay at lock
HARMONIC_LOW = lm.PERIOD * 2 / 16          # 156.25 ps, two periods on the line
HARMONIC_HIGH = lm.PERIOD * 4 / 16         # 312.5 ps, four periods on the line
BANDS = 8
POINTS = (0.5, 0.9, 1.3)        # Vc of the points of an even band, in the order the deck runs them
TAPS = 17
NAMES = [f"tap{k}" for k in range(TAPS)]
CHECK_BACK = 2 * lm.PERIOD       # the settling check reads two periods before the point's end
READ_SPAN = lm.PERIOD + 450e-12  # one period for the launch edges, and the slowest stage after it
MAX_GAP = lm.PERIOD / 2          # a tap-to-tap gap over half a period means a missed edge


def schedule(first, switch, point):
    """End time of every point: the first point of the run lasts first, the first point of every
    later band switch, and every other point point."""
    if min(first, switch, point) <= 0:
        raise lm.MeasureError("segment lengths must be positive")
    ends = {}
    now = 0.0
    for band in range(BANDS):
        order = POINTS if band % 2 == 0 else tuple(reversed(POINTS))
        for index, vc in enumerate(order):
            now += point if index else (first if band == 0 else switch)
            ends[band, vc] = now
    return ends


def gaps_at(tap_edges, launch):
    """The sixteen tap-to-tap gaps of the wavefronts that leave each tap after launch."""
    gaps = []
    for k in range(TAPS - 1):
        here = tap_edges[k][tap_edges[k] > launch]
        if here.size == 0:
            raise lm.MeasureError(f"tap {k} has no rising edge after {launch * 1e9:.3f} ns")
        following = tap_edges[k + 1][tap_edges[k + 1] > here[0]]
        if following.size == 0:
            raise lm.MeasureError(f"tap {k + 1} has no rising edge after {here[0] * 1e9:.3f} ns")
        gap = following[0] - here[0]
        if gap > MAX_GAP:
            raise lm.MeasureError(
                f"taps {k} and {k + 1} are {gap * 1e12:.0f} ps apart at {here[0] * 1e9:.3f} ns:"
                " an edge is missing")
        gaps.append(gap)
    return np.array(gaps)


def stage_and_skew(tap_edges, launch):
    """Mean stage delay and the largest offset of a tap from the even ladder, in seconds."""
    gaps = gaps_at(tap_edges, launch)
    stage = float(np.mean(gaps))
    ladder = np.concatenate(([0.0], np.cumsum(gaps)))
    offsets = ladder - stage * np.arange(TAPS)
    return stage, float(np.max(np.abs(offsets)))


def read_points(tap_edges, ends):
    """Stage delay, skew and settling difference at every point, and the points that failed."""
    table, failed = {}, {}
    for key, end in ends.items():
        launch = end - READ_SPAN
        try:
            stage, skew = stage_and_skew(tap_edges, launch)
            earlier, _ = stage_and_skew(tap_edges, launch - CHECK_BACK)
        except lm.MeasureError as problem:
            failed[key] = str(problem)
            continue
        table[key] = (stage, skew, abs(stage - earlier))
    return table, failed


def figures(table):
    """The limit figures of the delay_line rows from the stage delays of every point."""
    fast = [table[band, 1.3][0] for band in range(BANDS)]
    preset = [table[band, 0.9][0] for band in range(BANDS)]
    slow = [table[band, 0.5][0] for band in range(BANDS)]
    shortest = [min(a, b, c) for a, b, c in zip(fast, preset, slow)]
    longest = [max(a, b, c) for a, b, c in zip(fast, preset, slow)]

    reach = [min(TARGET - low, high - TARGET) for low, high in zip(shortest, longest)]
    margin = max(reach)
    reaching = [band for band in range(BANDS) if reach[band] >= 0]
    if reaching:
        clear = min(min(shortest[band] - HARMONIC_LOW, HARMONIC_HIGH - longest[band])
                    for band in reaching)
    else:
        clear = -1e-9
    overlap = min(longest[band] - shortest[band + 1] for band in range(BANDS - 1))
    ratio = max(max(preset[band + 1] / preset[band], preset[band] / preset[band + 1])
                for band in range(BANDS - 1))

    nearest = min(range(BANDS), key=lambda band: abs(preset[band] - TARGET))
    return {
        "target_margin_ps": margin * 1e12,
        "band_overlap_ps": overlap * 1e12,
        "harmonic_clear_ps": clear * 1e12,
        "preset_ratio_max": ratio,
        "tap_skew_ps": table[nearest, 0.9][1] * 1e12,
        "skew_band": nearest,
        "settle_diff_ps": max(entry[2] for entry in table.values()) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    ends = schedule(lm.logged(log_text, "first_ns") * 1e-9, lm.logged(log_text, "switch_ns") * 1e-9,
                    lm.logged(log_text, "point_ns") * 1e-9)

    time, vectors = lm.read_wrdata(os.path.join(folder, "delay.txt"), NAMES)
    tap_edges = [lm.edges(time, vectors[name], vdd / 2, spacing=300e-12) for name in NAMES]
    if time[-1] < max(ends.values()) - 1e-12:
        raise lm.MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last point")
    table, failed = read_points(tap_edges, ends)

    for band in range(BANDS):
        row = ", ".join(f"vc {vc} V {table[band, vc][0] * 1e12:.1f} ps" if (band, vc) in table
                        else f"vc {vc} V not read" for vc in (1.3, 0.9, 0.5))
        print(f"band {band}: {row}")
    if failed:
        for (band, vc), problem in sorted(failed.items()):
            print(f"band {band} at vc {vc} V: {problem}")
        raise lm.MeasureError(f"{len(failed)} of {len(ends)} points could not be read; "
                              f"the first: {next(iter(failed.values()))}")
    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    lm.run_post(main, "delay_post")

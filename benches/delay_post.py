#!/usr/bin/env python3
"""Figures of the delay-line sweep: stage delay of every band at five control voltages, and the
supply sensitivity of tap 16 in the band of lock.

The deck snakes through the bands (band 0 from 0.5 to 1.3 V, band 1 back down, and so on), so a
band switch never comes with a step of Vc, and writes the seventeen taps and the reference to
delay.txt. At the end of each point the stage delay is read from one period of tap edges: for
every tap k the first rising edge after the launch instant, and the first rising edge of tap k + 1
after it. The sixteen gaps add up to the delay of the whole line in steady state. The same reading
two periods earlier says whether the point had settled. In the band of lock every point is
followed by a step of vdd, and the delay from the reference to tap 16 (the reference to tap 0,
plus the sixteen gaps) is read again at the end of the step.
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
POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)  # Vc of the points of an even band, in the order the deck runs them
PRESET = 0.9
TAPS = 17
NAMES = [f"tap{k}" for k in range(TAPS)] + ["ref"]
CHECK_BACK = 2 * lm.PERIOD       # the settling check reads two periods before the point's end
READ_SPAN = lm.PERIOD + 450e-12  # one period for the launch edges, and the slowest stage after it
MAX_GAP = lm.PERIOD / 2          # a tap-to-tap gap over half a period means a missed edge
IDLE = 0.2e-9                    # the deck's pause after a point outside the band of lock


def schedule(first, switch, point, supply, lock_band):
    """Every point in run order as (band, vc, end of the point, end of its supply step); outside
    the band of lock the supply step is the deck's short idle segment."""
    if min(first, switch, point, supply) <= 0:
        raise lm.MeasureError("segment lengths must be positive")
    if lock_band not in range(BANDS):
        raise lm.MeasureError(f"band of lock {lock_band} is not a band")
    points = []
    now = 0.0
    for band in range(BANDS):
        order = POINTS if band % 2 == 0 else tuple(reversed(POINTS))
        for index, vc in enumerate(order):
            now += point if index else (first if band == 0 else switch)
            read = now
            now += supply if band == lock_band else IDLE
            points.append((band, vc, read, now))
    return points


def gaps_at(tap_edges, launch):
    """The sixteen tap-to-tap gaps of the wavefronts that leave each tap after launch, and the
    first edge of tap 0 after launch."""
    gaps = []
    start = None
    for k in range(TAPS - 1):
        here = tap_edges[k][tap_edges[k] > launch]
        if here.size == 0:
            raise lm.MeasureError(f"tap {k} has no rising edge after {launch * 1e9:.3f} ns")
        if start is None:
            start = here[0]
        following = tap_edges[k + 1][tap_edges[k + 1] > here[0]]
        if following.size == 0:
            raise lm.MeasureError(f"tap {k + 1} has no rising edge after {here[0] * 1e9:.3f} ns")
        gap = following[0] - here[0]
        if gap > MAX_GAP:
            raise lm.MeasureError(
                f"taps {k} and {k + 1} are {gap * 1e12:.0f} ps apart at {here[0] * 1e9:.3f} ns:"
                " an edge is missing")
        gaps.append(gap)
    return np.array(gaps), start


def stage_and_skew(tap_edges, launch):
    """Mean stage delay and the largest offset of a tap from the even ladder, in seconds."""
    gaps, _ = gaps_at(tap_edges, launch)
    stage = float(np.mean(gaps))
    ladder = np.concatenate(([0.0], np.cumsum(gaps)))
    offsets = ladder - stage * np.arange(TAPS)
    return stage, float(np.max(np.abs(offsets)))


def reference_to_tap16(tap_edges, ref_edges, launch):
    """Delay from the reference edge before tap 0's first edge after launch to tap 16, as tap 0's
    lag behind that reference edge plus the sixteen gaps."""
    gaps, start = gaps_at(tap_edges, launch)
    before = ref_edges[ref_edges < start]
    if before.size == 0:
        raise lm.MeasureError(f"no reference edge before tap 0 at {start * 1e9:.3f} ns")
    return float(start - before[-1] + np.sum(gaps))


def read_points(tap_edges, points):
    """Stage delay, skew and settling difference at every point, and the points that failed."""
    table, failed = {}, {}
    for band, vc, end, _ in points:
        launch = end - READ_SPAN
        try:
            stage, skew = stage_and_skew(tap_edges, launch)
            earlier, _ = stage_and_skew(tap_edges, launch - CHECK_BACK)
        except lm.MeasureError as problem:
            failed[band, vc] = str(problem)
            continue
        table[band, vc] = (stage, skew, abs(stage - earlier))
    return table, failed


def supply_sensitivity(tap_edges, ref_edges, points, lock_band, step_mv):
    """Change of the reference-to-tap-16 delay over each supply step of the band of lock, in
    seconds per mV, by Vc. The wrap to half a period keeps the right reference edge."""
    if step_mv == 0:
        raise lm.MeasureError("the supply step is zero")
    found = {}
    for band, vc, end, stepped in points:
        if band != lock_band:
            continue
        before = reference_to_tap16(tap_edges, ref_edges, end - READ_SPAN)
        after = reference_to_tap16(tap_edges, ref_edges, stepped - READ_SPAN)
        change = (after - before + lm.PERIOD / 2) % lm.PERIOD - lm.PERIOD / 2
        found[vc] = change / step_mv
    return found


def band_curve(table, band):
    vcs = np.array(sorted(POINTS))
    return vcs, np.array([table[band, vc][0] for vc in vcs])


def lock_point(table, band):
    """Vc where the band's stage delay crosses the target, by linear interpolation between the
    two points around it."""
    vcs, delays = band_curve(table, band)
    for k in range(len(vcs) - 1):
        low, high = sorted((delays[k], delays[k + 1]))
        if low <= TARGET <= high and delays[k] != delays[k + 1]:
            share = (TARGET - delays[k]) / (delays[k + 1] - delays[k])
            return float(vcs[k] + share * (vcs[k + 1] - vcs[k])), k
    raise lm.MeasureError(f"band {band} does not reach {TARGET * 1e12:.3f} ps between "
                          f"{vcs[0]} and {vcs[-1]} V")


def slopes(table, band):
    """Slope of each interval of the band's curve, as the fall of the stage delay per volt."""
    vcs, delays = band_curve(table, band)
    return -np.diff(delays) / np.diff(vcs)


def figures(table):
    """The limit figures of the delay_line rows from the stage delays of every point."""
    shortest = [min(table[band, vc][0] for vc in POINTS) for band in range(BANDS)]
    longest = [max(table[band, vc][0] for vc in POINTS) for band in range(BANDS)]
    preset = [table[band, PRESET][0] for band in range(BANDS)]

    reach = [min(TARGET - low, high - TARGET) for low, high in zip(shortest, longest)]
    margin = max(reach)
    best = max(range(BANDS), key=lambda band: reach[band])
    reaching = [band for band in range(BANDS) if reach[band] >= 0]
    if reaching:
        clear = min(min(shortest[band] - HARMONIC_LOW, HARMONIC_HIGH - longest[band])
                    for band in reaching)
    else:
        clear = -1e-9
    overlap = min(longest[band] - shortest[band + 1] for band in range(BANDS - 1))
    ratio = max(max(preset[band + 1] / preset[band], preset[band] / preset[band + 1])
                for band in range(BANDS - 1))
    slope = slopes(table, best)
    return {
        "target_margin_ps": margin * 1e12,
        "target_band": best,
        "band_overlap_ps": overlap * 1e12,
        "harmonic_clear_ps": clear * 1e12,
        "preset_ratio_max": ratio,
        "slope_min_ps_per_v": float(np.min(slope)) * 1e12,
        "slope_max_ps_per_v": float(np.max(slope)) * 1e12,
        "settle_diff_ps": max(entry[2] for entry in table.values()) * 1e12,
    }


def lock_figures(table, sensitivity, lock_band):
    """Vc of lock in the band of lock, the supply sensitivity there and the tap skew at the point
    nearest to it."""
    vc, index = lock_point(table, lock_band)
    vcs = sorted(POINTS)
    low, high = vcs[index], vcs[index + 1]
    share = (vc - low) / (high - low)
    per_mv = sensitivity[low] + share * (sensitivity[high] - sensitivity[low])
    nearest = min(vcs, key=lambda point: abs(point - vc))
    return {
        "lock_band": lock_band,
        "lock_vc": vc,
        "supply_ps_per_mv": abs(per_mv) * 1e12,
        "supply_signed_ps_per_mv": per_mv * 1e12,
        "tap_skew_ps": table[lock_band, nearest][1] * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    lock_band = lm.logged(log_text, "lockband")
    if lock_band != round(lock_band):
        raise lm.MeasureError(f"band of lock {lock_band} is not a whole number")
    points = schedule(*(lm.logged(log_text, f"{name}_ns") * 1e-9
                        for name in ("first", "switch", "point", "supply")), int(lock_band))
    step_mv = lm.logged(log_text, "supply_step_mv")

    time, vectors = lm.read_wrdata(os.path.join(folder, "delay.txt"), NAMES)
    tap_edges = [lm.edges(time, vectors[f"tap{k}"], vdd / 2, spacing=300e-12) for k in range(TAPS)]
    ref_edges = lm.edges(time, vectors["ref"], vdd / 2, spacing=300e-12)
    if time[-1] < points[-1][3] - 1e-12:
        raise lm.MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last point")
    table, failed = read_points(tap_edges, points)

    for band in range(BANDS):
        row = ", ".join(f"vc {vc} V {table[band, vc][0] * 1e12:.1f} ps" if (band, vc) in table
                        else f"vc {vc} V not read" for vc in sorted(POINTS, reverse=True))
        print(f"band {band}: {row}")
    if failed:
        for (band, vc), problem in sorted(failed.items()):
            print(f"band {band} at vc {vc} V: {problem}")
        raise lm.MeasureError(f"{len(failed)} of {len(points)} points could not be read; "
                              f"the first: {next(iter(failed.values()))}")
    sensitivity = supply_sensitivity(tap_edges, ref_edges, points, int(lock_band), step_mv)
    for vc in sorted(sensitivity):
        print(f"supply at vc {vc} V: {sensitivity[vc] * 1e12:.4f} ps/mV")
    found = figures(table)
    found.update(lock_figures(table, sensitivity, int(lock_band)))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    lm.run_post(main, "delay_post")

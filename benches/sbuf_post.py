#!/usr/bin/env python3
"""Figures of the strobe gate bench: narrowest strobe pulse, gate errors and buffer duty error."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["rise", "fall", "en", "strobe", "vdd", "s_en"]
PERIOD = lm.PERIOD
LOW_BAND = 0.2   # share of vdd under which a node counts as low
HIGH_BAND = 0.8  # share of vdd over which a node counts as high
READ_LAG = PERIOD  # walk pulses counted this late against the openings


def transitions(time, value, vdd):
    """Mid-supply times of the full swings of a node, their directions, and its runts.

    A swing is full when the node goes from the low band to the high band or back. An excursion
    that leaves a band and returns to it is a runt. Each full swing is timed at its first crossing
    of mid supply.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    band = np.zeros(value.size, dtype=int)
    band[value < LOW_BAND * vdd] = -1
    band[value > HIGH_BAND * vdd] = 1
    settled = np.nonzero(band)[0]
    if settled.size == 0:
        raise lm.MeasureError("the node never reaches a rail band")
    times, rising, runts = [], [], []
    for before, after in zip(settled[:-1], settled[1:]):
        if after == before + 1 and band[before] == band[after]:
            continue
        if band[before] == band[after]:
            runts.append(float(time[before]))
            continue
        segment = value[before:after + 1]
        above = segment > vdd / 2
        first = np.nonzero(above[1:] != above[:-1])[0][0]
        low, high = segment[first], segment[first + 1]
        fraction = (vdd / 2 - low) / (high - low)
        index = before + first
        times.append(float(time[index] + fraction * (time[index + 1] - time[index])))
        rising.append(band[after] > 0)
    return np.array(times), np.array(rising, dtype=bool), np.array(runts)


def widths(times, rising, start, stop):
    """High and low pulse widths between consecutive swings inside [start, stop]."""
    keep = (times >= start) & (times <= stop)
    times, rising = times[keep], rising[keep]
    if np.any(rising[1:] == rising[:-1]):
        raise lm.MeasureError("two swings in one direction follow each other")
    gaps = np.diff(times)
    starts_high = rising[:-1]
    return gaps[starts_high], gaps[~starts_high]


def narrowest(times, rising, runts, start, stop):
    """Narrowest pulse, high or low, inside [start, stop]; a runt counts as a pulse of no width."""
    if np.any((runts >= start) & (runts <= stop)):
        return 0.0
    high, low = widths(times, rising, start, stop)
    both = np.concatenate((high, low))
    if both.size == 0:
        raise lm.MeasureError("no complete pulse in the window")
    return float(np.min(both))


def count_rises(times, rising, start, stop):
    return int(np.count_nonzero(rising & (times >= start) & (times < stop)))


def unanswered(source, strobe, start, stop, reach=PERIOD / 2):
    """Rising edges of the source inside [start, stop) with no strobe rise within reach after."""
    source_rises = source[0][source[1] & (source[0] >= start) & (source[0] < stop)]
    strobe_rises = strobe[0][strobe[1]]
    missing = 0
    for edge in source_rises:
        if not np.any((strobe_rises > edge) & (strobe_rises < edge + reach)):
            missing += 1
    return missing


def spacings(rise, fall, start, stop):
    """Time from each rising edge of rise inside [start, stop] to the next rising edge of fall,
    which must come within a period."""
    rise_edges = rise[0][rise[1] & (rise[0] >= start) & (rise[0] <= stop)]
    fall_edges = fall[0][fall[1]]
    gaps = []
    for edge in rise_edges:
        later = fall_edges[fall_edges > edge]
        if later.size == 0 or later[0] > stop:
            break
        if later[0] - edge >= PERIOD:
            raise lm.MeasureError("a rising edge of rise has no rising edge of fall within a period")
        gaps.append(later[0] - edge)
    return np.array(gaps)


def phase_gap(edges, origin, period=PERIOD):
    """Largest gap between the phases of the edges in one period from the origin, taken around
    the period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise lm.MeasureError("too few walk edges to read their phases")
    phases = np.sort(np.mod(edges - origin, period))
    return float(max(np.max(np.diff(phases)), phases[0] + period - phases[-1]))


def figures(time, vectors, marks, held_time, held_vectors):
    """Figures of the whole run with the walk, the duty error from the held phases' own run."""
    vdd = float(np.mean(vectors["vdd"]))
    if not 1.5 < vdd < 2.1:
        raise lm.MeasureError(f"supply reads {vdd:.3f} V")
    stop = marks["stop_ns"] * 1e-9
    open_start = marks["open_start_ns"] * 1e-9
    closed_start = marks["closed_start_ns"] * 1e-9
    walk_start = marks["walk_start_ns"] * 1e-9
    walk_stop = marks["walk_stop_ns"] * 1e-9
    phase_step = marks["phase_step_ps"] * 1e-12
    walk_openings = int(round(marks["walk_openings"]))
    if not 0 < stop < open_start < closed_start < walk_start < walk_stop or walk_openings < 1:
        raise lm.MeasureError("bench phases out of order")
    if time[-1] < walk_stop + READ_LAG:
        raise lm.MeasureError(f"run ends at {time[-1] * 1e9:.1f} ns, before the walk's end")

    strobe = transitions(time, vectors["strobe"], vdd)
    source = transitions(time, vectors["rise"], vdd)
    enable_times, enable_rising, _ = transitions(time, vectors["en"], vdd)

    # pulses pass before the stop, and none after it while strobe_en is low
    stopped = count_rises(*strobe[:2], stop, open_start)
    if count_rises(*strobe[:2], 0.0, stop) == 0:
        stopped += 1

    # gate held open, then held closed, each read after three periods
    open_window = (open_start + 3 * PERIOD, closed_start)
    closed_window = (closed_start + 3 * PERIOD, walk_start)
    missed = unanswered(source, strobe, *open_window)
    leaked = count_rises(*strobe[:2], *closed_window)

    # walk windows longer than a period, and every phase of the strobe reached in its steps
    in_walk = (enable_times >= walk_start) & (enable_times < walk_stop)
    openings = enable_times[enable_rising & in_walk]
    closings = enable_times[~enable_rising & in_walk]
    if openings.size != walk_openings:
        raise lm.MeasureError(
            f"{openings.size} enable openings in the walk, expected {walk_openings}")
    open_times, closed_times = widths(enable_times, enable_rising, walk_start, walk_stop)
    if min(np.min(open_times), np.min(closed_times)) < PERIOD:
        raise lm.MeasureError("a walk window is shorter than one period")
    # the phases are read on the enable source, because the input's edges move by a few ps with
    # the gate's own load on them
    walk_times, walk_rising, _ = transitions(time, vectors["s_en"], vdd)
    walk_in = (walk_times >= walk_start) & (walk_times < walk_stop)
    walk_step = max(phase_gap(walk_times[walk_in & walk_rising], walk_start),
                    phase_gap(walk_times[walk_in & ~walk_rising], walk_start))
    if walk_step > phase_step + 0.5e-12:
        raise lm.MeasureError(f"the walk leaves {walk_step * 1e12:.1f} ps of the strobe phase")

    # an opening passes a pulse for each rising edge of fall, the gate's clock, that its window spans
    # The pulses of an opening are counted from a period after it to a period after the next.
    # The enable passes a flop on the falling edge of rise and then the gate flop on fall, so a
    # pulse comes about two periods less rise's high time after its sample, and the last pulse
    # of a window after the next opening.
    most = int(np.max(open_times) // PERIOD) + 1
    bounds = np.append(openings, walk_stop) + READ_LAG
    bad_cycles = 0
    for first, last in zip(bounds[:-1], bounds[1:]):
        passed = count_rises(*strobe[:2], first, last)
        if not 1 <= passed <= most:
            bad_cycles += 1

    # buffer duty: strobe high time against the spacing of its inputs' rising edges while open
    if held_time[-1] < closed_start:
        raise lm.MeasureError("the held phases' run ends before the gate closes")
    held_rise = transitions(held_time, held_vectors["rise"], vdd)
    held_fall = transitions(held_time, held_vectors["fall"], vdd)
    held_strobe = transitions(held_time, held_vectors["strobe"], vdd)
    spacing = spacings(held_rise, held_fall, *open_window)
    strobe_high, _ = widths(*held_strobe[:2], *open_window)
    if spacing.size < 3 or strobe_high.size < 3:
        raise lm.MeasureError("too few pulses while the gate is held open")
    duty_shift = float(np.mean(strobe_high) - np.mean(spacing))

    return {
        "pulse_min_ps": narrowest(*strobe, open_start, walk_stop + READ_LAG) * 1e12,
        "gate_errors": stopped + missed + leaked + bad_cycles,
        "runts": int(np.count_nonzero(strobe[2] >= open_start)),
        "duty_err_ps": abs(duty_shift) * 1e12,
        "duty_shift_ps": duty_shift * 1e12,
        "walk_step_ps": walk_step * 1e12,
        "spacing_ps": float(np.mean(spacing)) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    marks = {name: lm.logged(log, name) for name in
             ("stop_ns", "open_start_ns", "closed_start_ns", "walk_start_ns", "walk_stop_ns",
              "phase_step_ps", "walk_openings")}
    time, vectors = lm.read_wrdata(os.path.join(folder, "sbuf.txt"), NAMES)
    held_time, held_vectors = lm.read_wrdata(os.path.join(folder, "sbuf_held.txt"), NAMES)
    for name, value in figures(time, vectors, marks, held_time, held_vectors).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    lm.run_post(main, "sbuf_post")

#!/usr/bin/env python3
"""PFD and lock window bench: a stage check at the run's temperature picks the band and Vc of lock,
then on that bias the PFD's lone-edge timeout on its real loads (benches/pfd_timeout.sp), its first
pairing after the arm (benches/pfd_arming.sp), the lock window behind the tap converters
(benches/lock_window.sp) and the lock detector's reads through starts into lock (the same deck)
run."""

import functools
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import fitting as ft  # noqa: E402
import lor_bench  # noqa: E402

lm = ft.lm

HALF_PERIOD_PS = lm.PERIOD / 2 * 1e12
WINDOW_SETTLE = 6
WINDOW_STEP_PS = 5
WINDOW_FIRST_PS = -105
WINDOW_READS = 31
# an end of the walk not yet past its window edge is widened by 75 ps, at most four times
WINDOW_WIDENING = 15
WINDOW_WIDENINGS = 4
# settled lock: tap 16 held at a start error, brought into lock in a straight approach and held
# there, from the band search's late error, the preset's error and the search's early error in
# that order, so that the late flop's first decision is a late one
HOLD_SETTLE = 6
HOLD_START = 4
HOLD_APPROACH = 8
HOLD_LOCKED = 12
HOLD_READS = 8
PRESET_VC = 0.9
SEARCH_EARLY_PS = -278.0
SEARCH_LATE_PS = 250.0
# a tap 16 edge this far from its planned place means the deck did not run the schedule
HOLD_OFFSET_TOLERANCE_PS = 10.0
PART_FAILURES = (lm.MeasureError, fit.BenchError, OSError, KeyError, ValueError,
                 subprocess.SubprocessError)
ARMING_FIGURES = ("pair_lo_ps", "pair_early_ps", "pair_early_at_limit", "pair_hi_ps",
                  "pair_late_at_limit", "pair_trials", "timeout_first_ps", "reset_ps", "net_p5_ps",
                  "net_m5_ps", "supply_ua")


def lone_widths(time, arm, ref, up, threshold, period=lm.PERIOD):
    """Width of the up pulse of every reference edge after the first pulse that follows the arm.

    Every such edge, up to one period before the end of the record, must start a pulse of its own
    within half a period; a missing one means the timeout swallowed a comparison.
    """
    arms = lm.edges(time, arm, threshold)
    if len(arms) == 0:
        raise lm.MeasureError("the arm never rises")
    rises = lm.edges(time, up, threshold)
    falls = lm.edges(time, up, threshold, rising=False)
    rises = rises[rises > arms[0]]
    if len(rises) == 0:
        raise lm.MeasureError("no up pulse after the arm")
    refs = lm.edges(time, ref, threshold, spacing=period / 4)
    refs = refs[(refs > rises[0] - period / 2) & (refs < time[-1] - period)]
    widths = []
    for index, edge in enumerate(refs):
        started = rises[(rises >= edge) & (rises < edge + period / 2)]
        if len(started) != 1:
            raise lm.MeasureError(f"lone reference edge {index + 1} at {edge * 1e9:.3f} ns gives "
                                  f"{len(started)} up pulses, not one")
        ended = falls[falls > started[0]]
        if len(ended) == 0:
            raise lm.MeasureError(f"the up pulse of lone edge {index + 1} never falls")
        widths.append((ended[0] - started[0]) * 1e12)
    if len(widths) < 2:
        raise lm.MeasureError(f"only {len(widths)} lone edges read")
    return widths


def worst_timeout(widths, target=HALF_PERIOD_PS):
    """The width farthest from the target."""
    if len(widths) == 0:
        raise lm.MeasureError("no timeout widths")
    return max(widths, key=lambda width: abs(width - target))


def window_reads(time, ref, fb, early, late, threshold, settle=WINDOW_SETTLE):
    """Offset of tap 16 against each tap 0 edge after the settling periods, and the early and late
    levels read 50 ps before the next tap 0 edge."""
    refs = lm.edges(time, ref, threshold, spacing=lm.PERIOD / 4)
    fbs = lm.edges(time, fb, threshold, spacing=lm.PERIOD / 4)
    if len(refs) < settle + 4 or len(fbs) < settle + 4:
        raise lm.MeasureError(f"only {len(refs)} tap 0 and {len(fbs)} tap 16 edges")
    offsets, early_reads, late_reads = [], [], []
    for edge, following in zip(refs[settle:-1], refs[settle + 1:]):
        nearest = fbs[np.argmin(np.abs(fbs - edge))]
        if abs(nearest - edge) > lm.PERIOD / 2:
            raise lm.MeasureError(f"no tap 16 edge within half a period of {edge * 1e9:.3f} ns")
        offsets.append(nearest - edge)
        early_reads.append(int(np.interp(following - 50e-12, time, early) > threshold))
        late_reads.append(int(np.interp(following - 50e-12, time, late) > threshold))
    return offsets, early_reads, late_reads


def open_ends(early, late):
    """Ends of a walk whose flags are not yet those beyond the window: early set and late clear at
    the low end, early clear and late set at the high end."""
    if len(early) == 0 or len(early) != len(late):
        raise lm.MeasureError(f"{len(early)} early and {len(late)} late reads")
    return (early[0] != 1 or late[0] != 0), (early[-1] != 0 or late[-1] != 1)


def flag_changes(name, offsets, reads):
    """Where a flag changes along a walk, in words."""
    changes = [(offsets[index] + offsets[index + 1]) / 2 * 1e12
               for index in range(len(reads) - 1) if reads[index] != reads[index + 1]]
    if not changes:
        return f"{name} reads {reads[0]} throughout"
    return f"{name} changes at " + ", ".join(f"{change:+.1f}" for change in changes) + " ps"


def window_walk(walk, widening=WINDOW_WIDENING, widenings=WINDOW_WIDENINGS):
    """Lock window edges from walks of tap 16 past tap 0.

    walk(before, after) runs the walk with before more reads below and after more reads above the
    first walk and returns its offsets and early and late reads. An end that has not crossed its
    window edge is widened by widening reads, at most widenings times, and a walk that still does
    not cross both edges is an error. Returns (early_limit, late_limit, offsets).
    """
    before = after = 0
    for widened in range(widenings + 1):
        offsets, early, late = walk(before, after)
        low, high = open_ends(early, late)
        if not (low or high):
            early_limit, late_limit = ft.window_edges(offsets, early, late)
            return early_limit, late_limit, offsets
        if widened < widenings:
            before += widening * low
            after += widening * high
            print(f"window walk of {offsets[0] * 1e12:+.0f} to {offsets[-1] * 1e12:+.0f} ps "
                  f"is widened ({flag_changes('early', offsets, early)}, "
                  f"{flag_changes('late', offsets, late)})")
    raise lm.MeasureError(f"the walk of {offsets[0] * 1e12:+.0f} to {offsets[-1] * 1e12:+.0f} ps, "
                          f"widened {widenings} times, does not cross both window edges: "
                          f"{flag_changes('early', offsets, early)}, "
                          f"{flag_changes('late', offsets, late)}")


def hold_schedule(starts, settle=HOLD_SETTLE, start=HOLD_START, approach=HOLD_APPROACH,
                  locked=HOLD_LOCKED, reads=HOLD_READS):
    """Tap 16's error against tap 0 in every period (ps), and for each start, given as (name,
    error in ps), its name and error, the period of its last read at the start error and the
    periods read in lock. Each start after the first is reached from lock in a straight drift as
    long as the approach, because a step would cut one low time of tap 16 by the whole step."""
    if not starts or reads > locked:
        raise lm.MeasureError(f"{len(starts)} starts and {reads} of {locked} lock periods read")
    errors = [float(starts[0][1])] * settle
    plan = []
    for index, (name, error) in enumerate(starts):
        if index:
            errors += [error * (step + 1) / approach for step in range(approach)]
        errors += [float(error)] * start
        start_read = len(errors) - 1
        errors += [error * (approach - 1 - step) / approach for step in range(approach)]
        errors += [0.0] * locked
        plan.append((name, float(error), start_read,
                     list(range(len(errors) - reads, len(errors)))))
    return errors, plan


def tap16_source(errors):
    """Tap 16's drive as a pwl source in the window deck's terms: a pulse like tap 0's a period,
    each moved by its error."""
    points = ["0 0"]
    for period, error in enumerate(errors):
        edge = f"per*{period + 1}{error:+.3f}p"
        points += [f"{{{edge}}} 0", f"{{{edge}+tswing}} 1", f"{{{edge}+per/2}} 1",
                   f"{{{edge}+per/2+tswing}} 0"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "vs16 s16 0 pwl(" + "\n+ ".join(rows) + ")"


def hold_reads(time, ref, fb, early, late, threshold, errors,
               tolerance=HOLD_OFFSET_TOLERANCE_PS):
    """Early and late of every planned period, read as the window walk reads them, with one read
    for each period of the plan and tap 16's measured offset checked against it."""
    offsets, early_reads, late_reads = window_reads(time, ref, fb, early, late, threshold, settle=0)
    if len(offsets) != len(errors):
        raise lm.MeasureError(f"{len(offsets)} tap 0 periods read where the plan has {len(errors)}")
    for index, (offset, error) in enumerate(zip(offsets, errors)):
        if abs(offset * 1e12 - error) > tolerance:
            raise lm.MeasureError(f"period {index + 1}: tap 16 at {offset * 1e12:+.1f} ps against "
                                  f"tap 0, planned {error:+.1f} ps")
    return early_reads, late_reads


def hold_figures(plan, early, late):
    """Reads in lock with a flag set, and starts from a search error whose last read there lacks
    the flag of its side (early for tap 16 ahead, late behind); with a line for each start."""
    settled = missed = 0
    lines = []
    for name, error, start_read, lock_reads in plan:
        set_in_lock = (sum(early[index] for index in lock_reads),
                       sum(late[index] for index in lock_reads))
        settled += sum(set_in_lock)
        searched = name == "search"
        if searched and (early[start_read], late[start_read]) != ((1, 0) if error < 0 else (0, 1)):
            missed += 1
        lines.append(f"hold start {error:+.1f} ps ({name}): "
                     f"early {early[start_read]} late {late[start_read]} at the start, in lock "
                     f"early set in {set_in_lock[0]} and late in {set_in_lock[1]} of "
                     f"{len(lock_reads)} reads")
    return settled, missed, lines


def bench_deck(path, header, netlist, band, vc, extra=None, sources=None):
    """A deck of this bench with the corner's header and cells and the lock point written in, any
    other parameters in extra, and any source lines of sources (by name) put in place of the
    deck's."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise lm.MeasureError(f"{path} is empty")
    for name, line in (sources or {}).items():
        places = [index for index, text in enumerate(lines) if text.split()[:1] == [name]]
        if len(places) != 1:
            raise lm.MeasureError(f"{path} holds {len(places)} lines of source {name}, not one")
        lines[places[0]] = line
    values = {"startvc": f"{vc:.4f}"}
    values.update({f"startbit{bit}": str(band >> bit & 1) for bit in range(3)})
    values.update(extra or {})
    found = dict.fromkeys(values, 0)

    def written(match):
        found[match.group(1)] += 1
        return f".param {match.group(1)} = {values[match.group(1)]}"

    pattern = rf"^\.param ({'|'.join(values)}) = \S+$"
    text = re.sub(pattern, written, "\n".join(lines[1:]), flags=re.MULTILINE)
    for name, count in found.items():
        if count != 1:
            raise lm.MeasureError(f"{path} holds {count} lines '.param {name} = ...', not one")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", text, ""])


def timeout_part(folder, header, netlist, band, vc, vdd):
    log = fit.ngspice(folder, "timeout", bench_deck(os.path.join(HERE, "pfd_timeout.sp"), header,
                                                    netlist, band, vc))
    print(f"timeout_supply_ua = {lm.logged(log, 'timeout_supply_ua'):.5g}")
    time, waves = lm.read_wrdata(os.path.join(folder, "lone.txt"), ["arm", "ref", "up", "dn"])
    widths = lone_widths(time, waves["arm"], waves["ref"], waves["up"], vdd / 2)
    print("lone_widths_ps " + " ".join(f"{width:.1f}" for width in widths))
    print(f"timeout_ps = {worst_timeout(widths):.5g}")


def arming_part(folder, header, netlist, band, vc, vdd):
    log = fit.ngspice(folder, "arming", bench_deck(os.path.join(HERE, "pfd_arming.sp"), header,
                                                    netlist, band, vc))
    for name in ARMING_FIGURES:
        print(f"{name} = {lm.logged(log, name):.6g}")


def window_part(folder, header, netlist, band, vc, vdd):
    supply = []

    def walk(before, after):
        first = WINDOW_FIRST_PS - WINDOW_STEP_PS * before
        extra = {"first": f"{first}p", "reads": str(WINDOW_READS + before + after)}
        log = fit.ngspice(folder, "window", bench_deck(os.path.join(HERE, "lock_window.sp"),
                                                       header, netlist, band, vc, extra))
        if not supply:
            supply.append(lm.logged(log, "lockdet_supply_ua"))
            print(f"lockdet_supply_ua = {supply[0]:.5g}")
        time, waves = lm.read_wrdata(os.path.join(folder, "window.txt"),
                                     ["tb0", "tb16", "early", "late"])
        return window_reads(time, waves["tb0"], waves["tb16"], waves["early"], waves["late"],
                            vdd / 2)

    early_limit, late_limit, offsets = window_walk(walk)
    print(f"window_walk_low_ps = {offsets[0] * 1e12:.4g}")
    print(f"window_walk_high_ps = {offsets[-1] * 1e12:.4g}")
    print(f"window_early_ps = {-early_limit * 1e12:.4g}")
    print(f"window_late_ps = {late_limit * 1e12:.4g}")


def preset_error(check, band, vc=PRESET_VC):
    """Tap 16's error at the preset in the band of lock, from the stage check (ps)."""
    delay = check.measure([(band, vc)])[0]
    return 16 * (delay - ft.TARGET_PS)


def hold_part(check, folder, header, netlist, band, vc, vdd):
    starts = [("search", SEARCH_LATE_PS), ("preset", preset_error(check, band)),
              ("search", SEARCH_EARLY_PS)]
    errors, plan = hold_schedule(starts)
    extra = {"reads": str(len(errors) - 6)}
    log = fit.ngspice(folder, "hold", bench_deck(os.path.join(HERE, "lock_window.sp"), header,
                                                 netlist, band, vc, extra,
                                                 {"vs16": tap16_source(errors)}))
    print(f"hold_supply_ua = {lm.logged(log, 'lockdet_supply_ua'):.5g}")
    time, waves = lm.read_wrdata(os.path.join(folder, "window.txt"),
                                 ["tb0", "tb16", "early", "late"])
    early, late = hold_reads(time, waves["tb0"], waves["tb16"], waves["early"], waves["late"],
                             vdd / 2, errors)
    settled, missed, lines = hold_figures(plan, early, late)
    for line in lines:
        print(line)
    print(f"settled_flag_reads = {settled}")
    print(f"search_start_misses = {missed}")


def run_parts(parts):
    """Run every part in turn; a part that fails prints what failed and the next one still runs.
    Returns the names of the parts that failed."""
    failed = []
    for name, part in parts:
        try:
            part()
        except PART_FAILURES as problem:
            print(f"{name} part failed: {problem}")
            failed.append(name)
    return failed


def run_bench(parts):
    failed = run_parts(parts)
    print(f"bench_cpu_min = {lm.cpu_minutes():.3g}")
    if failed:
        raise lm.MeasureError(f"{len(failed)} of {len(parts)} parts failed ({', '.join(failed)})")


PARTS = {"timeout": timeout_part, "arming": arming_part, "window": window_part, "hold": hold_part}
# parts that take the stage check ahead of the lock point
TAKES_CHECK = ("hold",)


def chosen_parts(names, known=tuple(PARTS)):
    """The parts named on the command line, in the bench's order; none named runs them all."""
    unknown = sorted(set(names) - set(known))
    if unknown:
        raise lm.MeasureError(f"no part {', '.join(unknown)}; the parts are {', '.join(known)}")
    return [name for name in known if not names or name in names]


def main():
    folder, header, netlist, supply = (os.environ[f"SIGNOFF_{name}"]
                                       for name in ("DIR", "HEADER", "NETLIST", "VDD"))
    vdd = float(supply)
    names = chosen_parts(sys.argv[1:])

    # lock point from the run's own stage check, which every part needs
    check, band, vc = lor_bench.lock_point(folder, header, netlist, vdd)

    point = (folder, header, netlist, band, vc, vdd)
    run_bench([(name, functools.partial(PARTS[name], *((check,) if name in TAKES_CHECK else ()),
                                        *point)) for name in names])


if __name__ == "__main__":
    lm.run_post(main, "pfd_bench", failures=(fit.BenchError,))

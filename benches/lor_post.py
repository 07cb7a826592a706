#!/usr/bin/env python3
"""Figures of the loss-of-reference run: pump disable, lock fall, droop and the kick before it,
given only when the chain is at three periods at the stop."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["ref", "pump_off", "pump_on", "lock", "vc", "vcf", "lor", "tap0", "tap16",
         "early", "late", "pump_en", "preset_en", "strobe_en"]

DROOP_WINDOW = 2e-6
LOCK_ERRORS = 4

# After the stop the chain still holds its last wavefronts: at 3T tap 16 gives four edges from
# the last tap 0 edge on (the one paired with it, then three more), at 2T three and at 4T five.
# Edges from half a period before the last tap 0 edge count, so an early tap 16 counts too.
EDGES_AT_3T = 4

# the log lines that show the logic ran inside the deck
COMPILED = "cosim: logic compiled"
DEPOSITED = "cosim: locked state deposited"
MISMATCH = "mismatched XSPICE/co-simulator"


def check_log(log_text):
    """Fail unless the logic was compiled, loaded with its ports and put in its locked state."""
    if MISMATCH in log_text:
        raise lm.MeasureError("d_cosim port counts do not match the compiled logic")
    for line in (COMPILED, DEPOSITED):
        if line not in log_text:
            raise lm.MeasureError(f"run.log lacks '{line}'")


def level_at(time, vector, at, vdd):
    """Logic level of a node at one instant; a level between the rails fails."""
    if at < time[0] or at > time[-1]:
        raise lm.MeasureError(f"{at * 1e9:.3f} ns lies outside the run")
    value = float(np.interp(at, time, vector))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise lm.MeasureError(f"level between the rails ({value:.3f} V) at {at * 1e9:.3f} ns")
    return int(value > vdd / 2)


def first_crossing(time, vector, threshold, rising, after):
    """First crossing in one direction after a given time."""
    found = lm.edges(time, vector, threshold, rising=rising)
    later = found[found > after]
    if later.size == 0:
        direction = "rising" if rising else "falling"
        raise lm.MeasureError(f"no {direction} crossing after {after * 1e9:.3f} ns")
    return float(later[0])


def droop(time, vc, start, window=DROOP_WINDOW):
    """Largest distance of vc from its value at start over the window that follows."""
    if time[-1] < start + window:
        raise lm.MeasureError(
            f"the run ends {(start + window - time[-1]) * 1e9:.1f} ns before the droop window")
    inside = (time > start) & (time <= start + window)
    reference = float(np.interp(start, time, vc))
    values = np.concatenate(([float(np.interp(start + window, time, vc))], vc[inside]))
    return float(np.max(np.abs(values - reference)))


def edges_after_stop(tap0, tap16, period=lm.PERIOD):
    """Tap 16 edges from half a period before the last tap 0 edge on; fails without edges."""
    if tap0.size == 0 or tap16.size == 0:
        raise lm.MeasureError("tap 0 or tap 16 has no edges")
    return int(np.count_nonzero(tap16 > tap0[-1] - period / 2))


def harmonic_reason(count):
    """None at 3T, else why the run gives no figure."""
    if count == EDGES_AT_3T:
        return None
    return (f"not at 3T: tap 16 gives {count} edges from the last tap 0 edge on, where a 3T lock "
            f"gives {EDGES_AT_3T}")


def figures(time, vectors, vdd):
    """All figures of one run, as a dict in SI units."""
    half = vdd / 2
    ref = lm.edges(time, vectors["ref"], half)
    if ref.size < LOCK_ERRORS + 3:
        raise lm.MeasureError(f"only {ref.size} reference edges")
    last = float(ref[-1])

    tap0 = lm.edges(time, vectors["tap0"], half, spacing=300e-12)
    tap16 = lm.edges(time, vectors["tap16"], half, spacing=300e-12)
    count = edges_after_stop(tap0, tap16)
    reason = harmonic_reason(count)
    if reason:
        return {"tap16_after_stop": count, "reason": reason}

    if not level_at(time, vectors["lock"], last, vdd):
        raise lm.MeasureError("the lock flag is low at the last reference edge")
    if level_at(time, vectors["pump_off"], last, vdd):
        raise lm.MeasureError("the pump is already disabled at the last reference edge")
    when, error = lm.phase_errors(tap0, tap16)
    paired = error[when <= last]
    if paired.size < LOCK_ERRORS:
        raise lm.MeasureError(f"only {paired.size} tap 16 errors before the last edge")
    if level_at(time, vectors["early"], last, vdd) or level_at(time, vectors["late"], last, vdd):
        raise lm.MeasureError("tap 16 is outside the lock window at the last reference edge")

    up_off = first_crossing(time, vectors["pump_off"], half, True, last)
    down_off = first_crossing(time, vectors["pump_on"], half, False, last)
    pump_off = max(up_off, down_off)
    lock_fall = first_crossing(time, vectors["lock"], half, False, last)
    lor_rise = first_crossing(time, vectors["lor"], half, True, last)
    try:
        strobe_close = first_crossing(time, vectors["strobe_en"], half, False, last) - last
    except lm.MeasureError:
        strobe_close = None

    vc_last = float(np.interp(last, time, vectors["vc"]))
    vc_off = float(np.interp(pump_off, time, vectors["vc"]))
    return {
        "tap16_after_stop": count,
        "reason": None,
        "pump_off": pump_off - last,
        "lock_fall": lock_fall - last,
        "lor": lor_rise - last,
        "droop": droop(time, vectors["vc"], pump_off),
        "kick": vc_off - vc_last,
        "vc_last": vc_last,
        "stop_error": float(np.mean(paired[-LOCK_ERRORS:])),
        "strobe_close": strobe_close,
    }


def report(folder, vdd):
    """The lines the bench prints for the run in folder: its figures, or its count of tap 16
    edges and why it gives none."""
    with open(os.path.join(folder, "run.log")) as handle:
        check_log(handle.read())
    time, vectors = lm.read_wrdata(os.path.join(folder, "lor.txt"), NAMES)
    result = figures(time, vectors, vdd)
    lines = [f"tap16_after_stop = {result['tap16_after_stop']}"]
    if result["reason"]:
        return lines + [f"lor_post: no figure, {result['reason']}"]
    lines += [
        f"pump_off_ns = {result['pump_off'] * 1e9:.4g}",
        f"lock_fall_ns = {result['lock_fall'] * 1e9:.4g}",
        f"droop_mv = {result['droop'] * 1e3:.4g}",
        f"kick_mv = {result['kick'] * 1e3:.4g}",
        f"lor_ns = {result['lor'] * 1e9:.4g}",
        f"vc_stop_v = {result['vc_last']:.4g}",
        f"stop_error_ps = {result['stop_error'] * 1e12:.4g}",
    ]
    if result["strobe_close"] is None:
        return lines + ["lor_post: strobe_en did not fall after the stop"]
    return lines + [f"strobe_close_ns = {result['strobe_close'] * 1e9:.4g}"]


def main():
    for line in report(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"])):
        print(line)


if __name__ == "__main__":
    lm.run_post(main, "lor_post")

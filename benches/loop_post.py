#!/usr/bin/env python3
"""Figures of the closed-loop transistor run: lock, static phase error and step settling."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

STAND_IN_NAMES = ["tap0", "tap16", "vc", "early", "late", "vc_low", "vc_high"] + \
    [f"sig{bit}" for bit in range(9)]
NAMES = STAND_IN_NAMES + ["lock", "preset_en", "loss_of_lock", "cal_fail"]

# bits 0 to 7 sample taps 0, 2, .., 14 and bit 8 taps 9, all on tap 11, at D = 234.375 ps
ON_TARGET = [1, 0, 1, 0, 0, 1, 0, 1, 1]


def check_log(log_text):
    """The logic must have been compiled and bound to every port, and d_cosim kept in step."""
    if "cosim: logic compiled" not in log_text:
        raise lm.MeasureError("run.log does not show the logic compiled")
    if "mismatched XSPICE/co-simulator" in log_text:
        raise lm.MeasureError("d_cosim ports do not match the compiled logic")
    if "time reversal" in log_text:
        raise lm.MeasureError("d_cosim reported a time reversal")


def levels_at(time, vector, at, vdd, span=2e-9):
    """Logic level of a static output, read as its mean over span before at."""
    window = (time > at - span) & (time <= at)
    if not np.any(window):
        raise lm.MeasureError("no samples in the level window")
    level = float(np.mean(vector[window]))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise lm.MeasureError(f"output sits between the rails ({level:.3f} V)")
    return int(level > vdd / 2)


def flag_held(time, vector, start, end, vdd):
    """1 when a logic output stays high from start to end, else 0."""
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise lm.MeasureError("no samples in the flag window")
    return int(np.all(vector[window] > vdd / 2))


def window_figures(time, vectors, when, error, end, vdd):
    """Lock decision and mean error of the periods that end before end."""
    keep = when < end
    errors = error[keep]
    if errors.size < lm.LOCK_PERIODS:
        raise lm.MeasureError(f"only {errors.size} periods before {end * 1e9:.1f} ns")
    last_edge = when[keep][-1]
    signature = [levels_at(time, vectors[f"sig{bit}"], last_edge, vdd) for bit in range(9)]
    in_window = not levels_at(time, vectors["early"], last_edge, vdd) and \
        not levels_at(time, vectors["late"], last_edge, vdd)
    in_range = not levels_at(time, vectors["vc_low"], last_edge, vdd) and \
        not levels_at(time, vectors["vc_high"], last_edge, vdd)
    start = when[keep][-lm.LOCK_PERIODS]
    vc_ok = in_range and lm.vc_in_range(time[time <= end], vectors["vc"][time <= end], start)
    locked = lm.lock_decision(errors, signature == ON_TARGET and in_window, vc_ok)
    return locked, float(np.mean(errors[-lm.LOCK_PERIODS:])), signature, in_window, vc_ok


def lock_figures(time, vectors, when, error, step, vdd):
    """Lock decision of both sides of the step, which also needs the logic's own lock flag high
    from a period before the step to the end of the run."""
    before = window_figures(time, vectors, when, error, step, vdd)
    after = window_figures(time, vectors, when, error, time[-1] + 1.0, vdd)
    flag = flag_held(time, vectors["lock"], step - lm.PERIOD, time[-1], vdd)
    return before[0] * after[0] * flag, before, after, flag


def main(stand_in=False):
    """Figures of the loop deck with the logic through d_cosim (benches/loop_logic.sp), or of the
    deck whose logic outputs come from sources (benches/loop.sp, stand_in), which has no lock flag."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    if not stand_in:
        check_log(log_text)
    step = lm.logged(log_text, "step_time_ns") * 1e-9

    time, vectors = lm.read_wrdata(os.path.join(folder, "loop.txt"),
                                   STAND_IN_NAMES if stand_in else NAMES)
    ref = lm.edges(time, vectors["tap0"], vdd / 2, spacing=300e-12)
    fb = lm.edges(time, vectors["tap16"], vdd / 2, spacing=300e-12)
    when, error = lm.phase_errors(ref, fb)

    if stand_in:
        before = window_figures(time, vectors, when, error, step, vdd)
        after = window_figures(time, vectors, when, error, time[-1] + 1.0, vdd)
        locked = before[0] * after[0]
    else:
        locked, before, after, flag = lock_figures(time, vectors, when, error, step, vdd)
    settle, _ = lm.settling(when, error, step, 5e-12)

    print(f"locked = {locked}")
    print(f"phase_error_ps = {max(abs(before[1]), abs(after[1])) * 1e12:.4g}")
    print(f"phase_error_signed_ps = {before[1] * 1e12:.4g}")
    print(f"settle_ns = {settle * 1e9:.4g}")
    print("signature read " + "".join(str(bit) for bit in before[2]))
    print(f"window_ok = {int(before[3] and after[3])}")
    print(f"vc_ok = {int(before[4] and after[4])}")
    print(f"start_error_ps = {error[0] * 1e12:.4g}")
    if stand_in:
        return
    print(f"lock_flag_ok = {flag}")

    # the logic's own sequence
    half = vdd / 2
    releases = lm.edges(time, vectors["preset_en"], half, rising=False)
    rises = lm.edges(time, vectors["lock"], half)
    falls = lm.edges(time, vectors["lock"], half, rising=False)
    print(f"releases = {releases.size}")
    if releases.size:
        print(f"release_ns = {releases[0] * 1e9:.4g}")
    if rises.size:
        print(f"lock_rise_ns = {rises[0] * 1e9:.4g}")
    print(f"lock_falls = {falls.size}")
    print(f"loss_of_lock = {levels_at(time, vectors['loss_of_lock'], time[-1], vdd)}")
    print(f"cal_fail = {levels_at(time, vectors['cal_fail'], time[-1], vdd)}")


def command_line():
    if sys.argv[1:] not in ([], ["--stand-in"]):
        raise lm.MeasureError("usage: loop_post.py [--stand-in]")
    main(stand_in=sys.argv[1:] == ["--stand-in"])


if __name__ == "__main__":
    lm.run_post(command_line, "loop_post")

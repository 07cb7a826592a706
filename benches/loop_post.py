#!/usr/bin/env python3
"""Figures of the closed-loop transistor run: lock, static phase error and step settling."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["tap0", "tap16", "vc", "early", "late", "vc_low", "vc_high"] + [f"sig{bit}" for bit in range(9)]

# bits 0 to 7 sample taps 0, 2, .., 14 and bit 8 taps 9, all on tap 11, at D = 234.375 ps
ON_TARGET = [1, 0, 1, 0, 0, 1, 0, 1, 1]


def levels_at(time, vector, at, vdd, span=2e-9):
    """Logic level of a static output, read as its mean over span before at."""
    window = (time > at - span) & (time <= at)
    if not np.any(window):
        raise lm.MeasureError("no samples in the level window")
    level = float(np.mean(vector[window]))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise lm.MeasureError(f"output sits between the rails ({level:.3f} V)")
    return int(level > vdd / 2)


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    step = lm.logged(log_text, "step_time_ns") * 1e-9

    time, vectors = lm.read_wrdata(os.path.join(folder, "loop.txt"), NAMES)
    ref = lm.edges(time, vectors["tap0"], vdd / 2, spacing=300e-12)
    fb = lm.edges(time, vectors["tap16"], vdd / 2, spacing=300e-12)
    when, error = lm.phase_errors(ref, fb)

    before = window_figures(time, vectors, when, error, step, vdd)
    after = window_figures(time, vectors, when, error, time[-1] + 1.0, vdd)
    settle, _ = lm.settling(when, error, step, 5e-12)

    print(f"locked = {before[0] * after[0]}")
    print(f"phase_error_ps = {max(abs(before[1]), abs(after[1])) * 1e12:.4g}")
    print(f"phase_error_signed_ps = {before[1] * 1e12:.4g}")
    print(f"settle_ns = {settle * 1e9:.4g}")
    print("signature read " + "".join(str(bit) for bit in before[2]))
    print(f"window_ok = {int(before[3] and after[3])}")
    print(f"vc_ok = {int(before[4] and after[4])}")
    print(f"start_error_ps = {error[0] * 1e12:.4g}")


if __name__ == "__main__":
    lm.run_post(main, "loop_post")

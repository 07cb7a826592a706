#!/usr/bin/env python3
"""Duty error of the tap converter against its differential input, and its delay."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["inp", "inn", "outp", "buf", "vdd"]
LEAST_PERIODS = 4


def high_times(time, value, threshold, start, name):
    """Mean high time of a clock after start, and its rising edges, from threshold crossings."""
    rises = lm.edges(time, value, threshold, rising=True, spacing=200e-12)
    falls = lm.edges(time, value, threshold, rising=False, spacing=200e-12)
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        if after[0] - rise > 0.9 * lm.PERIOD:
            raise lm.MeasureError(
                f"{name} has no falling edge within a period of {rise * 1e9:.3f} ns")
        widths.append(after[0] - rise)
    if len(widths) < LEAST_PERIODS:
        raise lm.MeasureError(f"{name} has {len(widths)} whole pulses after {start * 1e9:.1f} ns")
    return float(np.mean(widths)), rises


def figures(time, vectors, start):
    vdd = float(np.mean(vectors["vdd"]))
    if not 1.5 < vdd < 2.1:
        raise lm.MeasureError(f"supply reads {vdd:.3f} V")
    difference = vectors["inp"] - vectors["inn"]
    input_high, input_rises = high_times(time, difference, 0.0, start, "the input")
    out_high, out_rises = high_times(time, vectors["outp"], vdd / 2, start, "outp")
    buf_high, _ = high_times(time, vectors["buf"], vdd / 2, start, "buf")
    delays = [out_rises[out_rises > rise][0] - rise for rise in input_rises[:-1]
              if np.any(out_rises > rise)]
    delay = float(np.median(delays))
    if not 0 < delay < lm.PERIOD / 2:
        raise lm.MeasureError(f"outp follows its input by {delay * 1e12:.0f} ps")
    outp_error = out_high - input_high
    buf_error = buf_high - input_high
    return {
        "duty_err_ps": max(abs(outp_error), abs(buf_error)) * 1e12,
        "outp_duty_shift_ps": outp_error * 1e12,
        "buf_duty_shift_ps": buf_error * 1e12,
        "input_high_ps": input_high * 1e12,
        "delay_ps": delay * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        start = lm.logged(handle.read(), "read_start_ns") * 1e-9
    time, vectors = lm.read_wrdata(os.path.join(folder, "d2s.txt"), NAMES)
    for name, value in figures(time, vectors, start).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    lm.run_post(main, "d2s_post")

#!/usr/bin/env python3
"""Duty error, edge delay and edge times of the tap converter against its differential input."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["inp", "inn", "outp", "outn", "buf", "vdd"]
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


def edge_delays(input_rises, output_rises, name):
    """Delay of each output rising edge from the input rising crossing before it."""
    delays = []
    for rise in input_rises[:-1]:
        later = output_rises[output_rises > rise]
        if later.size == 0:
            raise lm.MeasureError(f"{name} has no rising edge after the input's at {rise * 1e9:.3f} ns")
        delays.append(later[0] - rise)
    delays = np.array(delays)
    if delays.size < LEAST_PERIODS - 1:
        raise lm.MeasureError(f"{name}: {delays.size} edge delays")
    if not np.all((delays > 0) & (delays < lm.PERIOD / 2)):
        raise lm.MeasureError(f"{name} follows its input by {np.max(delays) * 1e12:.0f} ps")
    return delays


def transition_time(time, value, vdd, start, name):
    """Slower of the median 20-80 % rise and fall times after start."""
    low, high = 0.2 * vdd, 0.8 * vdd
    chosen = time >= start
    time, value = time[chosen], value[chosen]
    results = []
    for rising in (True, False):
        first = lm.edges(time, value, low if rising else high, rising=rising, spacing=200e-12)
        second = lm.edges(time, value, high if rising else low, rising=rising, spacing=200e-12)
        spans = []
        for edge in first:
            later = second[second > edge]
            if later.size and later[0] - edge < lm.PERIOD / 4:
                spans.append(later[0] - edge)
        if len(spans) < LEAST_PERIODS:
            raise lm.MeasureError(f"{name} has {len(spans)} whole 20-80 % edges")
        results.append(float(np.median(spans)))
    return max(results)


def figures(time, vectors, start):
    vdd = float(np.mean(vectors["vdd"]))
    if not 1.5 < vdd < 2.1:
        raise lm.MeasureError(f"supply reads {vdd:.3f} V")
    difference = vectors["inp"] - vectors["inn"]
    input_high, input_rises = high_times(time, difference, 0.0, start, "the input")
    out_high, out_rises = high_times(time, vectors["outp"], vdd / 2, start, "outp")
    buf_high, _ = high_times(time, vectors["buf"], vdd / 2, start, "buf")
    high_times(time, vdd - vectors["outn"], vdd / 2, start, "outn")
    delays = edge_delays(input_rises, out_rises, "outp")
    outp_error = out_high - input_high
    buf_error = buf_high - input_high
    return {
        "duty_err_ps": max(abs(outp_error), abs(buf_error)) * 1e12,
        "outp_duty_shift_ps": outp_error * 1e12,
        "buf_duty_shift_ps": buf_error * 1e12,
        "input_high_ps": input_high * 1e12,
        "edge_delay_ps": float(np.mean(delays)) * 1e12,
        "outp_edge_ps": transition_time(time, vectors["outp"], vdd, start, "outp") * 1e12,
        "outn_edge_ps": transition_time(time, vectors["outn"], vdd, start, "outn") * 1e12,
        "buf_edge_ps": transition_time(time, vectors["buf"], vdd, start, "buf") * 1e12,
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

#!/usr/bin/env python3
"""Figures of the strobe path bench: spacing error over the 32 codes and the strobe's duty error."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

NAMES = ["y0", "strobe", "vdd"]
CODES = 32
STEP = lm.PERIOD / CODES
SETTLED = 0.5e-12  # largest change between a code's last two rises


def code_reads(time, strobe, vdd, read_start, hold, period, codes=CODES):
    """Each code's settled strobe rise, the high time of the pulse it starts, and how late the
    code's first rise came against it.

    Code c is read in [read_start + c*hold, read_start + (c+1)*hold), which must hold one strobe
    rise a whole period of the hold, a period apart. The last is the read, and the one before it
    must agree with it.
    """
    count = int(hold // period)
    rises = lm.edges(time, strobe, vdd / 2, rising=True)
    falls = lm.edges(time, strobe, vdd / 2, rising=False)
    reads, highs, lags = [], [], []
    for code in range(codes):
        start = read_start + code * hold
        inside = rises[(rises >= start) & (rises < start + hold)]
        if inside.size != count:
            raise lm.MeasureError(
                f"code {code}: {inside.size} strobe rises in its read, not {count}")
        change = abs(inside[-1] - inside[-2] - period)
        if change > SETTLED:
            raise lm.MeasureError(
                f"code {code}: its last two rises differ by {change * 1e12:.2f} ps, not settled")
        after = falls[falls > inside[-1]]
        if after.size == 0 or after[0] - inside[-1] > period:
            raise lm.MeasureError(f"code {code}: no strobe fall within a period of its read")
        reads.append(inside[-1])
        highs.append(after[0] - inside[-1])
        lags.append(inside[0] - (inside[-1] - (count - 1) * period))
    return np.array(reads), np.array(highs), np.array(lags)


def spacings(reads, reference, period):
    """Strobe steps from each code to the next, the last from code 31 back to code 0, each
    taken within half a period either side."""
    phases = np.mod(np.asarray(reads) - reference, period)
    steps = np.diff(np.append(phases, phases[0] + period))
    return np.mod(steps + period / 2, period) - period / 2


def figures(time, vectors, marks):
    vdd = float(np.mean(vectors["vdd"]))
    if not 1.5 < vdd < 2.1:
        raise lm.MeasureError(f"supply reads {vdd:.3f} V")
    period = marks["period_ps"] * 1e-12
    hold = marks["hold_ps"] * 1e-12
    read_start = marks["read_start_ns"] * 1e-9
    if int(round(marks["codes"])) != CODES or abs(period - lm.PERIOD) > 1e-15:
        raise lm.MeasureError("the deck's codes or period are not the path's")
    if not 2 * period < hold < 4 * period:
        raise lm.MeasureError(f"a code is held {hold * 1e12:.1f} ps")
    stop = read_start + CODES * hold + period
    if time[-1] < stop:
        raise lm.MeasureError(
            f"run ends at {time[-1] * 1e9:.2f} ns, less than a period after the last read")

    # y0 falls as tap 0 rises
    source = lm.edges(time, vectors["y0"], vdd / 2, rising=False)
    if source.size == 0 or source[0] > read_start:
        raise lm.MeasureError("no tap 0 source edge before the first read")
    reads, highs, lags = code_reads(time, vectors["strobe"], vdd, read_start, hold, period)
    steps = spacings(reads, source[0], period)
    duty = highs - period / 2
    worst = int(np.argmax(np.abs(steps - STEP)))
    return {
        "spacing_error_ps": float(np.max(np.abs(steps - STEP))) * 1e12,
        "spacing_worst_code": worst,
        "spacing_min_ps": float(np.min(steps)) * 1e12,
        "spacing_max_ps": float(np.max(steps)) * 1e12,
        "duty_error_ps": float(np.max(np.abs(duty))) * 1e12,
        "duty_shift_min_ps": float(np.min(duty)) * 1e12,
        "duty_shift_max_ps": float(np.max(duty)) * 1e12,
        "first_rise_lag_ps": float(np.max(np.abs(lags))) * 1e12,
        "code0_phase_ps": float(np.mod(reads[0] - source[0], period)) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    marks = {name: lm.logged(log, name)
             for name in ("read_start_ns", "hold_ps", "period_ps", "codes")}
    time, vectors = lm.read_wrdata(os.path.join(folder, "strobe_path.txt"), NAMES)
    for name, value in figures(time, vectors, marks).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    lm.run_post(main, "strobe_path_post")

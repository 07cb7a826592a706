"""Tests of the strobe path bench's figures on waveforms with a known answer."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import loopmeasure as lm  # noqa: E402
import strobe_path_post as sp  # noqa: E402
from trapezoid import pulses  # noqa: E402

VDD = 1.8
PERIOD = 1250e-12
STEP = PERIOD / 32
EDGE = 40e-12
FIRST_EDGE = 100e-12
HOLD = 3 * PERIOD + STEP
READ_START = FIRST_EDGE + PERIOD + 918e-12 + PERIOD / 2
MARKS = {"read_start_ns": READ_START * 1e9, "hold_ps": HOLD * 1e12, "period_ps": 1250.0,
         "codes": 32}
DELAY = 780e-12
STOP = READ_START + 32 * HOLD + PERIOD + 100e-12


def run(errors=None, duty=None, codes=range(32), order=1, first_shift=None, extra=None):
    """A whole bench run: the tap 0 source and a strobe whose rise for code c lies c steps (in
    the order given) plus errors[c] after the path delay, high for half a period plus duty[c].
    first_shift moves each code's three rises."""
    errors = np.zeros(32) if errors is None else np.asarray(errors)
    duty = np.zeros(32) if duty is None else np.asarray(duty)
    time = np.arange(0.0, STOP, 1e-12)
    source_lows = [(FIRST_EDGE + k * PERIOD, FIRST_EDGE + (k + 0.5) * PERIOD)
                   for k in range(int(STOP / PERIOD) + 1)]
    pairs = []
    for code in codes:
        start = READ_START + code * HOLD
        phase = FIRST_EDGE + DELAY + order * code * STEP + errors[code]
        first = start + np.mod(phase - start, PERIOD)
        shift = np.zeros(3) if first_shift is None else first_shift[code]
        for rise in first + np.arange(3) * PERIOD + shift:
            pairs.append((rise, rise + PERIOD / 2 + duty[code]))
    if extra is not None:
        pairs.append(extra)
    pairs.sort()
    vectors = {"y0": VDD - pulses(time, source_lows), "strobe": pulses(time, pairs),
               "vdd": np.full_like(time, VDD)}
    return time, vectors


def test_even_path_reads_no_error():
    figures = sp.figures(*run(), MARKS)
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["spacing_min_ps"] == pytest.approx(39.0625, abs=0.01)
    assert figures["duty_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["code0_phase_ps"] == pytest.approx(780.0, abs=0.05)


def test_one_late_code_reads_its_error_on_both_sides():
    errors = np.zeros(32)
    errors[5] = 3e-12
    figures = sp.figures(*run(errors=errors), MARKS)
    assert figures["spacing_error_ps"] == pytest.approx(3.0, abs=0.02)
    assert figures["spacing_min_ps"] == pytest.approx(36.0625, abs=0.02)
    assert figures["spacing_max_ps"] == pytest.approx(42.0625, abs=0.02)


def test_step_from_code_31_to_code_0_counts():
    # every step 0.1 ps long but the last, which takes up the whole 3.1 ps
    errors = np.arange(32) * 0.1e-12
    figures = sp.figures(*run(errors=errors), MARKS)
    assert figures["spacing_error_ps"] == pytest.approx(3.1, abs=0.02)
    assert figures["spacing_worst_code"] == 31


def test_worst_spacing_in_either_order():
    for late, early in ((5, 20), (20, 5)):
        errors = np.zeros(32)
        errors[late] = 2e-12
        errors[early] = -3.5e-12
        figures = sp.figures(*run(errors=errors), MARKS)
        assert figures["spacing_error_ps"] == pytest.approx(3.5, abs=0.02)


def test_double_steps_are_caught():
    # a path that moves a whole phase a code walks twice around and steps 78 ps
    reads = 3e-9 + np.arange(32) * 2 * STEP
    steps = sp.spacings(reads, FIRST_EDGE, PERIOD)
    assert np.max(np.abs(steps - STEP)) == pytest.approx(39.0625e-12, abs=1e-15)
    assert np.sum(steps) == pytest.approx(2 * PERIOD, abs=1e-15)


def test_codes_walking_backwards_are_caught():
    figures = sp.figures(*run(order=-1), MARKS)
    assert figures["spacing_error_ps"] == pytest.approx(78.125, abs=0.05)
    assert figures["spacing_max_ps"] == pytest.approx(-39.0625, abs=0.05)


def test_duty_error_keeps_the_larger_magnitude_in_either_order():
    for high, low in ((3, 17), (17, 3)):
        duty = np.zeros(32)
        duty[high] = 4e-12
        duty[low] = -6e-12
        figures = sp.figures(*run(duty=duty), MARKS)
        assert figures["duty_error_ps"] == pytest.approx(6.0, abs=0.02)
        assert figures["duty_shift_min_ps"] == pytest.approx(-6.0, abs=0.02)
        assert figures["duty_shift_max_ps"] == pytest.approx(4.0, abs=0.02)


def test_duty_is_high_time_less_half_a_period():
    figures = sp.figures(*run(duty=np.full(32, 2.5e-12)), MARKS)
    assert figures["duty_error_ps"] == pytest.approx(2.5, abs=0.02)
    assert figures["duty_shift_min_ps"] == pytest.approx(2.5, abs=0.02)


def test_unsettled_code_fails():
    shift = np.zeros((32, 3))
    shift[9, 1] = 0.8e-12
    with pytest.raises(lm.MeasureError, match="code 9"):
        sp.figures(*run(first_shift=shift), MARKS)


def test_late_first_rise_is_read_and_left_out():
    shift = np.zeros((32, 3))
    shift[:, 0] = 1.5e-12
    shift[4, 0] = -2.5e-12
    figures = sp.figures(*run(first_shift=shift), MARKS)
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["first_rise_lag_ps"] == pytest.approx(2.5, abs=0.02)


def test_missing_code_fails():
    with pytest.raises(lm.MeasureError, match="code 12"):
        sp.figures(*run(codes=[code for code in range(32) if code != 12]), MARKS)


def test_extra_pulse_fails():
    start = READ_START + 7 * HOLD
    with pytest.raises(lm.MeasureError, match="code 7"):
        sp.figures(*run(extra=(start + 50e-12, start + 150e-12)), MARKS)


def test_run_cut_short_fails():
    time, vectors = run()
    keep = time < READ_START + 32 * HOLD + PERIOD / 2
    with pytest.raises(lm.MeasureError):
        sp.figures(time[keep], {name: value[keep] for name, value in vectors.items()}, MARKS)


def test_wrong_code_count_fails():
    with pytest.raises(lm.MeasureError):
        sp.figures(*run(), dict(MARKS, codes=16))


def write_wrdata(path, time, vectors):
    columns = []
    for name in sp.NAMES:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "strobe_path_post.py")],
                          env=env, capture_output=True, text=True)


def test_script_reads_a_run_and_fails_on_missing_or_garbled_input(tmp_path):
    assert script(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in MARKS.items() if name != "codes"))
    time, vectors = run()
    step = slice(None, None, 2)
    write_wrdata(tmp_path / "strobe_path.txt", time[step],
                 {name: value[step] for name, value in vectors.items()})
    assert script(tmp_path).returncode != 0

    (tmp_path / "run.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in MARKS.items()))
    whole = script(tmp_path)
    assert whole.returncode == 0, whole.stdout + whole.stderr
    assert "spacing_error_ps = " in whole.stdout
    assert "duty_error_ps = " in whole.stdout

    with open(tmp_path / "strobe_path.txt", "a") as handle:
        handle.write("1e-9 0.5 1e-9 garbled 1e-9 1.8\n")
    assert script(tmp_path).returncode != 0

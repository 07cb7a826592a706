import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import loop_post  # noqa: E402
import loopmeasure as lm  # noqa: E402

VDD = 1.8


def test_logged_takes_the_last_value():
    text = "step_time_ns = 10\nnoise\nstep_time_ns = 128.1\n"
    assert lm.logged(text, "step_time_ns") == pytest.approx(128.1)


def test_logged_missing_name_fails():
    with pytest.raises(lm.MeasureError):
        lm.logged("power_mw = 13\n", "step_time_ns")


def test_logged_garbled_value_fails():
    with pytest.raises(lm.MeasureError):
        lm.logged("step_time_ns = fast\n", "step_time_ns")


def test_level_reads_high_and_low():
    time = np.linspace(0, 10e-9, 1001)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    assert loop_post.levels_at(time, high, 9e-9, VDD) == 1
    assert loop_post.levels_at(time, low, 9e-9, VDD) == 0


def test_level_reads_the_window_before_the_instant():
    time = np.linspace(0, 10e-9, 1001)
    step = np.where(time < 5e-9, 0.0, VDD)
    assert loop_post.levels_at(time, step, 4.9e-9, VDD, span=2e-9) == 0
    assert loop_post.levels_at(time, step, 9.9e-9, VDD, span=2e-9) == 1


def test_level_between_the_rails_fails():
    time = np.linspace(0, 10e-9, 1001)
    middle = np.full_like(time, VDD / 2)
    with pytest.raises(lm.MeasureError):
        loop_post.levels_at(time, middle, 9e-9, VDD)


def test_level_with_no_samples_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(lm.MeasureError):
        loop_post.levels_at(time, np.zeros_like(time), 20e-9, VDD, span=1e-9)


def test_on_target_signature_is_the_lock_pattern():
    # bits 0 to 7 sample taps 0, 2, .., 14 on tap 11, bit 8 tap 9, at D = 3T/16
    period = 1250.0
    delay = 3 * period / 16
    bits = [int(((11 - 2 * k) * delay) % period < period / 2) for k in range(8)]
    bits.append(int((2 * delay) % period < period / 2))
    assert loop_post.ON_TARGET == bits

"""Tests of the tap converter's duty figures on waveforms with a known answer."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import d2s_post as dp  # noqa: E402
import loopmeasure as lm  # noqa: E402

VDD = 1.8
PERIOD = 1250e-12
STOP = 26e-9


def clock(time, first, high, low=0.0, top=VDD, edge=60e-12, fall_edge=None):
    """Trapezoid clock from low to top, high for high at its mid level, from first on."""
    fall_edge = edge if fall_edge is None else fall_edge
    points_t, points_v = [0.0], [low]
    for rise in np.arange(first, time[-1] - PERIOD, PERIOD):
        fall = rise + high
        points_t += [rise - edge / 2, rise + edge / 2, fall - fall_edge / 2, fall + fall_edge / 2]
        points_v += [low, top, top, low]
    points_t.append(time[-1])
    points_v.append(low)
    return np.interp(time, points_t, points_v)


def vectors(input_high=620e-12, out_shift=4e-12, buf_shift=-2e-12, delay=350e-12,
            out_edge=60e-12, outn_edge=50e-12, buf_edge=70e-12):
    time = np.arange(0.0, STOP, 1e-12)
    inp = clock(time, 1e-9, input_high, low=1.05, top=1.75)
    inn = 2.8 - inp
    outp = clock(time, 1e-9 + delay, input_high + out_shift, edge=out_edge)
    return time, {
        "inp": inp, "inn": inn,
        "outp": outp,
        "outn": VDD - clock(time, 1e-9 + delay, input_high + out_shift, edge=outn_edge),
        "buf": clock(time, 1e-9 + delay + 60e-12, input_high + buf_shift, edge=buf_edge),
        "vdd": np.full_like(time, VDD),
    }


def test_duty_shift_and_delay_read_back():
    time, values = vectors()
    figures = dp.figures(time, values, 14e-9)
    assert figures["outp_duty_shift_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["buf_duty_shift_ps"] == pytest.approx(-2.0, abs=0.05)
    assert figures["duty_err_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["input_high_ps"] == pytest.approx(620.0, abs=0.05)
    assert figures["edge_delay_ps"] == pytest.approx(350.0, abs=0.05)


def test_edge_times_are_20_to_80_percent():
    # a linear edge of 100 ps from 0 to vdd spends 60 ps between 20 and 80 %
    time, values = vectors(out_edge=100e-12, outn_edge=50e-12, buf_edge=150e-12)
    figures = dp.figures(time, values, 14e-9)
    assert figures["outp_edge_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["outn_edge_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["buf_edge_ps"] == pytest.approx(90.0, abs=0.5)


def test_edge_time_is_the_slower_of_rise_and_fall():
    for rise, fall in ((40e-12, 120e-12), (120e-12, 40e-12)):
        time, values = vectors()
        values["outp"] = clock(time, 1.35e-9, 624e-12, edge=rise, fall_edge=fall)
        assert dp.figures(time, values, 14e-9)["outp_edge_ps"] == pytest.approx(72.0, abs=0.5)


def test_edge_delay_follows_the_input_crossing_not_the_falling_one():
    # the input's rising crossing leads; a delay read from the falling crossing would be
    # the high time away
    time, values = vectors(input_high=560e-12, out_shift=0.0, buf_shift=0.0, delay=200e-12)
    assert dp.figures(time, values, 14e-9)["edge_delay_ps"] == pytest.approx(200.0, abs=0.05)


def test_swapped_inputs_fail():
    # with inp and inn swapped, outp rises 850 ps after the input's rising crossing
    time, values = vectors(input_high=600e-12, out_shift=0.0, buf_shift=0.0, delay=200e-12)
    values["inp"], values["inn"] = values["inn"], values["inp"]
    with pytest.raises(lm.MeasureError):
        dp.figures(time, values, 14e-9)


def test_worse_of_outp_and_buf_in_either_order():
    time, values = vectors(out_shift=3e-12, buf_shift=-9e-12)
    assert dp.figures(time, values, 14e-9)["duty_err_ps"] == pytest.approx(9.0, abs=0.05)
    time, values = vectors(out_shift=-9e-12, buf_shift=3e-12)
    assert dp.figures(time, values, 14e-9)["duty_err_ps"] == pytest.approx(9.0, abs=0.05)


def test_an_input_duty_error_is_not_charged_to_the_converter():
    time, values = vectors(input_high=660e-12, out_shift=0.0, buf_shift=0.0)
    assert dp.figures(time, values, 14e-9)["duty_err_ps"] == pytest.approx(0.0, abs=0.05)


def test_stuck_output_fails():
    for name in ("outp", "outn", "buf"):
        time, values = vectors()
        values[name] = np.zeros_like(time)
        with pytest.raises(lm.MeasureError):
            dp.figures(time, values, 14e-9)


def test_output_over_half_a_period_late_fails():
    time, values = vectors(delay=700e-12)
    with pytest.raises(lm.MeasureError):
        dp.figures(time, values, 14e-9)


def test_script_fails_without_its_files(tmp_path):
    script = os.path.join(BENCHES, "d2s_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    missing = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "run.log").write_text("read_start_ns = 14\n")
    (tmp_path / "d2s.txt").write_text("0 1 0 1\n0 1 0\n")
    garbled = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0

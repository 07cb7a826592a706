import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import decks  # noqa: E402
import fitting as ft  # noqa: E402


def pulse_train(time, rises, high):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + high)] = 1.8
    return wave


def test_high_times_known_and_per_tap():
    time = np.arange(0, 12e-9, 1e-12)
    rises = 0.4e-9 + 1.25e-9 * np.arange(9)
    taps = [pulse_train(time, rises + k * 200e-12, 0.625e-9 + k * 10e-12) for k in range(3)]
    widths = ft.high_times(time, taps, 0.9, 5.0e-9, 6.25e-9)
    assert widths == pytest.approx([625e-12, 635e-12, 645e-12], abs=1.5e-12)


def test_high_times_missing_fall_or_launch_fails():
    time = np.arange(0, 12e-9, 1e-12)
    rises = 0.4e-9 + 1.25e-9 * np.arange(9)
    stuck = np.where(time > 5.6e-9, 1.8, 0.0)
    with pytest.raises(ft.MeasureError):
        ft.high_times(time, [pulse_train(time, rises, 0.625e-9), stuck], 0.9, 5.0e-9, 6.25e-9)
    with pytest.raises(ft.MeasureError):
        ft.high_times(time, [np.zeros_like(time)], 0.9, 5.0e-9, 6.25e-9)


def test_sample_point_known_either_order():
    offsets = np.arange(-50, 51, 4) * 1e-12
    caught = offsets < 7e-12
    assert ft.sample_point(offsets, caught) == pytest.approx(8e-12, abs=1e-15)
    assert ft.sample_point(offsets[::-1], caught[::-1]) == pytest.approx(8e-12, abs=1e-15)
    assert ft.sample_point(-offsets, -offsets < -19e-12) == pytest.approx(-20e-12, abs=1e-15)


def test_sample_point_garbled_fails():
    offsets = np.arange(-50, 51, 4) * 1e-12
    with pytest.raises(ft.MeasureError):
        ft.sample_point(offsets, offsets > 7e-12)
    with pytest.raises(ft.MeasureError):
        ft.sample_point(offsets, np.ones(offsets.size, dtype=bool))
    interleaved = offsets < 7e-12
    interleaved[3] = False
    with pytest.raises(ft.MeasureError):
        ft.sample_point(offsets, interleaved)
    with pytest.raises(ft.MeasureError):
        ft.sample_point(offsets[:5], interleaved)
    with pytest.raises(ft.MeasureError):
        ft.sample_point([0.0, np.nan, 1.0], [True, True, False])


def flop_waves(sample_ps, clock_to_q_ps):
    """A sense flop deck's waveforms: clock, and each bit's data and q, from an ideal flop."""
    step = 0.5e-12
    period = ft.PERIOD
    time = np.arange(0, decks.SAMPLE_START + (decks.SAMPLE_PERIODS + 1.5) * period, step)
    clocks = decks.SAMPLE_START + period * np.arange(decks.SAMPLE_PERIODS + 2)
    waves = {"clk": pulse_train(time, clocks, period / 2)}
    for bit, offsets in enumerate(decks.sample_offsets()):
        edges = decks.SAMPLE_START + period * (1 + np.arange(len(offsets))) + np.array(offsets) * 1e-12
        data = np.zeros_like(time)
        for index, at in enumerate(edges):
            data[time >= at] = 1.8 if index % 2 == 0 else 0.0
        q = np.zeros_like(time)
        for at in clocks:
            level = 1.8 if np.interp(at + sample_ps * 1e-12, time, data) > 0.9 else 0.0
            q[time >= at + clock_to_q_ps * 1e-12] = level
        waves[f"d{bit}"], waves[f"q{bit}"] = data, q
    return time, waves


def test_sample_reads_ideal_flop():
    time, waves = flop_waves(12.0, 150.0)
    reads, clock_to_q = decks.sample_reads(time, waves, 0.9)
    assert len(reads) == decks.SAMPLE_BITS * decks.SAMPLE_PERIODS
    for rising in (True, False):
        chosen = [(offset, caught) for offset, edge, caught in reads if edge == rising]
        point = ft.sample_point([o for o, _ in chosen], [c for _, c in chosen])
        assert point == pytest.approx(12e-12, abs=3.5e-12)
    assert np.median(clock_to_q) == pytest.approx(150e-12, abs=1e-12)


def test_sample_reads_negative_point_and_dead_flop():
    time, waves = flop_waves(-30.0, 90.0)
    reads, _ = decks.sample_reads(time, waves, 0.9)
    chosen = [(offset, caught) for offset, edge, caught in reads if edge]
    assert ft.sample_point([o for o, _ in chosen], [c for _, c in chosen]) == \
        pytest.approx(-30e-12, abs=3.5e-12)
    for bit in range(decks.SAMPLE_BITS):
        waves[f"q{bit}"] = np.zeros_like(time)
    with pytest.raises(ft.MeasureError):
        decks.sample_reads(time, waves, 0.9)


def test_stage_windows_read_before_each_step():
    steps = decks.stage_steps()
    windows = decks.stage_windows()
    assert len(steps) == len(windows) == len(ft.VC_POINTS)
    for index, (start, stop) in enumerate(windows):
        assert stop - start == pytest.approx(ft.PERIOD)
        assert start >= steps[index]
        if index + 1 < len(steps):
            # the read wavefront still needs two slow stages after its tap 1 edge
            assert stop + 0.65e-9 < steps[index + 1]

import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import pfd_bench  # noqa: E402

lm = pfd_bench.lm
PERIOD = 1250e-12
STEP = 1e-12


def square(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = 1.8
    return wave


def lone_case(widths, skip=None):
    """Arm at 1 ns, reference edges every period from 0.5 ns, each up pulse 100 ps after its
    edge with the given width; skip drops one pulse."""
    time = np.arange(0, 12e-9, STEP)
    arm = np.where(time > 1e-9, 1.8, 0.0)
    refs = 0.5e-9 + PERIOD * np.arange(9)
    ref = square(time, refs, PERIOD / 2)
    up = np.zeros_like(time)
    for index, (edge, width) in enumerate(zip(refs[1:], widths)):
        if index != skip:
            up = np.maximum(up, square(time, [edge + 100e-12], width * 1e-12))
    return time, arm, ref, up


def test_widths_of_known_pulses():
    widths = [600, 640, 655, 660, 662, 663, 664, 664]
    got = pfd_bench.lone_widths(*lone_case(widths), 0.9)
    assert len(got) >= 7
    assert np.allclose(got, widths[:len(got)], atol=2)


def test_worst_timeout_in_both_orders():
    assert pfd_bench.worst_timeout([600, 700, 640]) == 700
    assert pfd_bench.worst_timeout([700, 600, 640]) == 700
    assert pfd_bench.worst_timeout([640, 520, 690]) == 520
    assert pfd_bench.worst_timeout([690, 520, 640]) == 520


def test_a_swallowed_edge_fails():
    with pytest.raises(lm.MeasureError, match="0 up pulses"):
        pfd_bench.lone_widths(*lone_case([650] * 8, skip=3), 0.9)


def test_a_pulse_that_never_ends_fails():
    time, arm, ref, up = lone_case([650] * 8)
    up[time > 6e-9] = 1.8
    with pytest.raises(lm.MeasureError):
        pfd_bench.lone_widths(time, arm, ref, up, 0.9)


def test_no_arm_and_no_pulse_fail():
    time, arm, ref, up = lone_case([650] * 8)
    with pytest.raises(lm.MeasureError, match="arm"):
        pfd_bench.lone_widths(time, np.zeros_like(time), ref, up, 0.9)
    with pytest.raises(lm.MeasureError, match="no up pulse"):
        pfd_bench.lone_widths(time, arm, ref, np.zeros_like(time), 0.9)
    with pytest.raises(lm.MeasureError):
        pfd_bench.worst_timeout([])


def test_bench_deck_writes_the_lock_point(tmp_path):
    deck = tmp_path / "arming.sp"
    deck.write_text("title\n.param startvc = 0.9\n.param startbit0 = 0\n.param startbit1 = 0\n"
                    ".param startbit2 = 1\n.end\n")
    text = pfd_bench.bench_deck(str(deck), "/h.spice", "/n.spice", 6, 0.7512)
    assert text.splitlines()[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    for line in (".param startvc = 0.7512", ".param startbit0 = 0", ".param startbit1 = 1",
                 ".param startbit2 = 1"):
        assert line in text
    deck.write_text("title\n.param startvc = 0.9\n.end\n")
    with pytest.raises(lm.MeasureError, match="startbit0"):
        pfd_bench.bench_deck(str(deck), "/h.spice", "/n.spice", 6, 0.75)


def window_case(early_edge=-46e-12, late_edge=41e-12, step=5e-12, periods=52):
    """Tap 0 every period, tap 16 walking from -150 ps by step a period, and early and late set
    after each tap 0 edge by the offset of that period."""
    time = np.arange(0, (periods + 2) * PERIOD, STEP)
    refs = PERIOD * (1 + np.arange(periods))
    offsets = -150e-12 + step * np.arange(periods)
    ref = square(time, refs, PERIOD / 2)
    fb = square(time, refs + offsets, PERIOD / 2)
    early = np.zeros_like(time)
    late = np.zeros_like(time)
    for edge, offset in zip(refs, offsets):
        span = (time >= edge + 200e-12) & (time < edge + PERIOD)
        early[span] = 1.8 * (offset < early_edge)
        late[span] = 1.8 * (offset > late_edge)
    return time, ref, fb, early, late


def test_window_reads_known_offsets_and_edges():
    time, ref, fb, early, late = window_case()
    offsets, early_reads, late_reads = pfd_bench.window_reads(time, ref, fb, early, late, 0.9)
    assert np.allclose(offsets[:3], [-120e-12, -115e-12, -110e-12], atol=1.5e-12)
    low, high = pfd_bench.ft.window_edges(offsets, early_reads, late_reads)
    assert abs(low + 47.5e-12) < 1.5e-12
    assert abs(high - 42.5e-12) < 1.5e-12


def test_window_reads_swapped_sides():
    time, ref, fb, early, late = window_case(early_edge=-21e-12, late_edge=71e-12)
    offsets, early_reads, late_reads = pfd_bench.window_reads(time, ref, fb, early, late, 0.9)
    low, high = pfd_bench.ft.window_edges(offsets, early_reads, late_reads)
    assert abs(low + 22.5e-12) < 1.5e-12
    assert abs(high - 72.5e-12) < 1.5e-12


def test_window_reads_missing_tap16_fails():
    time, ref, fb, early, late = window_case()
    with pytest.raises(lm.MeasureError):
        pfd_bench.window_reads(time, ref, np.zeros_like(time), early, late, 0.9)
    with pytest.raises(lm.MeasureError):
        pfd_bench.window_reads(time[:3000], ref[:3000], fb[:3000], early[:3000], late[:3000], 0.9)

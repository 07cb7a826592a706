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


def window_case(early_edge=-46e-12, late_edge=41e-12, step=5e-12, periods=52, start=-150e-12):
    """Tap 0 every period, tap 16 walking from start by step a period, and early and late set
    after each tap 0 edge by the offset of that period."""
    time = np.arange(0, (periods + 2) * PERIOD, STEP)
    refs = PERIOD * (1 + np.arange(periods))
    offsets = start + step * np.arange(periods)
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


def deck_walk(early_edge, late_edge, calls):
    """A walk as the window deck runs it: reads from first + 30 ps, widened by before and after."""
    def walk(before, after):
        calls.append((before, after))
        reads = pfd_bench.WINDOW_READS + before + after
        start = (pfd_bench.WINDOW_FIRST_PS - pfd_bench.WINDOW_STEP_PS * before) * 1e-12
        waves = window_case(early_edge, late_edge, periods=reads + 7, start=start)
        return pfd_bench.window_reads(*waves, 0.9)
    return walk


def test_window_walk_inside_the_first_walk_runs_once():
    calls = []
    low, high, offsets = pfd_bench.window_walk(deck_walk(-46e-12, 41e-12, calls))
    assert calls == [(0, 0)]
    assert abs(offsets[0] + 75e-12) < 1.5e-12 and abs(offsets[-1] - 75e-12) < 1.5e-12
    assert abs(low + 47.5e-12) < 1.5e-12
    assert abs(high - 42.5e-12) < 1.5e-12


def test_window_walk_widens_each_open_end():
    calls = []
    low, high, offsets = pfd_bench.window_walk(deck_walk(-97e-12, 41e-12, calls))
    assert calls == [(0, 0), (15, 0)]
    assert abs(offsets[0] + 150e-12) < 1.5e-12
    assert abs(low + 97.5e-12) < 1.5e-12
    assert abs(high - 42.5e-12) < 1.5e-12
    calls = []
    low, high, offsets = pfd_bench.window_walk(deck_walk(-46e-12, 158e-12, calls))
    assert calls == [(0, 0), (0, 15), (0, 30)]
    assert abs(offsets[-1] - 225e-12) < 1.5e-12
    assert abs(low + 47.5e-12) < 1.5e-12
    assert abs(high - 157.5e-12) < 1.5e-12


def test_window_walk_that_never_crosses_fails_at_its_bound():
    calls = []
    with pytest.raises(lm.MeasureError, match="early reads 1 throughout, late reads 0 throughout"):
        pfd_bench.window_walk(deck_walk(1, 1, calls))
    assert calls == [(0, 15 * count) for count in range(5)]
    calls = []
    with pytest.raises(lm.MeasureError, match="to \\+225 ps, widened 2 times, .* early changes "
                       "at -47.5 ps, late reads 0 throughout"):
        pfd_bench.window_walk(deck_walk(-46e-12, 380e-12, calls), widenings=2)
    assert calls == [(0, 0), (0, 15), (0, 30)]


def test_open_ends_in_both_orders():
    assert pfd_bench.open_ends([1, 0, 0], [0, 0, 1]) == (False, False)
    assert pfd_bench.open_ends([0, 0, 0], [0, 0, 1]) == (True, False)
    assert pfd_bench.open_ends([1, 1, 0], [0, 0, 0]) == (False, True)
    assert pfd_bench.open_ends([0, 1, 1], [1, 0, 0]) == (True, True)
    with pytest.raises(lm.MeasureError):
        pfd_bench.open_ends([], [])
    with pytest.raises(lm.MeasureError):
        pfd_bench.open_ends([1, 0], [0, 0, 1])


def test_window_deck_takes_the_walk(tmp_path):
    path = os.path.join(BENCHES, "lock_window.sp")
    text = pfd_bench.bench_deck(path, "/h.spice", "/n.spice", 1, 0.7839,
                                {"first": "-105p", "reads": "46"})
    assert ".param first = -105p" in text and ".param reads = 46" in text
    assert ".param startvc = 0.7839" in text
    with pytest.raises(lm.MeasureError, match="steps"):
        pfd_bench.bench_deck(path, "/h.spice", "/n.spice", 1, 0.78, {"steps": "3"})


def test_a_failed_part_leaves_the_others_printed(capsys):
    def broken():
        raise lm.MeasureError("no tap 16 edge")

    parts = [("timeout", lambda: print("timeout_ps = 781.4")), ("window", broken),
             ("arming", lambda: print("pair_early_ps = 550"))]
    with pytest.raises(SystemExit) as stop:
        lm.run_post(lambda: pfd_bench.run_bench(parts), "pfd_bench")
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert "timeout_ps = 781.4" in out and "pair_early_ps = 550" in out
    assert "window part failed: no tap 16 edge" in out
    assert "1 of 3 parts failed (window)" in err


def test_parts_that_pass_exit_cleanly_and_a_crash_is_not_caught(capsys):
    pfd_bench.run_bench([("timeout", lambda: print("timeout_ps = 605.3"))])
    assert "timeout_ps = 605.3" in capsys.readouterr().out

    def crash():
        raise ZeroDivisionError("division by zero")

    with pytest.raises(ZeroDivisionError):
        pfd_bench.run_bench([("window", crash)])


def test_parts_named_on_the_command_line():
    assert pfd_bench.chosen_parts([]) == ["timeout", "arming", "window"]
    assert pfd_bench.chosen_parts(["window", "timeout"]) == ["timeout", "window"]
    with pytest.raises(lm.MeasureError, match="no part pairing"):
        pfd_bench.chosen_parts(["pairing"])

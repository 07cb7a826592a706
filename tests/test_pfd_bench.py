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
    assert pfd_bench.chosen_parts([]) == ["timeout", "arming", "window", "hold"]
    assert pfd_bench.chosen_parts(["window", "timeout"]) == ["timeout", "window"]
    with pytest.raises(lm.MeasureError, match="no part pairing"):
        pfd_bench.chosen_parts(["pairing"])


STARTS = [("search", 250.0), ("preset", -123.3), ("search", -278.0)]


def test_hold_schedule_starts_and_lock():
    errors, plan = pfd_bench.hold_schedule(STARTS, settle=6, start=4, approach=8, locked=12,
                                           reads=8)
    assert len(errors) == 6 + 3 * (4 + 8 + 12) + 2 * 8
    assert errors[:10] == [250.0] * 10
    assert errors[10:18] == pytest.approx([250 * (7 - step) / 8 for step in range(8)])
    assert [name for name, *_ in plan] == ["search", "preset", "search"]
    for (name, error, start_read, lock_reads), given in zip(plan, STARTS):
        assert error == given[1] and errors[start_read] == given[1]
        assert len(lock_reads) == 8 and all(errors[index] == 0 for index in lock_reads)
        assert lock_reads[-1] + 1 - lock_reads[0] == 8
    # every start after the first is reached in a drift, no step over an eighth of a start
    steps = np.abs(np.diff(errors))
    assert steps.max() == pytest.approx(278 / 8)
    with pytest.raises(lm.MeasureError):
        pfd_bench.hold_schedule([])
    with pytest.raises(lm.MeasureError):
        pfd_bench.hold_schedule(STARTS, locked=4, reads=8)


def test_tap16_source_moves_each_pulse_by_its_error():
    line = pfd_bench.tap16_source([-278.0, 12.5])
    assert line.startswith("vs16 s16 0 pwl(0 0 {per*1-278.000p} 0 {per*1-278.000p+tswing} 1")
    assert "{per*2+12.500p+per/2+tswing} 0)" in line
    assert all(row.startswith("+ ") for row in line.splitlines()[1:])


def hold_case(errors, early_at, late_at, drop=None):
    """Tap 0 every period from 1.25 ns plus 100 ps, tap 16 moved by each period's error, and
    early and late set from 200 ps after each tap 0 edge by early_at and late_at of that period's
    error; drop removes one tap 0 pulse."""
    time = np.arange(0, (len(errors) + 2) * PERIOD, STEP)
    refs = PERIOD * (1 + np.arange(len(errors) + 1)) + 100e-12
    fb = square(time, refs[:-1] + np.asarray(errors) * 1e-12, PERIOD / 2)
    ref = square(time, [edge for index, edge in enumerate(refs) if index != drop], PERIOD / 2)
    early = np.zeros_like(time)
    late = np.zeros_like(time)
    for edge, error in zip(refs, errors):
        span = (time >= edge + 200e-12) & (time < edge + PERIOD)
        early[span] = 1.8 * early_at(error)
        late[span] = 1.8 * late_at(error)
    return time, ref, fb, early, late


def window(error):
    return error < -40, error > 45


def test_hold_reads_and_figures_of_a_working_detector():
    errors, plan = pfd_bench.hold_schedule(STARTS)
    early, late = pfd_bench.hold_reads(*hold_case(errors, lambda e: window(e)[0],
                                                  lambda e: window(e)[1]), 0.9, errors)
    assert early == [int(window(error)[0]) for error in errors]
    assert late == [int(window(error)[1]) for error in errors]
    settled, missed, lines = pfd_bench.hold_figures(plan, early, late)
    assert (settled, missed) == (0, 0)
    assert lines[1].startswith("hold start -123.3 ps (preset): early 1 late 0 at the start")


def test_hold_figures_of_held_flags():
    errors, plan = pfd_bench.hold_schedule(STARTS)
    # late keeps its first decision (late), early never sets
    early, late = pfd_bench.hold_reads(*hold_case(errors, lambda e: False, lambda e: True), 0.9,
                                       errors)
    settled, missed, _ = pfd_bench.hold_figures(plan, early, late)
    assert (settled, missed) == (24, 1)
    # both keep an inside decision: lock reads clean, no start is seen
    early, late = pfd_bench.hold_reads(*hold_case(errors, lambda e: False, lambda e: False), 0.9,
                                       errors)
    assert pfd_bench.hold_figures(plan, early, late)[:2] == (0, 2)
    # the flags swapped: early for tap 16 behind and late for tap 16 ahead
    early, late = pfd_bench.hold_reads(*hold_case(errors, lambda e: window(e)[1],
                                                  lambda e: window(e)[0]), 0.9, errors)
    assert pfd_bench.hold_figures(plan, early, late)[:2] == (0, 2)


def test_hold_reads_fail_on_a_missing_edge_or_a_tap16_out_of_place():
    errors, _ = pfd_bench.hold_schedule(STARTS)
    flags = (lambda e: window(e)[0], lambda e: window(e)[1])
    with pytest.raises(lm.MeasureError, match="93 tap 0 periods read where the plan has 94"):
        pfd_bench.hold_reads(*hold_case(errors, *flags, drop=4), 0.9, errors)
    with pytest.raises(lm.MeasureError, match="94 tap 0 periods read where the plan has 93"):
        pfd_bench.hold_reads(*hold_case(errors, *flags), 0.9, errors[:-1])
    time, ref, fb, early, late = hold_case(errors, *flags)
    moved = list(errors)
    moved[20] += 15
    with pytest.raises(lm.MeasureError, match="period 21: tap 16 at"):
        pfd_bench.hold_reads(time, ref, fb, early, late, 0.9, moved)
    with pytest.raises(lm.MeasureError, match="0 tap 16 edges"):
        pfd_bench.hold_reads(time, ref, np.zeros_like(time), early, late, 0.9, errors)


def test_bench_deck_puts_a_source_in_place(tmp_path):
    path = os.path.join(BENCHES, "lock_window.sp")
    text = pfd_bench.bench_deck(path, "/h.spice", "/n.spice", 1, 0.7839, {"reads": "88"},
                                {"vs16": "vs16 s16 0 pwl(0 0 1n 1)"})
    assert "vs16 s16 0 pwl(0 0 1n 1)" in text.splitlines()
    assert sum(line.startswith("vs16 ") for line in text.splitlines()) == 1
    with pytest.raises(lm.MeasureError, match="0 lines of source vs17"):
        pfd_bench.bench_deck(path, "/h.spice", "/n.spice", 1, 0.78, None, {"vs17": "vs17 a 0 1"})


def test_preset_error_from_the_stage_check():
    class Check:
        def __init__(self, delay):
            self.delay, self.asked = delay, []

        def measure(self, points):
            self.asked += points
            return [self.delay] * len(points)

    short, long_ = Check(226.67), Check(240.0)
    assert pfd_bench.preset_error(short, 1) == pytest.approx(16 * (226.67 - 234.375))
    assert pfd_bench.preset_error(long_, 5) == pytest.approx(90.0)
    assert short.asked == [(1, 0.9)] and long_.asked == [(5, 0.9)]

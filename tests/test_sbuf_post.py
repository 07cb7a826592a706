"""Tests of the strobe gate bench's figures on waveforms with a known answer."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import loopmeasure as lm  # noqa: E402
import sbuf_post as sp  # noqa: E402
from trapezoid import pulses  # noqa: E402

VDD = 1.8
PERIOD = 1250e-12
EDGE = 40e-12
# a coarse walk: two openings a cycle, each moving 250 ps a cycle, together 125 ps apart
STEP = 125e-12
CYCLES = 5
WINDOW = 1.25 * PERIOD
CYCLE = 4 * WINDOW + 2 * STEP
WALK_START = 54e-9
WALK_STOP = WALK_START + CYCLES * CYCLE
MARKS = {"stop_ns": 8.0, "open_start_ns": 30.0, "closed_start_ns": 42.0, "walk_start_ns": 54.0,
         "walk_stop_ns": WALK_STOP * 1e9, "phase_step_ps": STEP * 1e12,
         "walk_openings": 2 * CYCLES}
STOP = WALK_STOP + 2e-9


def enable_pairs(window=WINDOW, cycle=CYCLE):
    """strobe_en: open until the stop, open from 30 to 42 ns, then the walk's two openings a
    cycle, the second two windows after the first."""
    pairs = [(0.0, 8e-9), (30e-9, 42e-9)]
    for index in range(CYCLES):
        start = WALK_START + index * cycle
        pairs += [(start, start + window), (start + 2 * window, start + 3 * window)]
    return pairs


def run(gate=lambda rise, en: en, shift=0.0, delay=200e-12, high=700e-12, spacing=PERIOD / 2,
        follow_fall=False, early=None, **walk):
    """A whole bench run: rise, fall half a period later (by spacing), strobe_en and a strobe
    that rises after rise and falls after fall, or after rise's own falling edge with
    follow_fall, for the pulses gate allows; strobe_en is sampled early before each rise, by
    default at rise's falling edge two periods before it, as the enable flop does."""
    if early is None:
        early = 2 * PERIOD - high
    time = np.arange(0.0, STOP, 1e-12)
    # four periods, a stop from about 5 to 20 ns, then the return
    rises = np.concatenate((np.arange(0.3e-9, 4.8e-9, PERIOD),
                            np.arange(20.3e-9, STOP - PERIOD, PERIOD)))
    source = [(rise, rise + high) for rise in rises]
    late = [(rise + spacing, rise + spacing + high) for rise in rises]
    en_pairs = enable_pairs(**walk)

    def enabled(at):
        return any(start <= at < stop for start, stop in en_pairs)

    end = high if follow_fall else spacing
    passed = [(rise + delay, rise + end + delay + shift) for rise in rises
              if gate(rise, enabled(rise - early))]
    vectors = {"rise": pulses(time, source), "fall": pulses(time, late),
               "en": pulses(time, en_pairs), "strobe": pulses(time, passed),
               "vdd": np.full_like(time, VDD), "s_en": pulses(time, en_pairs)}
    return time, vectors


def both(time, vectors, marks=MARKS):
    """Figures with the same waveforms standing for the held phases' run."""
    return sp.figures(time, vectors, marks, time, vectors)


def test_transitions_time_the_swings():
    time = np.arange(0.0, 5e-9, 1e-12)
    wave = pulses(time, [(1e-9, 1.6e-9), (2.3e-9, 2.9e-9)])
    times, rising, runts = sp.transitions(time, wave, VDD)
    assert times == pytest.approx([1e-9, 1.6e-9, 2.3e-9, 2.9e-9], abs=1e-13)
    assert list(rising) == [True, False, True, False]
    assert runts.size == 0


def test_runt_is_found_and_counts_as_no_width():
    time = np.arange(0.0, 5e-9, 1e-12)
    wave = pulses(time, [(1e-9, 1.6e-9), (2.3e-9, 2.9e-9)])
    wave += 0.9 * np.exp(-((time - 3.5e-9) / 30e-12) ** 2)
    times, rising, runts = sp.transitions(time, wave, VDD)
    assert runts.size == 1
    assert sp.narrowest(times, rising, runts, 0.0, 5e-9) == 0.0


def test_narrowest_pulse_high_or_low_in_either_order():
    time = np.arange(0.0, 8e-9, 1e-12)
    # a 400 ps high pulse, then a 300 ps low gap; and the same pieces in the other order
    first = pulses(time, [(1e-9, 1.4e-9), (2.6e-9, 3.2e-9), (3.5e-9, 4.1e-9)])
    second = pulses(time, [(1e-9, 1.6e-9), (1.9e-9, 2.5e-9), (3.6e-9, 4.0e-9)])
    for wave in (first, second):
        times, rising, runts = sp.transitions(time, wave, VDD)
        assert sp.narrowest(times, rising, runts, 0.0, 8e-9) == pytest.approx(300e-12, abs=1e-13)


def test_clean_gate_has_no_errors_and_reads_the_duty_shift():
    time, vectors = run(shift=3e-12)
    figures = both(time, vectors)
    assert figures["gate_errors"] == 0
    assert figures["runts"] == 0
    assert figures["duty_shift_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["duty_err_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["spacing_ps"] == pytest.approx(625.0, abs=0.05)
    assert figures["pulse_min_ps"] == pytest.approx(622.0, abs=0.5)
    assert figures["walk_step_ps"] == pytest.approx(125.0, abs=0.1)


def test_slow_strobe_counts_each_pulse_with_its_opening():
    # the last pulse of an opening comes after the next opening, and the counts must still give
    # it to its own; a one-flop gate sampling at fall gives the same answer
    for early in (None, PERIOD / 2):
        time, vectors = run(early=early, delay=600e-12)
        figures = both(time, vectors)
        assert figures["gate_errors"] == 0
        assert figures["pulse_min_ps"] == pytest.approx(625.0, abs=0.5)


def test_lost_pulse_after_a_slow_opening_is_an_error():
    # the walk's first opening passes one pulse, from the rise at 56.55 ns, and loses it here
    time, vectors = run(delay=600e-12, gate=lambda rise, en: en and not 56e-9 < rise < 57e-9)
    assert both(time, vectors)["gate_errors"] >= 1


def test_duty_shift_keeps_its_sign():
    time, vectors = run(shift=-6e-12)
    figures = both(time, vectors)
    assert figures["duty_shift_ps"] == pytest.approx(-6.0, abs=0.05)
    assert figures["duty_err_ps"] == pytest.approx(6.0, abs=0.05)


def test_duty_is_read_against_the_rising_edge_spacing():
    # inputs high 700 ps: a strobe that ends at the rise input's own falling edge is 75 ps long
    time, vectors = run(follow_fall=True)
    figures = both(time, vectors)
    assert figures["duty_shift_ps"] == pytest.approx(75.0, abs=0.05)
    time, vectors = run(high=560e-12, spacing=640e-12, shift=2e-12)
    figures = both(time, vectors)
    assert figures["spacing_ps"] == pytest.approx(640.0, abs=0.05)
    assert figures["duty_shift_ps"] == pytest.approx(2.0, abs=0.05)


def test_swapped_inputs_read_the_other_spacing():
    # fall 600 ps after rise: swapped, the spacing read is the 650 ps from fall to the next rise
    time, vectors = run(spacing=600e-12)
    assert both(time, vectors)["duty_shift_ps"] == pytest.approx(0.0, abs=0.05)
    swapped = dict(vectors, rise=vectors["fall"], fall=vectors["rise"])
    figures = both(time, swapped)
    assert figures["spacing_ps"] == pytest.approx(650.0, abs=0.05)
    assert figures["duty_shift_ps"] == pytest.approx(-50.0, abs=0.05)


def test_fall_input_missing_an_edge_fails():
    time, vectors = run()
    fall = vectors["fall"].copy()
    fall[(time > 35.5e-9) & (time < 36.8e-9)] = 0.0
    with pytest.raises(lm.MeasureError):
        both(time, dict(vectors, fall=fall))


def test_duty_comes_from_the_held_run():
    time, vectors = run(shift=1e-12)
    held_time, held_vectors = run(shift=-4e-12)
    figures = sp.figures(time, vectors, MARKS, held_time, held_vectors)
    assert figures["duty_shift_ps"] == pytest.approx(-4.0, abs=0.05)
    assert figures["duty_err_ps"] == pytest.approx(4.0, abs=0.05)


def test_held_run_cut_short_fails():
    time, vectors = run()
    keep = time < 40e-9
    with pytest.raises(lm.MeasureError):
        sp.figures(time, vectors, MARKS, time[keep],
                   {name: value[keep] for name, value in vectors.items()})


def test_gate_stuck_open_is_an_error():
    time, vectors = run(gate=lambda rise, en: True)
    figures = both(time, vectors)
    assert figures["gate_errors"] > 0


def test_pulse_after_a_stop_is_an_error():
    time, vectors = run(gate=lambda rise, en: en or 20e-9 < rise < 21e-9)
    assert both(time, vectors)["gate_errors"] == 1


def test_gate_closed_before_the_stop_is_an_error():
    time, vectors = run(gate=lambda rise, en: en and rise > 10e-9)
    assert both(time, vectors)["gate_errors"] == 1


def test_gate_stuck_closed_is_an_error():
    time, vectors = run(gate=lambda rise, en: rise < 42e-9 and en)
    figures = both(time, vectors)
    assert figures["gate_errors"] >= MARKS["walk_openings"]


def test_gate_left_open_through_the_walk_is_an_error():
    # only the walk's counts can see it: the gate closes and opens right before the walk
    time, vectors = run(gate=lambda rise, en: en or rise > WALK_START + PERIOD)
    assert both(time, vectors)["gate_errors"] >= 1


def test_walk_coarser_than_its_step_fails():
    time, vectors = run()
    with pytest.raises(lm.MeasureError):
        both(time, vectors, dict(MARKS, phase_step_ps=STEP * 1e12 / 2))


def test_walk_in_wrong_steps_fails():
    # both openings of a cycle on the same phases leave every other step out
    time, vectors = run(cycle=4 * WINDOW + 2 * STEP + PERIOD / 2)
    marks = dict(MARKS, walk_stop_ns=(WALK_START + CYCLES * (CYCLE + PERIOD / 2)) * 1e9)
    with pytest.raises(lm.MeasureError):
        both(time, vectors, marks)


def test_walk_window_under_a_period_fails():
    time, vectors = run(window=0.9 * PERIOD)
    with pytest.raises(lm.MeasureError):
        both(time, vectors)


def test_run_cut_short_fails():
    time, vectors = run()
    keep = time < WALK_STOP - CYCLE
    with pytest.raises(lm.MeasureError):
        both(time[keep], {name: value[keep] for name, value in vectors.items()})


def test_script_fails_without_its_files(tmp_path):
    script = os.path.join(BENCHES, "sbuf_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    missing = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "run.log").write_text("stop_ns = 8\nopen_start_ns = 30\n")
    partial = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert partial.returncode != 0


def write_wrdata(path, time, vectors):
    columns = []
    for name in sp.NAMES:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def test_script_reads_both_runs_and_fails_without_the_held_one(tmp_path):
    script = os.path.join(BENCHES, "sbuf_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    time, vectors = run(shift=3e-12)
    step = slice(None, None, 4)
    time, vectors = time[step], {name: value[step] for name, value in vectors.items()}
    log = "".join(f"{name} = {value}\n" for name, value in MARKS.items())
    (tmp_path / "run.log").write_text(log)
    write_wrdata(tmp_path / "sbuf.txt", time, vectors)
    lone = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert lone.returncode != 0
    write_wrdata(tmp_path / "sbuf_held.txt", time, vectors)
    whole = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert whole.returncode == 0, whole.stdout + whole.stderr
    assert "duty_err_ps = 3" in whole.stdout

"""Tests of the delay-line sweep's figures on tap edges with a known answer."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import delay_post as dp  # noqa: E402
import loopmeasure as lm  # noqa: E402

PERIOD = 1250e-12


def ladder(stage, start=0.2e-9, stop=12e-9, offsets=None):
    """Rising edges of the seventeen taps of a steady line: tap k runs k stages behind tap 0."""
    offsets = offsets or {}
    launches = np.arange(start, stop, PERIOD)
    return [launches + k * stage + offsets.get(k, 0.0) for k in range(dp.TAPS)]


def test_schedule_snakes_and_steps_the_supply_in_the_band_of_lock():
    points = dp.schedule(16e-9, 12e-9, 6e-9, 5e-9, 1)
    assert len(points) == 40
    assert points[0][:3] == (0, 0.5, pytest.approx(16e-9))
    assert points[4][:2] == (0, 1.3)
    # band 1 starts at 1.3 V, where band 0 ended, and waits out the switch
    assert points[5][:2] == (1, 1.3)
    band0_end = 16e-9 + 4 * 6e-9 + 5 * dp.IDLE
    assert points[5][2] == pytest.approx(band0_end + 12e-9)
    # every point of band 1 is followed by a supply step, no point of band 0 or 2
    assert points[5][3] - points[5][2] == pytest.approx(5e-9)
    assert points[3][3] - points[3][2] == pytest.approx(dp.IDLE)
    assert points[10][3] - points[10][2] == pytest.approx(dp.IDLE)
    assert points[-1][:2] == (7, 0.5)
    total = 16e-9 + 7 * 12e-9 + 32 * 6e-9 + 5 * 5e-9 + 35 * dp.IDLE
    assert points[-1][3] == pytest.approx(total)
    with pytest.raises(lm.MeasureError):
        dp.schedule(16e-9, 0.0, 6e-9, 5e-9, 1)
    with pytest.raises(lm.MeasureError):
        dp.schedule(16e-9, 12e-9, 6e-9, 5e-9, 8)


def test_stage_delay_of_an_even_ladder():
    stage, skew = dp.stage_and_skew(ladder(234e-12), 5e-9)
    assert stage == pytest.approx(234e-12, abs=0.01e-12)
    assert skew == pytest.approx(0.0, abs=0.01e-12)


def test_stage_delay_is_not_halved_or_doubled():
    slow, _ = dp.stage_and_skew(ladder(300e-12), 5e-9)
    fast, _ = dp.stage_and_skew(ladder(150e-12), 5e-9)
    assert slow == pytest.approx(300e-12, abs=0.01e-12)
    assert fast == pytest.approx(150e-12, abs=0.01e-12)


def test_skew_of_one_late_tap():
    stage, skew = dp.stage_and_skew(ladder(234e-12, offsets={5: 12e-12}), 5e-9)
    # one tap 12 ps late leaves the line's length unchanged and stands 12 ps off the ladder
    assert stage == pytest.approx(234e-12, abs=0.01e-12)
    assert skew == pytest.approx(12e-12, abs=0.1e-12)


def test_skew_picks_the_worst_tap_in_either_order():
    one, two = {3: 4e-12, 9: -10e-12}, {3: -10e-12, 9: 4e-12}
    _, first = dp.stage_and_skew(ladder(234e-12, offsets=one), 5e-9)
    _, second = dp.stage_and_skew(ladder(234e-12, offsets=two), 5e-9)
    assert first == pytest.approx(10e-12, abs=0.2e-12)
    assert second == pytest.approx(10e-12, abs=0.2e-12)


def test_missing_edge_fails():
    taps = ladder(234e-12)
    taps[7] = np.delete(taps[7], 4)
    with pytest.raises(lm.MeasureError, match="missing"):
        for launch in np.arange(0.5e-9, 10e-9, 0.3e-9):
            dp.stage_and_skew(taps, launch)


def test_tap_without_edges_fails():
    taps = ladder(234e-12)
    taps[16] = np.array([])
    with pytest.raises(lm.MeasureError, match="tap 16"):
        dp.stage_and_skew(taps, 5e-9)


def test_reference_to_tap16_adds_the_lead_of_tap0():
    taps = ladder(234e-12, start=0.5e-9)
    ref = np.arange(0.2e-9, 12e-9, PERIOD)
    # tap 0 runs 300 ps behind the reference, tap 16 sixteen stages after it
    assert dp.reference_to_tap16(taps, ref, 5e-9) == pytest.approx(300e-12 + 16 * 234e-12,
                                                                      abs=0.01e-12)
    with pytest.raises(lm.MeasureError, match="reference"):
        dp.reference_to_tap16(taps, np.array([]), 5e-9)


def table_of(curves):
    """A table from one list of eight delays for each Vc of POINTS."""
    return {(band, vc): (curves[vc][band], 0.0, 0.0)
            for band in range(dp.BANDS) for vc in dp.POINTS}


def scaled(preset, factors):
    return {vc: [factor * value for value in preset] for vc, factor in zip(dp.POINTS, factors)}


def steps(base, ratio):
    return [base * ratio ** band for band in range(dp.BANDS)]


FACTORS = (1.10, 1.05, 1.0, 0.97, 0.95)   # stage delay against Vc 0.5 to 1.3 V, shared by the bands


def test_figures_of_known_curves():
    preset = steps(180e-12, 1.08)
    curves = scaled(preset, FACTORS)
    result = dp.figures(table_of(curves))
    # band 3 (preset 226.7 ps) spans 215.4 to 249.4 ps: 19.0 ps on the short side, 15.0 on the long
    assert result["target_band"] == 3
    assert result["target_margin_ps"] == pytest.approx(min(234.375 - curves[1.3][3] * 1e12,
                                                           curves[0.5][3] * 1e12 - 234.375), abs=0.01)
    assert result["preset_ratio_max"] == pytest.approx(1.08, abs=1e-9)
    # adjacent bands: 1.10 p against 0.95 * 1.08 p; the least is at band 0
    assert result["band_overlap_ps"] == pytest.approx((1.10 - 0.95 * 1.08) * 180, abs=0.01)
    # band 3: 0.05 of its preset over the first 0.2 V is the steepest, 0.02 over the last the flattest
    assert result["slope_max_ps_per_v"] == pytest.approx(0.05 * preset[3] / 0.2 * 1e12, rel=1e-6)
    assert result["slope_min_ps_per_v"] == pytest.approx(0.02 * preset[3] / 0.2 * 1e12, rel=1e-6)


def test_slopes_pick_the_flattest_interval_in_either_order():
    preset = steps(180e-12, 1.08)
    for flat in ((1.10, 1.05, 1.0, 0.999, 0.95), (1.10, 1.099, 1.0, 0.97, 0.95)):
        result = dp.figures(table_of(scaled(preset, flat)))
        assert result["slope_min_ps_per_v"] == pytest.approx(0.001 * preset[3] / 0.2 * 1e12,
                                                             rel=1e-6)
    # a curve that rises with Vc over one interval gives a negative slope
    rising = dp.figures(table_of(scaled(preset, (1.10, 1.05, 1.0, 1.02, 0.95))))
    assert rising["slope_min_ps_per_v"] < 0


def test_overlap_and_ratio_pick_the_worst_pair_in_either_order():
    base = [200e-12 + 20e-12 * band for band in range(dp.BANDS)]
    curves = {vc: [value + shift for value in base]
              for vc, shift in zip(dp.POINTS, (30e-12, 20e-12, 10e-12, 5e-12, 0.0))}
    assert dp.figures(table_of(curves))["band_overlap_ps"] == pytest.approx(10, abs=0.01)
    for band in (1, 5):
        changed = {vc: list(values) for vc, values in curves.items()}
        changed[0.5][band] = curves[1.3][band + 1] - 5e-12   # a 5 ps gap above this band
        for vc in (0.7, 0.9):
            changed[vc][band] = min(changed[vc][band], changed[0.5][band])
        assert dp.figures(table_of(changed))["band_overlap_ps"] == pytest.approx(-5.0, abs=0.01)
    preset = steps(180e-12, 1.08)
    for band, value in ((1, preset[0] * 1.2), (7, preset[6] / 1.2)):
        changed = scaled(preset, FACTORS)
        changed[0.9][band] = value
        assert dp.figures(table_of(changed))["preset_ratio_max"] == pytest.approx(1.2, abs=1e-9)


def test_harmonic_clearance_and_no_reach():
    far = {vc: [value] * dp.BANDS for vc, value in zip(dp.POINTS, (320e-12, 310e-12, 300e-12,
                                                                   295e-12, 290e-12))}
    result = dp.figures(table_of(far))
    assert result["target_margin_ps"] == pytest.approx(234.375 - 290, abs=0.01)
    assert result["harmonic_clear_ps"] == pytest.approx(-1000, abs=0.01)
    wide = {vc: [value] * dp.BANDS for vc, value in zip(dp.POINTS, (318e-12, 270e-12, 240e-12,
                                                                    220e-12, 200e-12))}
    # every band reaches; the slow end passes four periods on the line by 5.5 ps
    assert dp.figures(table_of(wide))["harmonic_clear_ps"] == pytest.approx(312.5 - 318, abs=0.01)


def test_lock_point_and_supply_interpolation():
    preset = steps(180e-12, 1.08)
    table = table_of(scaled(preset, FACTORS))
    # band 3: 238.0 ps at 0.7 V, 226.7 ps at 0.9 V; the target lies 0.32 of the way
    vc, index = dp.lock_point(table, 3)
    low, high = 1.05 * preset[3], preset[3]
    assert index == 1
    assert vc == pytest.approx(0.7 + 0.2 * (low - dp.TARGET) / (low - high), abs=1e-9)
    sensitivity = {0.5: 1e-12, 0.7: -2e-12, 0.9: -1e-12, 1.1: 0.0, 1.3: 0.0}
    result = dp.lock_figures(table, sensitivity, 3)
    share = (vc - 0.7) / 0.2
    assert result["supply_signed_ps_per_mv"] == pytest.approx(-2 + share, abs=1e-6)
    assert result["supply_ps_per_mv"] == pytest.approx(2 - share, abs=1e-6)
    with pytest.raises(lm.MeasureError, match="does not reach"):
        dp.lock_figures(table, sensitivity, 7)


def write_run(folder, taps_of_time, stop, segments, lock_band, step_mv=20.0, vdd=1.8,
              ref_delay=0.2e-9):
    time = np.arange(0.0, stop, 5e-12)
    columns = []
    for k in range(dp.TAPS):
        columns += [time, taps_of_time(time, k)]
    columns += [time, square(time, ref_delay)]
    np.savetxt(os.path.join(folder, "delay.txt"), np.column_stack(columns), fmt="%.9e")
    first, switch, point, supply = segments
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"first_ns = {first * 1e9}\nswitch_ns = {switch * 1e9}\n"
                     f"point_ns = {point * 1e9}\nsupply_ns = {supply * 1e9}\n"
                     f"supply_step_mv = {step_mv}\nlockband = {lock_band}\n")


def square(time, delay, vdd=1.8, rise=40e-12):
    phase = np.mod(time - delay, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - PERIOD / 2) / rise, 0, 1)
    return vdd * (up - down)


def run_post(folder, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(BENCHES, "delay_post.py")], env=env,
                          capture_output=True, text=True)


def figures_of(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


SEGMENTS = (5e-9, 5e-9, 5e-9, 5e-9)


def test_post_script_on_a_written_run(tmp_path):
    lock_band = 2
    points = dp.schedule(*SEGMENTS, lock_band)

    def stage_at(time):
        # each point holds 200 + 10 b + 10 (vc index) ps; the supply steps of band 2 add 1 ps a stage
        stage = np.full_like(time, 200e-12)
        start = 0.0
        for band, vc, end, stepped in points:
            stage[(time > start) & (time <= end)] = (200 + 10 * band
                                                     + 10 * dp.POINTS.index(vc)) * 1e-12
            stage[(time > end) & (time <= stepped)] = (201 + 10 * band
                                                       + 10 * dp.POINTS.index(vc)) * 1e-12
            start = stepped
        return stage

    write_run(tmp_path, lambda time, k: square(time, 0.5e-9 + k * stage_at(time)),
              points[-1][3] + 0.2e-9, SEGMENTS, lock_band)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    out = figures_of(done)
    # band b spans 200 + 10 b to 240 + 10 b ps: 40 ps of each band, 30 ps overlap with the next
    assert float(out["band_overlap_ps"]) == pytest.approx(30, abs=0.5)
    assert float(out["preset_ratio_max"]) == pytest.approx(230 / 220, abs=1e-3)
    assert float(out["slope_min_ps_per_v"]) == pytest.approx(-50, abs=1)
    assert float(out["lock_band"]) == lock_band
    # band 2 runs 220 ps at 0.5 V to 260 ps at 1.3 V (even band, 10 ps a point), so 234.375 ps
    # falls at 0.5 + 0.2 * 1.4375 V
    assert float(out["lock_vc"]) == pytest.approx(0.5 + 0.2 * 1.4375, abs=0.01)
    # 16 ps over 20 mV at tap 16
    assert float(out["supply_ps_per_mv"]) == pytest.approx(0.8, abs=0.02)
    assert float(out["supply_signed_ps_per_mv"]) > 0
    assert float(out["settle_diff_ps"]) < 0.5


def test_post_script_fails_on_missing_and_garbled_input(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    points = dp.schedule(*SEGMENTS, 3)
    write_run(tmp_path, lambda time, k: square(time, 0.5e-9 + k * 234e-12),
              points[-1][3] + 0.2e-9, SEGMENTS, 3)
    with open(tmp_path / "delay.txt", "a") as handle:
        handle.write("1.0 garbled\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_post_script_fails_without_a_schedule_line(tmp_path):
    points = dp.schedule(*SEGMENTS, 3)
    write_run(tmp_path, lambda time, k: square(time, 0.5e-9 + k * 234e-12),
              points[-1][3] + 0.2e-9, SEGMENTS, 3)
    text = open(tmp_path / "run.log").read().replace("supply_ns", "supply")
    with open(tmp_path / "run.log", "w") as handle:
        handle.write(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "supply_ns" in done.stderr


def test_post_script_fails_on_a_short_run(tmp_path):
    write_run(tmp_path, lambda time, k: square(time, 0.5e-9 + k * 234e-12), 40e-9, SEGMENTS, 3)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "before the last point" in done.stderr


def test_post_script_fails_where_the_band_of_lock_misses_the_target(tmp_path):
    # every point reads 200 ps, so band 3 never reaches 234.375 ps
    points = dp.schedule(*SEGMENTS, 3)
    write_run(tmp_path, lambda time, k: square(time, 0.5e-9 + k * 200e-12),
              points[-1][3] + 0.2e-9, SEGMENTS, 3)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "does not reach" in done.stderr


def test_points_with_lost_edges_are_listed_not_read():
    points = dp.schedule(16e-9, 12e-9, 6e-9, 5e-9, 0)
    taps = ladder(234e-12, stop=points[-1][3] + 1e-9)
    late = next(end for band, vc, end, _ in points if (band, vc) == (3, 0.9))
    # tap 9 loses its edges over band 3's 0.9 V point: that point fails, every other point reads
    taps[9] = taps[9][(taps[9] < late - 5e-9) | (taps[9] > late)]
    table, failed = dp.read_points(taps, points)
    assert list(failed) == [(3, 0.9)]
    assert "missing" in failed[3, 0.9]
    assert len(table) == len(points) - 1
    assert table[0, 0.5][0] == pytest.approx(234e-12, abs=0.01e-12)

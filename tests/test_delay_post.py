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


def test_schedule_snakes_and_waits_at_band_switches():
    ends = dp.schedule(16e-9, 15e-9, 10e-9)
    assert ends[0, 0.5] == pytest.approx(16e-9)
    assert ends[0, 1.3] == pytest.approx(36e-9)
    # band 1 starts at 1.3 V, where band 0 ended, and waits out the switch
    assert ends[1, 1.3] == pytest.approx(51e-9)
    assert ends[1, 0.5] == pytest.approx(71e-9)
    assert ends[2, 0.5] == pytest.approx(86e-9)
    assert max(ends.values()) == pytest.approx(16e-9 + 7 * 15e-9 + 16 * 10e-9)
    with pytest.raises(lm.MeasureError):
        dp.schedule(16e-9, 0.0, 10e-9)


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


def table_of(fast, preset, slow):
    return {(band, vc): (value, 0.0, 0.0)
            for band in range(dp.BANDS)
            for vc, value in ((1.3, fast[band]), (0.9, preset[band]), (0.5, slow[band]))}


def steps(base, ratio):
    return [base * ratio ** band for band in range(dp.BANDS)]


def test_figures_of_known_curves():
    preset = steps(180e-12, 1.08)
    fast = [0.95 * value for value in preset]
    slow = [1.10 * value for value in preset]
    result = dp.figures(table_of(fast, preset, slow))
    # band 3 (preset 226.7 ps) spans 215.4 to 249.4 ps: 19.0 ps on the short side, 15.0 on the long
    assert result["target_margin_ps"] == pytest.approx(min(234.375 - fast[3] * 1e12,
                                                           slow[3] * 1e12 - 234.375), abs=0.01)
    assert result["target_margin_ps"] > 10
    assert result["preset_ratio_max"] == pytest.approx(1.08, abs=1e-9)
    # adjacent bands: 1.10 p against 0.95 * 1.08 p; the least is at band 0
    assert result["band_overlap_ps"] == pytest.approx((1.10 - 0.95 * 1.08) * 180, abs=0.01)


def test_overlap_and_ratio_pick_the_worst_pair_in_either_order():
    fast = [200e-12 + 20e-12 * band for band in range(dp.BANDS)]
    preset = [210e-12 + 20e-12 * band for band in range(dp.BANDS)]
    slow = [230e-12 + 20e-12 * band for band in range(dp.BANDS)]
    assert dp.figures(table_of(fast, preset, slow))["band_overlap_ps"] == pytest.approx(10, abs=0.01)
    early = list(slow)
    early[1] = fast[2] - 5e-12          # a 5 ps gap between bands 1 and 2
    late = list(slow)
    late[5] = fast[6] - 5e-12           # the same gap between bands 5 and 6
    for changed in (early, late):
        result = dp.figures(table_of(fast, preset, changed))
        assert result["band_overlap_ps"] == pytest.approx(-5.0, abs=0.01)
    preset = steps(180e-12, 1.08)
    wide = list(preset)
    wide[1] = wide[0] * 1.2             # a large step up from band 0
    narrow = list(preset)
    narrow[7] = narrow[6] / 1.2         # a large step down into band 7
    for changed in (wide, narrow):
        result = dp.figures(table_of(fast, changed, slow))
        assert result["preset_ratio_max"] == pytest.approx(1.2, abs=1e-9)


def test_harmonic_clearance_and_no_reach():
    preset = [300e-12] * dp.BANDS
    result = dp.figures(table_of([290e-12] * dp.BANDS, preset, [320e-12] * dp.BANDS))
    assert result["target_margin_ps"] == pytest.approx(234.375 - 290, abs=0.01)
    assert result["harmonic_clear_ps"] == pytest.approx(-1000, abs=0.01)
    table = table_of([200e-12] * dp.BANDS, [240e-12] * dp.BANDS, [318e-12] * dp.BANDS)
    # every band reaches; the slow end passes four periods on the line by 5.5 ps
    assert dp.figures(table)["harmonic_clear_ps"] == pytest.approx(312.5 - 318, abs=0.01)


def write_run(folder, taps_of_time, stop, first, point, vdd=1.8, switch=None):
    time = np.arange(0.0, stop, 5e-12)
    columns = []
    for k in range(dp.TAPS):
        wave = taps_of_time(time, k)
        columns += [time, wave]
    np.savetxt(os.path.join(folder, "delay.txt"), np.column_stack(columns), fmt="%.9e")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"first_ns = {first * 1e9}\nswitch_ns = {(switch or point) * 1e9}\n"
                     f"point_ns = {point * 1e9}\n")


def square(time, delay, vdd=1.8, rise=40e-12):
    phase = np.mod(time - delay, PERIOD)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - PERIOD / 2) / rise, 0, 1)
    return vdd * (up - down)


def run_post(folder, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(BENCHES, "delay_post.py")], env=env,
                          capture_output=True, text=True)


def test_post_script_on_a_written_run(tmp_path):
    first, point = 3e-9, 6e-9
    ends = dp.schedule(first, point, point)

    def stage_at(time):
        # band b point j lasts one segment; its stage delay is 200 + 10 b + 20 (vc index) ps
        stage = np.full_like(time, 200e-12)
        for (band, vc), end in ends.items():
            inside = (time > end - point) & (time <= end)
            stage[inside] = (200 + 10 * band + 20 * dp.POINTS.index(vc)) * 1e-12
        return stage

    write_run(tmp_path, lambda time, k: square(time, 0.3e-9 + k * stage_at(time)),
              max(ends.values()) + 0.2e-9, first, point)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    out = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    # band 7 at 1.3 V reads 290 ps and band 0 at 0.5 V 240 ps
    assert float(out["band_overlap_ps"]) == pytest.approx(min(
        (200 + 10 * b + 40) - (200 + 10 * (b + 1)) for b in range(7)), abs=0.5)
    assert float(out["settle_diff_ps"]) < 0.5


def test_post_script_fails_on_missing_and_garbled_input(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    first, point = 3e-9, 4e-9
    write_run(tmp_path, lambda time, k: square(time, 0.3e-9 + k * 234e-12),
              max(dp.schedule(first, point, point).values()) + 0.2e-9, first, point)
    with open(tmp_path / "delay.txt", "a") as handle:
        handle.write("1.0 garbled\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_post_script_fails_on_a_short_run(tmp_path):
    first, point = 3e-9, 4e-9
    write_run(tmp_path, lambda time, k: square(time, 0.3e-9 + k * 234e-12), 40e-9, first, point)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "before the last point" in done.stderr


def test_points_with_lost_edges_are_listed_not_read():
    ends = dp.schedule(16e-9, 15e-9, 10e-9)
    taps = ladder(234e-12, stop=max(ends.values()) + 1e-9)
    late = ends[3, 0.9]
    # tap 9 loses its edges over band 3's 0.9 V point: that point fails, every other point reads
    taps[9] = taps[9][(taps[9] < late - 5e-9) | (taps[9] > late)]
    table, failed = dp.read_points(taps, ends)
    assert list(failed) == [(3, 0.9)]
    assert "missing" in failed[3, 0.9]
    assert len(table) == len(ends) - 1
    assert table[0, 0.5][0] == pytest.approx(234e-12, abs=0.01e-12)

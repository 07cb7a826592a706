"""Tests of the delay-line bench's reads and figures on waveforms with a known answer."""

import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import delay_post as dp  # noqa: E402
import loopmeasure as lm  # noqa: E402

PERIOD = 1250e-12
STEP = 5e-12


def square(time, rise_at, fall_at, low, high, edge=40e-12):
    """A periodic wave that crosses its midpoint rising at rise_at and falling at fall_at, with
    straight edges edge long."""
    since_rise = np.mod(time - rise_at + PERIOD / 2, PERIOD) - PERIOD / 2
    since_fall = np.mod(time - fall_at + PERIOD / 2, PERIOD) - PERIOD / 2
    high_now = np.mod(time - rise_at, PERIOD) < np.mod(time - fall_at, PERIOD)
    level = np.where(high_now, 1.0, 0.0)
    level = np.where(np.abs(since_rise) < edge / 2, 0.5 + since_rise / edge, level)
    level = np.where(np.abs(since_fall) < edge / 2, 0.5 - since_fall / edge, level)
    return low + (high - low) * level


def waves(stop, rise_gap, fall_gap=None, lag=150e-12, converter=120e-12, vdd=1.8, change=None):
    """Reference, taps and stage outputs of a section whose stages delay rising edges by
    rise_gap and falling edges by fall_gap; after change[0] both grow by change[1] and the lag
    of stage 0 by change[2]."""
    fall_gap = rise_gap if fall_gap is None else fall_gap
    time = np.arange(0.0, stop, STEP)
    ref_rise = 0.2e-9 + 30e-12
    columns = {"ref": square(time, ref_rise, ref_rise + PERIOD / 2, 0.0, vdd, edge=60e-12)}
    after = np.zeros_like(time, dtype=bool) if change is None else time > change[0]
    extra_gap = 0.0 if change is None else change[1]
    extra_lag = 0.0 if change is None else change[2]
    for k in range(dp.OUTPUTS):
        shift = np.where(after, extra_lag + k * extra_gap, 0.0)
        rise = ref_rise + lag + k * rise_gap + shift
        fall = ref_rise + PERIOD / 2 + lag + k * fall_gap + shift
        columns[f"out{k}"] = square(time, rise, fall, -0.3, 0.3)
        if k < dp.TAPS:
            columns[f"tap{k}"] = square(time, rise + converter, fall + converter, 0.0, vdd)
    return time, columns


def read_edge():
    """The reference edge of waves() whose wavefront the sweep point reads."""
    first = 0.2e-9 + 30e-12
    return first + np.ceil((dp.SWEEP_READ - first) / PERIOD) * PERIOD


def write(path, time, columns, names=None):
    names = names or dp.NAMES
    table = []
    for name in names:
        table += [time, columns[name]]
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


def read(time, columns, read_from, vdd=1.8):
    return dp.read_at(*dp.crossings(time, columns, vdd), read_from)


def test_stage_delay_is_the_mean_of_rising_and_falling_gaps():
    time, columns = waves(dp.SWEEP_STOP, 230e-12, 240e-12)
    stage, lag = read(time, columns, dp.SWEEP_READ)
    assert stage == pytest.approx(235e-12, abs=0.05e-12)
    # the lag runs to the rising tap 0 edge: stage 0's lag and the converter
    assert lag == pytest.approx(270e-12, abs=0.1e-12)


def test_stage_delay_is_not_halved_or_doubled():
    for gap in (150e-12, 300e-12):
        stage, _ = read(*waves(dp.SWEEP_STOP, gap), dp.SWEEP_READ)
        assert stage == pytest.approx(gap, abs=0.05e-12)


def test_a_stage_output_without_edges_fails():
    time, columns = waves(dp.SWEEP_STOP, 234e-12)
    columns["out2"] = np.full_like(time, 0.3)
    with pytest.raises(lm.MeasureError, match="stage output 2"):
        read(time, columns, dp.SWEEP_READ)


def test_a_missed_crossing_fails():
    time, columns = waves(dp.SWEEP_STOP, 234e-12)
    # stage output 3 holds low over the read, so its next crossing comes a period late
    hold = (time > dp.SWEEP_READ + 0.5e-9) & (time < dp.SWEEP_READ + 2.0e-9)
    columns["out3"] = np.where(hold, -0.3, columns["out3"])
    with pytest.raises(lm.MeasureError, match="missing"):
        read(time, columns, dp.SWEEP_READ)


def test_a_tap_without_edges_fails():
    time, columns = waves(dp.SWEEP_STOP, 234e-12)
    columns["tap1"] = np.zeros_like(time)
    with pytest.raises(lm.MeasureError, match="tap 1"):
        read(time, columns, dp.SWEEP_READ)


def test_sweep_point_and_its_settling(tmp_path):
    # the stages slow by 2 ps between the read a period early and the read itself
    time, columns = waves(dp.SWEEP_STOP + 0.1e-9, 150e-12,
                          change=(read_edge() + 0.07e-9, 2e-12, 0.0))
    path = tmp_path / "point.txt"
    write(path, time, columns)
    stage, settle = dp.read_sweep_point(str(path), 1.8)
    assert stage == pytest.approx(152e-12, abs=0.05e-12)
    assert settle == pytest.approx(2e-12, abs=0.05e-12)


def test_sweep_point_reads_taps_at_its_own_wavefront_only(tmp_path):
    # tap 2 drops the pulse of the wavefront a period before the read, as a converter does while
    # the section settles; the point reads, but a drop at the read itself fails
    time, columns = waves(dp.SWEEP_STOP + 0.1e-9, 240e-12)
    early = (time > read_edge() - PERIOD) & (time < read_edge())
    columns["tap2"] = np.where(early, 0.0, columns["tap2"])
    path = tmp_path / "point.txt"
    write(path, time, columns)
    stage, settle = dp.read_sweep_point(str(path), 1.8)
    assert stage == pytest.approx(240e-12, abs=0.05e-12)
    time, columns = waves(dp.SWEEP_STOP + 0.1e-9, 240e-12)
    late = (time > read_edge()) & (time < read_edge() + PERIOD + 0.3e-9)
    columns["tap2"] = np.where(late, 0.0, columns["tap2"])
    write(path, time, columns)
    with pytest.raises(lm.MeasureError, match="tap 2"):
        dp.read_sweep_point(str(path), 1.8)


def test_sweep_point_fails_on_a_short_or_garbled_file(tmp_path):
    time, columns = waves(dp.SWEEP_STOP - 1e-9, 240e-12)
    path = tmp_path / "point.txt"
    write(path, time, columns)
    with pytest.raises(lm.MeasureError, match="ends at"):
        dp.read_sweep_point(str(path), 1.8)
    time, columns = waves(dp.SWEEP_STOP + 0.1e-9, 240e-12)
    write(path, time, columns)
    with open(path, "a") as handle:
        handle.write("1.0 garbled\n")
    with pytest.raises(lm.MeasureError, match="columns"):
        dp.read_sweep_point(str(path), 1.8)
    with pytest.raises(lm.MeasureError, match="cannot read"):
        dp.read_sweep_point(str(tmp_path / "absent.txt"), 1.8)


def supply_pair(folder, change, held_change=None):
    paths = [os.path.join(folder, "held.txt"), os.path.join(folder, "stepped.txt")]
    for path, shift in zip(paths, (held_change, change)):
        write(path, *waves(dp.SUPPLY_STOP + 0.1e-9, 234e-12, change=shift))
    return paths


def test_supply_point_adds_sixteen_stages_and_the_lag(tmp_path):
    # after the step every stage is 1 ps faster and tap 0 comes 4 ps early: -20 ps over 20 mV
    held, stepped = supply_pair(tmp_path, (dp.STEP_AT, -1e-12, -4e-12))
    assert dp.read_supply_point(held, stepped, 1.8) == pytest.approx(-1e-12, abs=0.005e-12)
    held, stepped = supply_pair(tmp_path, (dp.STEP_AT, 0.5e-12, 2e-12))
    assert dp.read_supply_point(held, stepped, 1.8) == pytest.approx(0.5e-12, abs=0.005e-12)


def test_supply_point_takes_out_what_both_runs_share(tmp_path):
    # both runs drift by 3 ps of tap 0 lag over the read; only the step's 8 ps is left
    drift = (dp.STEP_AT, 0.0, 3e-12)
    held, stepped = supply_pair(tmp_path, (dp.STEP_AT, 0.0, 3e-12 + 8e-12), held_change=drift)
    assert dp.read_supply_point(held, stepped, 1.8) == pytest.approx(0.4e-12, abs=0.005e-12)


def test_supply_point_fails_where_the_runs_differ_before_the_step(tmp_path):
    held, stepped = supply_pair(tmp_path, (dp.SUPPLY_BEFORE - 1e-9, 0.0, 1e-12))
    with pytest.raises(lm.MeasureError, match="before the step"):
        dp.read_supply_point(held, stepped, 1.8)


def table_of(curves):
    """A table from one list of eight delays for each Vc of POINTS."""
    return {(band, vc): curves[vc][band] for band in range(dp.BANDS) for vc in dp.POINTS}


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
    result = dp.supply_figures(table, 3, {0.7: -2e-12, 0.9: -1e-12})
    share = (vc - 0.7) / 0.2
    assert result["supply_signed_ps_per_mv"] == pytest.approx(-2 + share, abs=1e-6)
    assert result["supply_ps_per_mv"] == pytest.approx(2 - share, abs=1e-6)
    with pytest.raises(lm.MeasureError, match="does not reach"):
        dp.lock_point(table, 7)


def fake_ngspice(stage_of, lost=(), tapless=()):
    """Stands in for ngspice: writes every file the deck's control block names, from the
    stage delay that stage_of gives for (band, vc); points in lost get a dead stage output and
    points in tapless a dead tap 0."""
    def run(folder, name, text):
        assert "$" not in text, "a placeholder was left in the deck"
        bits, vc, step = [0.0, 0.0, 0.0], None, 0.0
        for line in text.splitlines():
            found = re.match(r"alter @vstep\[pulse\] = \[ 0 (\S+) ", line)
            if found:
                step = float(found.group(1))
            found = re.match(r"alter vband(\d) = (\S+)", line)
            if found:
                bits[int(found.group(1))] = float(found.group(2))
            found = re.match(r"alter vvc = (\S+)", line)
            if found:
                vc = float(found.group(1))
            found = re.match(r"tran \d+p (\S+)n", line)
            if found:
                stop = float(found.group(1)) * 1e-9
            found = re.match(r"wrdata (\S+)", line)
            if found:
                band = sum(1 << bit for bit in range(3) if bits[bit] > 0.9)
                assert (step > 0) == found.group(1).startswith("stepped")
                change = (dp.STEP_AT, -0.1e-12, -1e-12) if step > 0 else None
                time, columns = waves(stop + 0.05e-9, stage_of(band, vc), change=change)
                if (band, vc) in lost:
                    columns["out1"] = np.full_like(time, -0.3)
                if (band, vc) in tapless:
                    columns["tap0"] = np.zeros_like(time)
                write(os.path.join(folder, found.group(1)), time, columns)
    return run


def run_bench(monkeypatch, tmp_path, capsys, stage_of, lost=(), tapless=()):
    monkeypatch.setattr(dp, "ngspice", fake_ngspice(stage_of, lost, tapless))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    try:
        dp.main()
        failure = None
    except lm.MeasureError as problem:
        failure = str(problem)
    out = capsys.readouterr().out
    return dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)), out, failure


def linear(band, vc):
    """Band b runs 200 + 10 b ps at 0.5 V down by 50 ps/V."""
    return (200 + 10 * band - 50 * (vc - 0.5)) * 1e-12


def test_bench_on_known_curves(monkeypatch, tmp_path, capsys):
    out, text, failure = run_bench(monkeypatch, tmp_path, capsys, linear)
    assert failure is None
    assert text.count("band ") >= 8
    # band 5 spans 210 to 250 ps, 15.6 ps past the target at 0.5 V: the most margin
    assert float(out["target_margin_ps"]) == pytest.approx(250 - 234.375, abs=0.1)
    assert int(float(out["target_band"])) == 5
    assert float(out["band_overlap_ps"]) == pytest.approx(30, abs=0.1)
    assert float(out["slope_min_ps_per_v"]) == pytest.approx(50, abs=0.5)
    assert float(out["lock_vc"]) == pytest.approx(0.5 + (250 - 234.375) / 50, abs=0.01)
    # 16 stages 0.1 ps faster and tap 0 1 ps early over 20 mV
    assert float(out["supply_signed_ps_per_mv"]) == pytest.approx(-0.13, abs=0.002)
    assert float(out["supply_ps_per_mv"]) == pytest.approx(0.13, abs=0.002)
    # every band's preset line: 200 + 10 b - 50 * 0.4 ps, in band order
    presets = [float(out[f"preset_band{band}_ps"]) for band in range(dp.BANDS)]
    assert presets == pytest.approx([180 + 10 * band for band in range(dp.BANDS)], abs=0.01)


def test_bench_fails_loudly_on_a_lost_point(monkeypatch, tmp_path, capsys):
    out, text, failure = run_bench(monkeypatch, tmp_path, capsys, linear, lost=[(5, 0.7)])
    assert failure is not None and "1 of 40 points" in failure
    assert "band 5 at vc 0.7 V" in text
    assert "target_margin_ps" not in out


def test_bench_prints_the_stages_of_a_point_without_taps_and_fails(monkeypatch, tmp_path,
                                                                   capsys):
    out, text, failure = run_bench(monkeypatch, tmp_path, capsys, linear, tapless=[(2, 0.9)])
    assert failure is not None and "1 of 40 points" in failure and "tap 0" in failure
    # band 2 at 0.9 V: 220 - 50 * 0.4 = 200 ps, read at the stages
    assert "vc 0.9 V stages 200.00 ps, no taps" in text
    assert "target_margin_ps" not in out
    # the preset lines still come out, band 2's named as read at the stages
    assert float(out["preset_band2_stages_ps"]) == pytest.approx(200, abs=0.01)
    assert "preset_band2_ps" not in out
    assert float(out["preset_band3_ps"]) == pytest.approx(210, abs=0.01)


def test_preset_lines_leave_out_a_band_whose_preset_was_not_read(capsys):
    table = {(band, vc): linear(band, vc) for band in range(dp.BANDS) for vc in dp.POINTS}
    del table[4, dp.PRESET]
    dp.preset_lines(table, {})
    out = capsys.readouterr().out
    assert "preset_band4" not in out
    assert "preset_band5_ps = 230.00" in out and "preset_band3_ps = 210.00" in out


def test_bench_without_a_band_on_target_gives_no_supply_figure(monkeypatch, tmp_path, capsys):
    out, text, failure = run_bench(monkeypatch, tmp_path, capsys,
                                   lambda band, vc: (265 + 5 * band - 20 * vc) * 1e-12)
    assert failure is None
    assert float(out["target_margin_ps"]) < 0
    assert float(out["harmonic_clear_ps"]) == pytest.approx(-1000, abs=0.01)
    assert "supply_ps_per_mv" not in out


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(lm.MeasureError, match="ngspice on broken"):
        dp.ngspice(str(tmp_path), "broken", "broken deck\nx1 a b no_such_cell\n.tran 1p 2p\n.end\n")

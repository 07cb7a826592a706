import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import psij_bench  # noqa: E402
import psij_measure as pm  # noqa: E402

PERIOD = pm.PERIOD
RIPPLE_HZ = 37e6
VDD = 1.8


def square(rises, falls, stop, ramp=40e-12):
    """A wave between 0 and VDD whose mid-swing crossings fall exactly on the given edges."""
    points = [(0.0, 0.0)]
    for when, level in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(when - ramp / 2, 1.0 - level), (when + ramp / 2, level)]
    points.append((stop, points[-1][1]))
    time, value = zip(*points)
    return np.array(time), np.array(value) * VDD


def train(delay, amplitude, count, start=2e-9, fall_amplitude=0.0, shifts=None):
    """Reference rises every period, and rises delay later moved by amplitude sin(2 pi f t);
    the falls half a period on carry their own modulation."""
    reference = start + PERIOD * np.arange(count)
    nominal = reference + delay
    rises = nominal + amplitude * np.sin(2 * math.pi * RIPPLE_HZ * nominal)
    if shifts:
        for index, shift in shifts.items():
            rises[index] += shift
    falls = nominal + PERIOD / 2 + fall_amplitude * np.sin(2 * math.pi * RIPPLE_HZ * nominal)
    return reference, rises, falls


def window_of(periods=3, start=4e-9):
    return start, start + periods / RIPPLE_HZ


def read(reference, rises, falls, window):
    stop = rises[-1] + PERIOD
    time, ref_wave = square(reference, reference + PERIOD / 2, stop)
    edge_time, wave = square(rises, falls, stop)
    return pm.edge_figures(pm.rising_edges(time, ref_wave, VDD / 2),
                           pm.rising_edges(edge_time, wave, VDD / 2), window, RIPPLE_HZ)


@pytest.mark.parametrize("delay", [300e-12, 1240e-12, 3.6e-9])
def test_sinusoidal_modulation_reads_twice_its_amplitude(delay):
    # the falls swing four times as far, so reading them would give 48 ps
    reference, rises, falls = train(delay, 6e-12, 120, fall_amplitude=24e-12)
    found = read(reference, rises, falls, window_of())
    assert found["peak_to_peak"] == pytest.approx(12e-12, rel=0.02)
    assert found["fit"]["amplitude"] == pytest.approx(6e-12, rel=1e-3)
    assert abs(found["fit"]["drift"]) < 0.01e-12
    assert found["offset"] == pytest.approx(delay % PERIOD, abs=0.2e-12)


def test_late_edge_reads_positive():
    reference, rises, falls = train(500e-12, 0.0, 120, shifts={50: 7e-12})
    found = read(reference, rises, falls, window_of())
    index = int(np.argmin(np.abs(found["times"] - rises[50])))
    assert found["errors"][index] > 6.8e-12
    assert found["errors"][index] == found["errors"].max()
    # in phase with the ripple: late where the sine is high
    reference, rises, falls = train(500e-12, 5e-12, 120)
    fit = read(reference, rises, falls, window_of())["fit"]
    assert abs(fit["phase"]) < 0.05


@pytest.mark.parametrize("first, second", [(5e-12, -3e-12), (-3e-12, 5e-12)])
def test_unequal_errors_in_both_orders(first, second):
    reference, rises, falls = train(700e-12, 0.0, 120, shifts={20: first, 50: second})
    found = read(reference, rises, falls, window_of())
    assert found["peak_to_peak"] == pytest.approx(8e-12, abs=0.05e-12)
    assert pm.peak_to_peak([0, first, 0, second]) == pytest.approx(8e-12)
    assert pm.peak_to_peak([second, 0, first]) == pytest.approx(8e-12)


def test_only_edges_inside_the_window_count():
    reference, rises, falls = train(400e-12, 0.0, 140, shifts={1: 30e-12, 100: 30e-12})
    window = window_of()
    assert rises[1] < window[0] and rises[100] >= window[1]
    assert read(reference, rises, falls, window)["peak_to_peak"] < 0.05e-12


def test_missing_and_doubled_edges_fail():
    reference, rises, falls = train(400e-12, 0.0, 120)
    with pytest.raises(pm.MeasureError, match="missing"):
        pm.interval_errors(reference, np.delete(rises, 60))
    with pytest.raises(pm.MeasureError, match="two edges"):
        pm.interval_errors(reference, np.sort(np.append(rises, rises[60] + 2e-12)))
    with pytest.raises(pm.MeasureError, match="from its place"):
        pm.interval_errors(reference, rises + np.where(np.arange(rises.size) == 60, 400e-12, 0))
    with pytest.raises(pm.MeasureError):
        pm.interval_errors(reference[:1], rises)


def test_ps_per_mv_takes_the_ripple_peak_to_peak():
    assert pm.ps_per_mv(20e-12, 10e-3) == pytest.approx(1.0)
    assert pm.ps_per_mv(30e-12, 5e-3) == pytest.approx(3.0)
    with pytest.raises(pm.MeasureError):
        pm.ps_per_mv(20e-12, 0.0)


def test_sine_fit_reads_amplitude_and_drift():
    times = np.linspace(0, 3 / RIPPLE_HZ, 400)
    values = 1.8 + 0.01 * np.sin(2 * math.pi * RIPPLE_HZ * times + 0.3) + 2e-3 * times / times[-1]
    fit = pm.sine_fit(times, values, RIPPLE_HZ)
    assert fit["amplitude"] == pytest.approx(0.01, rel=1e-3)
    assert fit["drift"] == pytest.approx(2e-3, rel=1e-2)
    assert fit["phase"] == pytest.approx(0.3, abs=1e-2)
    assert pm.settled(fit, 0.2) is True
    assert pm.settled(dict(fit, drift=-5e-3), 0.2) is False
    with pytest.raises(pm.MeasureError):
        pm.sine_fit(times[:100], values[:100], RIPPLE_HZ)


def test_window_holds_whole_periods_inside_the_run():
    start, end = pm.ripple_window(10e-9, RIPPLE_HZ, 3, 100e-9)
    assert end - start == pytest.approx(3 / RIPPLE_HZ)
    with pytest.raises(pm.MeasureError):
        pm.ripple_window(10e-9, RIPPLE_HZ, 3, 80e-9)
    with pytest.raises(pm.MeasureError):
        pm.ripple_window(10e-9, RIPPLE_HZ, 2.5, 100e-9)


def write_run(path, amplitude=8e-12, ripple=0.01, rows=None, drop=None):
    """A waveform file in the bench's wrdata layout: strobe and taps modulated by the ripple."""
    start = psij_bench.FIRST_EDGE
    count = int((psij_bench.schedule()[2] - start) / PERIOD) + 4
    reference, rises, falls = train(900e-12, amplitude, count, start=start)
    stop = reference[-1] + 3 * PERIOD
    time = np.arange(0.0, stop, 5e-12)
    if drop is not None:
        rises, falls = np.delete(rises, drop), np.delete(falls, drop)
    waves = {
        "ref": square(reference, reference + PERIOD / 2, stop),
        "strobe": square(rises, falls, stop),
        "tap0": square(reference + 100e-12, reference + 100e-12 + PERIOD / 2, stop),
        "tap15": square(rises - 200e-12, falls - 200e-12, stop),
    }
    # tap 16 swings 4 ps and keeps its place three periods after tap 0
    tap16 = reference + 100e-12 + 3 * PERIOD
    tap16 = tap16 + 4e-12 * np.sin(2 * math.pi * RIPPLE_HZ * tap16)
    waves["tap16"] = square(tap16, tap16 + PERIOD / 2, stop)
    columns = {name: np.interp(time, *wave) for name, wave in waves.items()}
    columns["vc"] = np.full_like(time, 0.7)
    columns["vdd"] = VDD + ripple * np.sin(2 * math.pi * RIPPLE_HZ * time)
    columns["lor"] = np.zeros_like(time)
    table = np.column_stack([column for name in psij_bench.WAVES
                             for column in (time, columns[name])])
    if rows is not None:
        table = table[rows]
    np.savetxt(path, table, fmt="%.9e")


def test_bench_reads_its_waveform_file(tmp_path):
    path = tmp_path / "psij.txt"
    write_run(path)
    pump_on, window, _ = psij_bench.schedule()
    found = psij_bench.figures(str(path), VDD, window, pump_on)
    assert found["ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert found["jitter_pp_ps"] == pytest.approx(16.0, rel=0.02)
    assert found["tap15_pp_ps"] == pytest.approx(16.0, rel=0.02)
    assert found["tap16_pp_ps"] == pytest.approx(8.0, rel=0.03)
    assert found["tap0_pp_ps"] < 0.1
    assert found["path_pp_ps"] < 0.1
    assert found["jitter_ps_per_mv"] == pytest.approx(0.8, rel=0.02)
    assert abs(found["phase_error_signed_ps"]) < 0.5
    assert found["tap16_settled"] == 1


@pytest.mark.parametrize("drift, settled", [(1.0, True), (-1.0, True), (4.0, False), (-4.0, False)])
def test_report_gives_the_row_only_when_settled(drift, settled):
    found = {"jitter_pp_ps": 50.0, "jitter_ps_per_mv": 2.5, "tap16_drift_ps": drift,
             "tap16_ripple_pp_ps": 30.0, "tap16_settled": int(abs(drift) <= 3.0)}
    lines = []
    if settled:
        psij_bench.report(found, lines.append)
        assert "jitter_pp_ps = 50" in lines
    else:
        with pytest.raises(pm.MeasureError, match="not settled"):
            psij_bench.report(found, lines.append)
        assert not any(line.startswith("jitter") for line in lines)
        assert f"tap16_drift_ps = {drift:g}" in lines


def test_missing_or_garbled_waveform_file_fails(tmp_path):
    pump_on, window, _ = psij_bench.schedule()
    with pytest.raises(pm.MeasureError):
        psij_bench.figures(str(tmp_path / "absent.txt"), VDD, window, pump_on)
    path = tmp_path / "psij.txt"
    write_run(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pm.MeasureError):
        psij_bench.figures(str(path), VDD, window, pump_on)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines) + "\n")
    with pytest.raises(pm.MeasureError):
        psij_bench.figures(str(path), VDD, window, pump_on)


def test_lost_strobe_pulse_fails_and_names_the_strobe(tmp_path):
    pump_on, window, _ = psij_bench.schedule()
    path = tmp_path / "psij.txt"
    write_run(path, drop=60)
    with pytest.raises(pm.MeasureError, match="strobe: 64 rising edges"):
        psij_bench.figures(str(path), VDD, window, pump_on)


def test_waveform_file_that_stops_early_fails(tmp_path):
    pump_on, window, _ = psij_bench.schedule()
    path = tmp_path / "psij.txt"
    write_run(path, rows=slice(0, 6000))
    with pytest.raises(pm.MeasureError):
        psij_bench.figures(str(path), VDD, window, pump_on)

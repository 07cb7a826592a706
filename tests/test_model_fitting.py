import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fitting as ft  # noqa: E402


def square(time, first_rise, period=1.25e-9, high=0.625e-9, edge=20e-12):
    phase = np.mod(time - first_rise, period)
    wave = np.where(phase < high, 1.8, 0.0)
    wave[time < first_rise] = 0.0
    return np.convolve(wave, np.ones(3) / 3, mode="same") if edge else wave


def test_stage_delay_known_gaps():
    time = np.arange(0, 12e-9, 2e-12)
    taps = [square(time, 0.5e-9 + k * 210e-12) for k in range(3)]
    delay = ft.stage_delay(time, taps, 0.9, 8e-9, 9.25e-9)
    assert delay == pytest.approx(210e-12, abs=1e-12)


def test_stage_delay_unequal_gaps_average():
    time = np.arange(0, 12e-9, 2e-12)
    taps = [square(time, 0.5e-9), square(time, 0.7e-9), square(time, 1.0e-9)]
    assert ft.stage_delay(time, taps, 0.9, 8e-9, 9.25e-9) == pytest.approx(250e-12, abs=2e-12)


def test_stage_delay_missing_edges_fail():
    time = np.arange(0, 12e-9, 2e-12)
    taps = [square(time, 0.5e-9), np.zeros_like(time)]
    with pytest.raises(ft.MeasureError):
        ft.stage_delay(time, taps, 0.9, 8e-9, 9.25e-9)
    with pytest.raises(ft.MeasureError):
        ft.stage_delay(time, [square(time, 0.5e-9)], 0.9, 8e-9, 9.25e-9)


def test_fit_band_recovers_quadratic():
    vc = np.array(ft.VC_POINTS)
    delays = 230.0 - 55.0 * (vc - 0.9) + 40.0 * (vc - 0.9) ** 2
    base, slope, curv = ft.fit_band(vc, delays)
    assert (base, slope, curv) == pytest.approx((230.0, -55.0, 40.0), abs=1e-6)
    with pytest.raises(ft.MeasureError):
        ft.fit_band([0.5, 0.9], [200.0, 190.0])


def test_lock_point_and_slope():
    fit = (240.0, -60.0, 0.0)
    assert ft.lock_point(fit) == pytest.approx(0.9 + 5.625 / 60.0, abs=1e-4)
    assert ft.lock_point((300.0, -60.0, 0.0)) is None
    assert ft.local_slope((230.0, -50.0, 20.0), 1.1) == pytest.approx(-42.0)


def test_pump_table_interpolates_and_needs_span():
    sweep = np.linspace(0.1, 1.7, 81)
    table = ft.pump_table(sweep, 400.0 + 100.0 * sweep)
    assert table[0] == pytest.approx(410.0)
    assert table[-1] == pytest.approx(570.0)
    with pytest.raises(ft.MeasureError):
        ft.pump_table(np.linspace(0.3, 1.7, 20), np.ones(20))
    with pytest.raises(ft.MeasureError):
        ft.pump_table(sweep[::-1], np.ones(81))


def test_pulse_widths():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.where(np.mod(time, 2e-9) < 300e-12, 1.8, 0.0)
    widths = ft.pulse_widths(time, wave, 0.9)
    assert widths.size >= 4
    assert np.allclose(widths, 300e-12, atol=2e-12)


def test_trip_points_both_directions():
    sweep = np.linspace(0.2, 1.7, 601)
    low = np.where(sweep < 0.47, 1.8, 0.0)
    high = np.where(sweep > 1.37, 1.8, 0.0)
    assert ft.trip_point(sweep, low, 0.9, rising=False) == pytest.approx(0.47, abs=0.003)
    assert ft.trip_point(sweep, high, 0.9, rising=True) == pytest.approx(1.37, abs=0.003)
    with pytest.raises(ft.MeasureError):
        ft.trip_point(sweep, low, 0.9, rising=True)


def window_walk():
    """Reads of a walk from -100 to +100 ps with early set below -40 ps and late above 60 ps."""
    offsets = np.arange(-100, 105, 2.5) * 1e-12
    return offsets, (offsets < -40e-12).astype(int), (offsets > 60e-12).astype(int)


@pytest.mark.parametrize("fitter", [ft.window_edges, ft.window_fit])
def test_window_edges_known_and_swapped(fitter):
    offsets, early, late = window_walk()
    low, high = fitter(offsets, early, late)
    assert low == pytest.approx(-41.25e-12, abs=1e-15)
    assert high == pytest.approx(61.25e-12, abs=1e-15)
    with pytest.raises(ft.MeasureError):
        fitter(offsets, late, early)


def test_window_fit_takes_a_held_detector_apart_from_a_window():
    offsets, early, late = window_walk()
    ones, zeros = np.ones(offsets.size, dtype=int), np.zeros(offsets.size, dtype=int)
    assert ft.window_fit(offsets, ones, zeros) is None
    assert ft.window_fit(offsets, zeros, ones) is None
    assert ft.window_fit(offsets, zeros, zeros) is None
    with pytest.raises(ft.MeasureError):
        ft.window_fit(offsets, ones, late)
    with pytest.raises(ft.MeasureError):
        ft.window_fit([], [], [])


def test_one_shot_known_and_missing():
    ref = np.concatenate([np.arange(1e-9, 16e-9, 1.25e-9), np.arange(60e-9, 70e-9, 1.25e-9)])
    last = ref[ref < 16e-9][-1]
    timeout, fall = ft.one_shot(ref, [last + 7e-9], [60e-9 + 0.4e-9], 16e-9, 60e-9)
    assert timeout == pytest.approx(7e-9)
    assert fall == pytest.approx(0.4e-9)
    with pytest.raises(ft.MeasureError):
        ft.one_shot(ref, [], [60.4e-9], 16e-9, 60e-9)


def test_filter_values_recovered():
    omega = 2 * math.pi * 100e6
    c1, r2, c2 = 10e-12, 1.5e3, 1e-12
    held = 1j * omega * c1 + 1 / r2
    floating = 1j * omega * c1 + 1 / (r2 + 1 / (1j * omega * c2))
    assert ft.filter_values(omega, held, complex(1 / r2, 0), floating) == \
        pytest.approx((c1, r2, c2), rel=1e-9)


def test_pole_time_first_order():
    frequency = np.logspace(6, 10, 200)
    tau = 4e-9
    magnitude = 0.07 / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert ft.pole_time(frequency, magnitude) == pytest.approx(tau, rel=0.02)
    with pytest.raises(ft.MeasureError):
        ft.pole_time(frequency, np.ones_like(frequency))


def test_loop_gain_and_limit():
    assert ft.loop_gain(-60.0, 500.0, 10.0) == pytest.approx(0.048)
    assert ft.gain_limit([]) == pytest.approx(2 * math.sin(math.pi / 14), rel=1e-3)
    assert ft.gain_limit([4000.0]) < ft.gain_limit([1000.0]) < ft.gain_limit([])


def test_agreement_both_orders():
    assert ft.agreement(12.0, 10.0) == pytest.approx(20.0)
    assert ft.agreement(10.0, 12.0) == pytest.approx(100 * 2 / 12)
    with pytest.raises(ft.MeasureError):
        ft.agreement(10.0, 0.0)


def test_model_edges_parse_and_garbled():
    text = "\n".join(f"edge {1000.0 * k} error_ps {-5.0 + k} vc 0.9" for k in range(25))
    when, error = ft.read_model_edges(text)
    assert when[1] == pytest.approx(1e-9)
    assert error[0] == pytest.approx(-5e-12)
    with pytest.raises(ft.MeasureError):
        ft.read_model_edges("edge 1 error_ps x\n")


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0.1 1 0.1 2\n0.2 1 0.2 nan\n")
    with pytest.raises(ft.MeasureError):
        ft.read_columns(str(path), 4)
    path.write_text("0.1 1 0.1\n0.2 1 0.2 2\n")
    with pytest.raises(ft.MeasureError):
        ft.read_columns(str(path), 4)
    with pytest.raises(ft.MeasureError):
        ft.read_columns(str(tmp_path / "missing.txt"), 4)


def test_command_without_corner_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "fit.py"), "model"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "fit.py"), "nothing"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fitting as ft  # noqa: E402


def test_preset_divider_linear():
    sweep = np.linspace(0.1, 1.7, 33)
    current = (0.88 - sweep) / 1.4e-3
    volts, kohm = ft.preset_divider(sweep, current)
    assert volts == pytest.approx(0.88, abs=1e-6)
    assert kohm == pytest.approx(1.4, rel=1e-9)


def test_preset_divider_stiffer_at_the_rails():
    sweep = np.linspace(0.1, 1.7, 33)
    current = (0.9 - sweep) / 2.0e-3 + np.sign(0.9 - sweep) * (sweep - 0.9) ** 2 * 400.0
    volts, kohm = ft.preset_divider(sweep, current)
    assert volts == pytest.approx(0.9, abs=1e-3)
    chord = 1.6 / (current[0] - current[-1]) * 1e3
    assert kohm == pytest.approx(chord, rel=1e-9)
    assert kohm < 2.0


def test_preset_divider_offset_side():
    sweep = np.linspace(0.1, 1.7, 33)
    low = ft.preset_divider(sweep, (0.7 - sweep) / 1.0e-3)
    high = ft.preset_divider(sweep, (1.1 - sweep) / 3.0e-3)
    assert low == pytest.approx((0.7, 1.0), rel=1e-6)
    assert high == pytest.approx((1.1, 3.0), rel=1e-6)


def test_preset_divider_bad_input_fails():
    sweep = np.linspace(0.1, 1.7, 33)
    with pytest.raises(ft.MeasureError):
        ft.preset_divider(sweep, (sweep - 0.9) / 1.4e-3)
    with pytest.raises(ft.MeasureError):
        ft.preset_divider(sweep[:-1], (0.9 - sweep) / 1.4e-3)
    with pytest.raises(ft.MeasureError):
        ft.preset_divider(sweep[::-1], (0.9 - sweep[::-1]) / 1.4e-3)
    garbled = (0.9 - sweep) / 1.4e-3
    garbled[10] = np.nan
    with pytest.raises(ft.MeasureError):
        ft.preset_divider(sweep, garbled)
    with pytest.raises(ft.MeasureError):
        ft.preset_divider(sweep, np.full(sweep.size, 50.0))

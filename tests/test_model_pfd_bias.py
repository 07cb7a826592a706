import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402

# bands as (delay at 0.9 V, slope per volt, curvature); the target is 234.375 ps
LOCK_AT_08 = (234.375 - 15.0, -150.0, 0.0)
LOCK_AT_11 = (234.375 + 30.0, -150.0, 0.0)
SHORT = (150.0, -100.0, 0.0)
LONG = (400.0, -100.0, 0.0)


def test_lock_point_nearest_the_preset_in_both_orders():
    band, vc = fit.pfd_bias({0: LOCK_AT_08, 1: LOCK_AT_11})
    assert band == 0 and abs(vc - 0.8) < 0.005
    band, vc = fit.pfd_bias({0: LOCK_AT_11, 1: LOCK_AT_08})
    assert band == 1 and abs(vc - 0.8) < 0.005


def test_no_band_reaches_takes_the_nearest_end():
    # SHORT reads 190 ps at 0.5 V; LONG 360 ps and NEAR_LONG 260 ps at 1.3 V
    near_long = (300.0, -100.0, 0.0)
    assert fit.pfd_bias({0: SHORT, 1: LONG}) == (0, 0.5)
    assert fit.pfd_bias({0: LONG, 1: SHORT}) == (1, 0.5)
    assert fit.pfd_bias({0: SHORT, 1: near_long}) == (1, 1.3)


def test_no_bands_fails():
    with pytest.raises(ValueError):
        fit.pfd_bias({})

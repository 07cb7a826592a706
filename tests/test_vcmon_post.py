"""Tests of the control-voltage monitor's trip points on sweeps with a known answer."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import loopmeasure as lm  # noqa: E402
import vcmon_post as vp  # noqa: E402

VDD = 1.71


def comparator(vc, trip, vdd, high_below, width=0.004):
    """A smooth comparator output that crosses mid supply exactly at trip."""
    rising = 1.0 / (1.0 + np.exp(-(vc - trip) / width))
    return vdd * (1.0 - rising) if high_below else vdd * rising


def sweep(low_trip, high_trip, vdd=VDD, down=False):
    vc = np.arange(0.0, vdd + 1e-9, 0.0005)
    if down:
        vc = vc[::-1]
    vectors = {
        "vc": vc,
        "vc_low": comparator(vc, low_trip, vdd, high_below=True),
        "vc_high": comparator(vc, high_trip, vdd, high_below=False),
        "vdd": np.full_like(vc, vdd),
    }
    return vc, vectors


def write_sweep(path, axis, vectors):
    columns = []
    for name in vp.NAMES:
        columns += [axis, vectors[name]]
    np.savetxt(path, np.column_stack(columns))


def test_trip_reads_the_crossing():
    vc, vectors = sweep(0.47, 1.305)
    assert vp.trip(vc, vectors["vc_low"], VDD, high_below=True) == pytest.approx(0.47, abs=1e-4)
    assert vp.trip(vc, vectors["vc_high"], VDD, high_below=False) == pytest.approx(1.305, abs=1e-4)


def test_trip_reads_a_downward_sweep():
    vc, vectors = sweep(0.47, 1.305, down=True)
    assert vp.trip(vc, vectors["vc_low"], VDD, high_below=True) == pytest.approx(0.47, abs=1e-4)


def test_swapped_sense_fails():
    vc, vectors = sweep(0.47, 1.305)
    with pytest.raises(lm.MeasureError):
        vp.trip(vc, vectors["vc_low"], VDD, high_below=False)


def test_output_that_never_switches_fails():
    vc, _ = sweep(0.47, 1.305)
    with pytest.raises(lm.MeasureError):
        vp.trip(vc, np.full_like(vc, VDD), VDD, high_below=True)


def test_chatter_fails():
    vc, vectors = sweep(0.47, 1.305)
    out = vectors["vc_low"].copy()
    out[(vc > 0.9) & (vc < 0.901)] = VDD
    with pytest.raises(lm.MeasureError):
        vp.trip(vc, out, VDD, high_below=True)


def test_worse_of_up_and_down_in_either_order():
    # hysteresis: the low trip at 0.46 V going up and 0.49 V going down, the high one at 1.31
    # and 1.302 V
    up = sweep(0.46, 1.31)
    down = sweep(0.49, 1.302, down=True)
    for first, second in ((up, down), (down, up)):
        figures = vp.figures(first, second)
        assert figures["low_trip_v"] == pytest.approx(0.49, abs=1e-4)
        assert figures["high_trip_v"] == pytest.approx(1.302, abs=1e-4)
        assert figures["high_headroom_v"] == pytest.approx(VDD - 1.31, abs=1e-4)
        assert figures["low_hysteresis_mv"] == pytest.approx(30.0, abs=0.2)


def test_low_trip_far_side_below_centre():
    figures = vp.figures(sweep(0.452, 1.35), sweep(0.47, 1.35, down=True))
    assert figures["low_trip_v"] == pytest.approx(0.452, abs=1e-4)


def test_read_sweep_both_directions(tmp_path):
    up = tmp_path / "up.txt"
    down = tmp_path / "down.txt"
    write_sweep(up, *sweep(0.47, 1.305))
    write_sweep(down, *sweep(0.47, 1.305, down=True))
    axis, vectors = vp.read_sweep(str(down))
    assert axis[0] > axis[-1]
    assert vectors["vdd"][0] == pytest.approx(VDD)


def test_read_sweep_garbled_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0 1 0 1 0\n")
    with pytest.raises(lm.MeasureError):
        vp.read_sweep(str(path))
    path.write_text("0 1 0 1 0 1 0 x\n" * 4)
    with pytest.raises(lm.MeasureError):
        vp.read_sweep(str(path))


def test_script_prints_figures_and_fails_without_files(tmp_path):
    script = os.path.join(BENCHES, "vcmon_post.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    missing = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert missing.returncode != 0

    write_sweep(tmp_path / "vcmon_up.txt", *sweep(0.47, 1.305))
    write_sweep(tmp_path / "vcmon_down.txt", *sweep(0.47, 1.305, down=True))
    done = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "high_headroom_v = 0.405" in done.stdout

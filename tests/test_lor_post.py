import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import lor_post  # noqa: E402
import loopmeasure as lm  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
FIRST = 2e-9
COUNT = 16
LAST = FIRST + (COUNT - 1) * PERIOD
GOOD_LOG = f"{lor_post.COMPILED}\ncosim: locked state deposited at 15.000 ns\n"


def time_axis():
    fine = np.arange(0.0, 60e-9, 5e-12)
    coarse = np.arange(60e-9, 2.2e-6, 1e-9)
    return np.concatenate((fine, coarse))


def square(time, rises, width=625e-12, ramp=50e-12):
    """Pulses of vdd that cross vdd/2 rising at each time in rises."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / ramp + 0.5, 0.0, 1.0)
        down = np.clip((time - rise - width) / ramp + 0.5, 0.0, 1.0)
        value = np.maximum(value, up - down)
    return VDD * value


def step(time, at, rising, ramp=50e-12):
    """A level that crosses the rails once at at."""
    edge = np.clip((time - at) / ramp + 0.5, 0.0, 1.0)
    return VDD * (edge if rising else 1.0 - edge)


def waveforms(up_off=12e-9, down_off=12.2e-9, lock_fall=11e-9, error=12e-12,
              vc_last=0.70, kick=-0.08, slope=-5e-3 / 1e-6, periods=3):
    """A run with known figures, times measured from the last reference edge."""
    time = time_axis()
    rises = FIRST + PERIOD * np.arange(COUNT)
    off = LAST + max(up_off, down_off)
    vc = np.where(time <= LAST, vc_last,
                  np.where(time <= off, vc_last + kick * (time - LAST) / (off - LAST),
                           vc_last + kick + slope * (time - off)))
    tap0 = rises + 0.3e-9
    tap16 = tap0 + periods * PERIOD + error
    vectors = {
        "ref": square(time, rises),
        "pump_off": step(time, LAST + up_off, True) + step(time, 14e-9, False),
        "pump_on": step(time, LAST + down_off, False) + step(time, 14e-9, True) - VDD,
        "lock": step(time, LAST + lock_fall, False) + step(time, 15e-9, True) - VDD,
        "vc": vc,
        "vcf": vc,
        "lor": step(time, LAST + 9e-9, True),
        "tap0": square(time, tap0),
        "tap16": square(time, tap16),
        "early": np.zeros_like(time),
        "late": np.zeros_like(time),
        "pump_en": np.full_like(time, VDD),
        "preset_en": np.zeros_like(time),
        "strobe_en": step(time, LAST + 9.5e-9, False),
    }
    for name in ("pump_off", "pump_on", "lock", "strobe_en"):
        vectors[name] = np.clip(vectors[name], 0.0, VDD)
    return time, vectors


def test_known_run():
    time, vectors = waveforms()
    result = lor_post.figures(time, vectors, VDD)
    assert result["pump_off"] == pytest.approx(12.2e-9, abs=20e-12)
    assert result["lock_fall"] == pytest.approx(11e-9, abs=20e-12)
    assert result["lor"] == pytest.approx(9e-9, abs=20e-12)
    assert result["kick"] == pytest.approx(-0.08, abs=1e-3)
    assert result["vc_last"] == pytest.approx(0.70, abs=1e-6)
    assert result["droop"] == pytest.approx(10e-3, abs=0.2e-3)
    assert result["stop_error"] == pytest.approx(12e-12, abs=1e-12)
    assert result["strobe_close"] == pytest.approx(9.5e-9, abs=20e-12)
    assert result["tap16_after_stop"] == 4
    assert result["reason"] is None


def test_edges_after_stop_tell_the_harmonic():
    tap0 = FIRST + PERIOD * np.arange(COUNT)
    for periods, count in ((2, 3), (3, 4), (4, 5)):
        assert lor_post.edges_after_stop(tap0, tap0 + periods * PERIOD) == count
    # tap 16 early or late by 200 ps still counts as 3T
    assert lor_post.edges_after_stop(tap0, tap0 + 3 * PERIOD - 200e-12) == 4
    assert lor_post.edges_after_stop(tap0, tap0 + 3 * PERIOD + 200e-12) == 4


def test_edges_after_stop_without_edges_fails():
    tap0 = FIRST + PERIOD * np.arange(COUNT)
    with pytest.raises(lm.MeasureError):
        lor_post.edges_after_stop(tap0, np.array([]))
    with pytest.raises(lm.MeasureError):
        lor_post.edges_after_stop(np.array([]), tap0)


def test_run_at_2t_or_4t_gives_no_figure():
    for periods, count in ((2, 3), (4, 5)):
        time, vectors = waveforms(periods=periods)
        result = lor_post.figures(time, vectors, VDD)
        assert result["tap16_after_stop"] == count
        assert "not at 3T" in result["reason"]
        assert "pump_off" not in result and "droop" not in result


def test_pump_off_takes_the_later_side_in_both_orders():
    time, vectors = waveforms(up_off=13e-9, down_off=12e-9)
    assert lor_post.figures(time, vectors, VDD)["pump_off"] == pytest.approx(13e-9, abs=20e-12)
    time, vectors = waveforms(up_off=12e-9, down_off=13e-9)
    assert lor_post.figures(time, vectors, VDD)["pump_off"] == pytest.approx(13e-9, abs=20e-12)


def test_kick_and_error_keep_their_sign():
    time, vectors = waveforms(kick=0.03, error=-20e-12)
    result = lor_post.figures(time, vectors, VDD)
    assert result["kick"] == pytest.approx(0.03, abs=1e-3)
    assert result["stop_error"] == pytest.approx(-20e-12, abs=1e-12)


def test_droop_is_the_largest_distance_not_the_end():
    time = np.linspace(0.0, 3e-6, 3001)
    bump = 0.7 + 0.02 * np.sin(np.pi * time / 2e-6)
    assert lor_post.droop(time, bump, 0.0) == pytest.approx(0.02, abs=1e-4)
    rising = 0.7 + 0.01 * time / 1e-6
    assert lor_post.droop(time, rising, 0.0) == pytest.approx(0.02, abs=1e-4)


def test_droop_window_past_the_run_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(lm.MeasureError):
        lor_post.droop(time, np.zeros_like(time), 0.0)


def test_lock_low_at_the_stop_fails():
    time, vectors = waveforms()
    vectors["lock"] = np.zeros_like(time)
    with pytest.raises(lm.MeasureError):
        lor_post.figures(time, vectors, VDD)


def test_outside_the_window_at_the_stop_fails():
    for flag in ("early", "late"):
        time, vectors = waveforms()
        vectors[flag] = np.full_like(time, VDD)
        with pytest.raises(lm.MeasureError):
            lor_post.figures(time, vectors, VDD)


def test_chain_without_tap_16_edges_fails():
    time, vectors = waveforms()
    vectors["tap16"] = np.zeros_like(time)
    with pytest.raises(lm.MeasureError):
        lor_post.figures(time, vectors, VDD)


def test_pump_never_disabled_fails():
    time, vectors = waveforms()
    vectors["pump_off"] = np.clip(step(time, 14e-9, False), 0.0, VDD)
    with pytest.raises(lm.MeasureError):
        lor_post.figures(time, vectors, VDD)


def test_pump_disabled_before_the_stop_fails():
    time, vectors = waveforms()
    vectors["pump_off"] = np.full_like(time, VDD)
    with pytest.raises(lm.MeasureError):
        lor_post.figures(time, vectors, VDD)


def test_log_checks():
    lor_post.check_log(GOOD_LOG)
    with pytest.raises(lm.MeasureError):
        lor_post.check_log(lor_post.COMPILED + "\n")
    with pytest.raises(lm.MeasureError):
        lor_post.check_log("cosim: locked state deposited at 15.000 ns\n")
    with pytest.raises(lm.MeasureError):
        lor_post.check_log(GOOD_LOG + "Warning: mismatched XSPICE/co-simulator input counts\n")


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "lor_post.py")],
                          env=env, capture_output=True, text=True)


def write_run(folder, time, vectors, log=GOOD_LOG):
    (folder / "run.log").write_text(log)
    columns = []
    for name in lor_post.NAMES:
        columns += [time, vectors[name]]
    np.savetxt(folder / "lor.txt", np.column_stack(columns), fmt="%.12e")


def test_main_prints_the_figures(tmp_path):
    time, vectors = waveforms()
    write_run(tmp_path, time, vectors)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["pump_off_ns"]) == pytest.approx(12.2, abs=0.02)
    assert float(lines["lock_fall_ns"]) == pytest.approx(11.0, abs=0.02)
    assert float(lines["droop_mv"]) == pytest.approx(10.0, abs=0.2)


def test_main_at_2t_prints_no_row_figure(tmp_path):
    time, vectors = waveforms(periods=2)
    write_run(tmp_path, time, vectors)
    done = run_main(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "tap16_after_stop = 3" in done.stdout
    assert "not at 3T" in done.stdout
    for name in ("pump_off_ns", "lock_fall_ns", "droop_mv"):
        assert name not in done.stdout


def test_main_with_garbled_data_fails(tmp_path):
    time, vectors = waveforms()
    write_run(tmp_path, time, vectors)
    text = (tmp_path / "lor.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "lor.txt").write_text("\n".join(text) + "\n")
    assert run_main(tmp_path).returncode != 0


def test_main_without_data_fails(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    assert run_main(tmp_path).returncode != 0

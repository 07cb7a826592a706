import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import loop_post  # noqa: E402
import loopmeasure as lm  # noqa: E402

VDD = 1.8


def test_logged_takes_the_last_value():
    text = "step_time_ns = 10\nnoise\nstep_time_ns = 128.1\n"
    assert lm.logged(text, "step_time_ns") == pytest.approx(128.1)


def test_logged_missing_name_fails():
    with pytest.raises(lm.MeasureError):
        lm.logged("power_mw = 13\n", "step_time_ns")


def test_logged_garbled_value_fails():
    with pytest.raises(lm.MeasureError):
        lm.logged("step_time_ns = fast\n", "step_time_ns")


def test_level_reads_high_and_low():
    time = np.linspace(0, 10e-9, 1001)
    high = np.full_like(time, VDD)
    low = np.zeros_like(time)
    assert loop_post.levels_at(time, high, 9e-9, VDD) == 1
    assert loop_post.levels_at(time, low, 9e-9, VDD) == 0


def test_level_reads_the_window_before_the_instant():
    time = np.linspace(0, 10e-9, 1001)
    step = np.where(time < 5e-9, 0.0, VDD)
    assert loop_post.levels_at(time, step, 4.9e-9, VDD, span=2e-9) == 0
    assert loop_post.levels_at(time, step, 9.9e-9, VDD, span=2e-9) == 1


def test_level_between_the_rails_fails():
    time = np.linspace(0, 10e-9, 1001)
    middle = np.full_like(time, VDD / 2)
    with pytest.raises(lm.MeasureError):
        loop_post.levels_at(time, middle, 9e-9, VDD)


def test_level_with_no_samples_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(lm.MeasureError):
        loop_post.levels_at(time, np.zeros_like(time), 20e-9, VDD, span=1e-9)


def test_on_target_signature_is_the_lock_pattern():
    # bits 0 to 7 sample taps 0, 2, .., 14 on tap 11, bit 8 tap 9, at D = 3T/16
    period = 1250.0
    delay = 3 * period / 16
    bits = [int(((11 - 2 * k) * delay) % period < period / 2) for k in range(8)]
    bits.append(int((2 * delay) % period < period / 2))
    assert loop_post.ON_TARGET == bits



def locked_run(periods=60):
    """A settled run with taps, flags and the signature as in lock and the lock flag high."""
    time = np.linspace(0, periods * lm.PERIOD, periods * 50 + 1)
    vectors = {name: np.zeros_like(time) for name in loop_post.NAMES}
    for bit, level in enumerate(loop_post.ON_TARGET):
        vectors[f"sig{bit}"][:] = level * VDD
    vectors["vc"][:] = 0.8
    vectors["lock"][:] = VDD
    when = np.arange(4, periods) * lm.PERIOD + 0.3 * lm.PERIOD
    error = np.full(when.size, 2e-12)
    return time, vectors, when, error


STEP = 30 * lm.PERIOD


def test_run_with_the_flag_high_locks():
    time, vectors, when, error = locked_run()
    locked, before, after, flag = loop_post.lock_figures(time, vectors, when, error, STEP, VDD)
    assert (locked, flag) == (1, 1)
    assert before[1] == pytest.approx(2e-12)


def test_run_with_the_flag_low_is_not_locked():
    time, vectors, when, error = locked_run()
    vectors["lock"][:] = 0.0
    locked, before, after, flag = loop_post.lock_figures(time, vectors, when, error, STEP, VDD)
    assert (locked, flag) == (0, 0)
    assert before[0] == 1 and after[0] == 1


def test_flag_set_before_the_step_locks():
    time, vectors, when, error = locked_run()
    vectors["lock"][time < STEP - 2 * lm.PERIOD] = 0.0
    assert loop_post.lock_figures(time, vectors, when, error, STEP, VDD)[0] == 1


def test_flag_set_only_after_the_step_is_not_locked():
    time, vectors, when, error = locked_run()
    vectors["lock"][time < STEP + 2 * lm.PERIOD] = 0.0
    assert loop_post.lock_figures(time, vectors, when, error, STEP, VDD)[0] == 0


def test_flag_dropped_by_the_step_is_not_locked():
    time, vectors, when, error = locked_run()
    vectors["lock"][(time > STEP + 5 * lm.PERIOD) & (time < STEP + 6 * lm.PERIOD)] = 0.0
    assert loop_post.lock_figures(time, vectors, when, error, STEP, VDD)[0] == 0


def test_flag_does_not_cover_an_unsettled_error():
    time, vectors, when, error = locked_run()
    error = error + np.where(when > when[-5], 8e-12, 0.0)
    assert loop_post.lock_figures(time, vectors, when, error, STEP, VDD)[0] == 0


def test_flag_held_reads_a_drop_anywhere_in_the_window():
    time = np.linspace(0, 40e-9, 4001)
    flag = np.full_like(time, VDD)
    assert loop_post.flag_held(time, flag, 20e-9, 40e-9, VDD) == 1
    flag[(time > 30e-9) & (time < 30.2e-9)] = 0.0
    assert loop_post.flag_held(time, flag, 20e-9, 40e-9, VDD) == 0
    assert loop_post.flag_held(time, flag, 31e-9, 40e-9, VDD) == 1


def test_flag_window_with_no_samples_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(lm.MeasureError):
        loop_post.flag_held(time, np.full_like(time, VDD), 20e-9, 30e-9, VDD)


def test_log_of_a_compiled_logic_passes():
    loop_post.check_log("cosim: logic compiled\nstep_time_ns = 150\n")


@pytest.mark.parametrize("text", [
    "step_time_ns = 150\n",
    "cosim: logic compiled\nWarning: mismatched XSPICE/co-simulator input counts: 15/0.\n",
    "cosim: logic compiled\nError: time reversal (3.79e-08->3.78e-08) in Icarus Shim VPI!\n",
])
def test_log_without_the_logic_fails(text):
    with pytest.raises(lm.MeasureError):
        loop_post.check_log(text)


def test_run_written_without_the_lock_flag_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-9, 201)
    columns = []
    for _ in range(16):
        columns += [time, np.zeros_like(time)]
    np.savetxt(tmp_path / "loop.txt", np.column_stack(columns))
    (tmp_path / "run.log").write_text("cosim: logic compiled\nstep_time_ns = 10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(lm.MeasureError):
        loop_post.main()


def ramp_square(time, delay, rise=40e-12):
    phase = np.mod(time - delay, lm.PERIOD)
    return VDD * (np.clip(phase / rise, 0, 1) - np.clip((phase - lm.PERIOD / 2) / rise, 0, 1))


def write_square_run(folder, names, lag=2e-12, periods=60, late=0.0):
    """A run file with tap 16 lag after tap 0, the signature on target and Vc at 0.8 V; after the
    step at period 30 tap 16 is 100 ps early and settles back with a 3 ns time constant."""
    time = np.arange(0, periods * lm.PERIOD, 5e-12)
    step = 30 * lm.PERIOD
    shift = lag - np.where(time > step, 100e-12 * np.exp(-(time - step) / 3e-9), 0.0)
    waves = {name: np.zeros_like(time) for name in names}
    waves.update(tap0=ramp_square(time, 0.0), tap16=ramp_square(time, shift),
                 vc=np.full_like(time, 0.8), late=np.full_like(time, late))
    for bit, level in enumerate(loop_post.ON_TARGET):
        waves[f"sig{bit}"][:] = level * VDD
    if "lock" in waves:
        waves["lock"][:] = VDD
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(os.path.join(folder, "loop.txt"), np.column_stack(columns))


def test_stand_in_run_locks_without_a_lock_flag(tmp_path, monkeypatch, capsys):
    write_square_run(tmp_path, loop_post.STAND_IN_NAMES)
    (tmp_path / "run.log").write_text(f"step_time_ns = {30 * lm.PERIOD * 1e9}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    loop_post.main(stand_in=True)
    out = capsys.readouterr().out
    assert "locked = 1" in out
    assert "phase_error_signed_ps = 2" in out
    assert "lock_flag_ok" not in out
    # the same file read as a run with the logic lacks the logic's columns and log line
    with pytest.raises(lm.MeasureError):
        loop_post.main()


def test_stand_in_run_outside_the_window_is_not_locked(tmp_path, monkeypatch, capsys):
    write_square_run(tmp_path, loop_post.STAND_IN_NAMES, late=VDD)
    (tmp_path / "run.log").write_text(f"step_time_ns = {30 * lm.PERIOD * 1e9}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    loop_post.main(stand_in=True)
    out = capsys.readouterr().out
    assert "locked = 0" in out and "window_ok = 0" in out


def test_logic_run_with_the_flag_high_locks(tmp_path, monkeypatch, capsys):
    write_square_run(tmp_path, loop_post.NAMES)
    (tmp_path / "run.log").write_text(f"cosim: logic compiled\nstep_time_ns = {30 * lm.PERIOD * 1e9}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    loop_post.main()
    out = capsys.readouterr().out
    assert "locked = 1" in out and "lock_flag_ok = 1" in out


def test_unknown_argument_fails(tmp_path):
    import subprocess
    done = subprocess.run([sys.executable, os.path.join(os.path.dirname(loop_post.__file__), "loop_post.py"),
                           "--standin"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD)))
    assert done.returncode != 0 and "usage" in done.stderr

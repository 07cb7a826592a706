import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import run_time  # noqa: E402


def write_run(folder, start, end):
    os.makedirs(folder)
    for name, when in (("header.spice", start), ("deck.log", (start + end) / 2),
                       ("command.log", end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (when, when))


def test_span_is_first_to_last_file_in_minutes(tmp_path):
    write_run(tmp_path / "tt", 1000.0, 1000.0 + 90 * 60)
    assert run_time.span_minutes(str(tmp_path / "tt")) == pytest.approx(90.0)


def test_points_go_to_their_columns_and_samples_add(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "strobe" / "tt", 0.0, 600.0)
    write_run(spec / "strobe" / "ss_hot_temp_-40", 0.0, 120.0)
    write_run(spec / "strobe" / "ff_cold_temp_125", 0.0, 180.0)
    write_run(spec / "strobe" / "tt_sample_2", 0.0, 300.0)
    write_run(spec / "strobe" / "tt_sample_10", 0.0, 60.0)
    write_run(spec / "strobe" / "ss_hot", 0.0, 240.0)
    text = run_time.table([("", str(spec))], cpu_minutes=200.0)
    row = [line for line in text.splitlines() if line.startswith("| `strobe`")][0]
    assert row == ("| `strobe` | 10.0 | 4.0, 2.0 at -40 °C | 3.0 at 125 °C | 6.0 in 2 runs "
                   "| 25.0 |")
    assert "| all run folders |  |  |  |  | 25.0 |" in text
    assert "about 50 minutes on four cores and 100 on two" in text


def test_an_unknown_point_an_empty_run_or_a_missing_folder_fails(tmp_path):
    spec = tmp_path / "spec"
    write_run(spec / "loop" / "tt_hot", 0.0, 60.0)
    with pytest.raises(run_time.RunTimeError):
        run_time.bench_runs(str(spec))
    os.makedirs(tmp_path / "empty" / "loop" / "tt")
    with pytest.raises(run_time.RunTimeError):
        run_time.bench_runs(str(tmp_path / "empty"))
    with pytest.raises(run_time.RunTimeError):
        run_time.bench_runs(str(tmp_path / "none"))
    with pytest.raises(run_time.RunTimeError):
        run_time.table([("", str(tmp_path / "none"))])

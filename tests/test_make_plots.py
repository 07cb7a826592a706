import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plots"))
import make_plots as mp  # noqa: E402

LINES = [f"band {band}: vc 1.3 V {150 + 20 * band:.2f} ps, vc 0.9 V {180 + 20 * band:.2f} ps, "
         f"vc 0.5 V {210 + 20 * band:.2f} ps" for band in range(8)]


def write(tmp_path, lines):
    (tmp_path / "command.log").write_text("stage_delay_reach = 1\n" + "\n".join(lines) + "\n")
    return str(tmp_path)


def test_band_lines_give_each_band_its_curve_in_vc_order(tmp_path):
    curves = mp.band_curves(write(tmp_path, LINES))
    assert curves[0] == [(0.5, 210.0, True), (0.9, 180.0, True), (1.3, 150.0, True)]
    assert curves[7][0] == (0.5, 350.0, True)


def test_a_point_read_at_the_stages_or_not_read_is_kept_apart(tmp_path):
    lines = list(LINES)
    lines[3] = "band 3: vc 1.3 V not read, vc 0.9 V stages 241.50 ps, no taps, vc 0.5 V 270.00 ps"
    curves = mp.band_curves(write(tmp_path, lines))
    assert curves[3] == [(0.5, 270.0, True), (0.9, 241.5, False)]


def test_a_missing_or_garbled_band_line_fails(tmp_path):
    with pytest.raises(mp.PlotError):
        mp.band_curves(write(tmp_path, LINES[:7]))
    lines = list(LINES)
    lines[5] = "band 5: vc 1.3 V 250.00 ns, vc 0.9 V 280.00 ps"
    with pytest.raises(mp.PlotError):
        mp.band_curves(write(tmp_path, lines))
    with pytest.raises(OSError):
        mp.band_curves(str(tmp_path / "none"))

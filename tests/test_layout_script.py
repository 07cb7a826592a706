"""The layout script draws every cell in batch, and stops with an error on a drawing conflict."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "strobe_path.tcl")
CELLS = ("wiltap_interp", "wiltap_mux16", "wiltap_sbuf")


def draw(folder, script_text):
    """Run the script in batch Magic from folder, as make layout does; return the process."""
    os.makedirs(os.path.join(folder, "layout"))
    os.makedirs(os.path.join(folder, "build", "layout"))
    with open(os.path.join(folder, "layout", "strobe_path.tcl"), "w") as handle:
        handle.write(script_text)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "layout/strobe_path.tcl"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def script():
    with open(SCRIPT) as handle:
        return handle.read()


def test_every_cell_drawn_clean(tmp_path, script):
    result = draw(str(tmp_path), script)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        gds = tmp_path / "build" / "layout" / f"{cell}.gds"
        assert gds.stat().st_size > 10000
        assert f"{cell}: magic drc 0" in result.stdout


def test_overlapping_tracks_stop_the_script(tmp_path, script):
    # set_d1 moved onto the row of rise, whose track it overlaps
    broken = script.replace("a7 {clear_b rise_slave_keep_p rise}",
                            "a7 {clear_b rise_slave_keep_p rise set_d1}")
    assert broken != script
    broken = broken.replace(" rise_slave_keep_n set_d1 set_stack1", " rise_slave_keep_n set_stack1")
    result = draw(str(tmp_path), broken)
    assert result.returncode != 0
    assert "overlap on row a7" in result.stderr
    assert not (tmp_path / "build" / "layout" / "wiltap_sbuf.gds").exists()


def test_gate_pad_on_a_riser_stops_the_script(tmp_path, script):
    # the pulse nands' input reached on the side where their output runs through
    broken = script.replace("p [list p${dev}in 0.42 0.15] gate [list $input -1]",
                            "p [list p${dev}in 0.42 0.15] gate [list $input 1]")
    assert broken != script
    result = draw(str(tmp_path), broken)
    assert result.returncode != 0
    assert "meets the riser" in result.stderr


def test_missing_kit_stops_the_script(tmp_path, script):
    folder = str(tmp_path)
    os.makedirs(os.path.join(folder, "layout"))
    with open(os.path.join(folder, "layout", "strobe_path.tcl"), "w") as handle:
        handle.write(script)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null", "layout/strobe_path.tcl"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert not os.path.exists(os.path.join(folder, "build", "layout", "wiltap_interp.gds"))

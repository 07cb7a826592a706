import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import area  # noqa: E402

SMALL = os.path.join(ROOT, "tests", "cases", "area", "small.spice")


def small_rows(drawn=None):
    cells = area.read_netlists([SMALL])
    return {row["block"]: row for row in area.block_rows(cells, "small_top", None, drawn or {})}


def test_devices_are_counted_by_instance_through_the_levels():
    rows = small_rows()
    assert sorted(rows) == ["small_inv", "small_pair"]
    assert rows["small_inv"]["count"] == 3
    assert rows["small_pair"]["count"] == 2

    # nfet 1.9 x 0.75 and two pfets 2.9 x 0.75, eight times
    assert rows["small_inv"]["mos"] == pytest.approx(0.75)
    assert rows["small_inv"]["estimate"] == pytest.approx(8 * 5.775)
    assert rows["small_inv"]["area"] == pytest.approx(3 * 46.2)

    # mim 7.7 x 6.24 and resistor 1.65 x 14.2, at their footprints
    assert rows["small_pair"]["mim"] == pytest.approx(25.0)
    assert rows["small_pair"]["resistor"] == pytest.approx(3.5)
    assert rows["small_pair"]["area"] == pytest.approx(2 * (48.048 + 23.43))


def test_a_drawn_cell_takes_its_layout_and_gives_its_factor():
    rows = small_rows({"small_inv": 100.0})
    assert rows["small_inv"]["source"] == "layout"
    assert rows["small_inv"]["area"] == pytest.approx(300.0)
    assert rows["small_inv"]["factor"] == pytest.approx(100.0 / 5.775)
    assert rows["small_pair"]["source"] == "estimate"


@pytest.mark.parametrize("old, new", [
    ("w=1 l=0.15", "w=1 l=abc"),
    ("w=1 l=0.15", "w=1"),
    ("w=1 l=0.15", "w=1 l=0.15u"),
    ("w=1 l=0.15", "w=1 l=0"),
    ("sky130_fd_pr__nfet_01v8 w=1", "sky130_fd_pr__nfet_05v0 w=1"),
    ("xn y a vss vss", "mn y a vss vss"),
    ("m=2\n.ends small_inv", "m=2.5\n.ends small_inv"),
    (".ends small_inv", ""),
])
def test_a_garbled_netlist_fails(tmp_path, old, new):
    with open(SMALL) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(area.AreaError):
        area.block_rows(area.read_netlists([str(path)]), "small_top", None, {})


def test_a_missing_cell_or_standard_cell_size_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.block_rows(area.read_netlists([SMALL]), "no_top", None, {})
    path = tmp_path / "cells.spice"
    path.write_text(".subckt top a y vdd vss\n"
                    "xbuf a vss vss vdd vdd y sky130_fd_sc_hd__buf_2\n.ends top\n")
    with pytest.raises(area.AreaError):
        area.block_rows(area.read_netlists([str(path)]), "top", None, {})
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__buf_2\n  SIZE 1.840 BY 2.720 ;\nEND sky130_fd_sc_hd__buf_2\n")
    sizes = area.standard_cell_areas(str(lef))
    rows = area.block_rows(area.read_netlists([str(path)]), "top", sizes, {})
    assert rows[0]["area"] == pytest.approx(1.84 * 2.72)
    lef.write_text("MACRO sky130_fd_sc_hd__buf_2\n  SIZE 1.840 2.720 ;\n")
    with pytest.raises(area.AreaError):
        area.standard_cell_areas(str(lef))

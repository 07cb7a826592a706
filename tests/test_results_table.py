import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import results_table as rt  # noqa: E402


def test_worst_of_a_lone_min_or_max_in_both_orders():
    assert rt.worst({"min": 16}, [20.0, 15.0]) == 15.0
    assert rt.worst({"min": 16}, [15.0, 20.0]) == 15.0
    assert rt.worst({"max": 62}, [49.8, 63.0]) == 63.0
    assert rt.worst({"max": 62}, [63.0, 49.8]) == 63.0


def test_worst_of_a_band_is_nearest_its_edge_or_outside():
    spec = {"min": 30, "max": 60}
    assert rt.worst(spec, [37.5, 57.0]) == 57.0
    assert rt.worst(spec, [57.0, 17.4]) == 17.4


def test_samples_of_a_corner_share_a_cell(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nr,tt sample 1,2,ps,schematic\n"
                    "r,tt sample 2,3,ps,schematic\nr,tt,1,ps,schematic\n")
    assert rt.read_values(str(path)) == {"r": {"tt samples": [2.0, 3.0], "tt": [1.0]}}


def test_a_garbled_or_missing_input_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nr,tt,abc\n")
    with pytest.raises(rt.TableError):
        rt.read_values(str(path))
    path.write_text("name,value\nr,1\n")
    with pytest.raises(rt.TableError):
        rt.read_values(str(path))
    with pytest.raises(OSError):
        rt.read_values(str(tmp_path / "none.csv"))


def test_each_row_names_its_source_and_an_unknown_bench_fails():
    assert rt.source_of({"name": "s", "figure": "strobe.spacing_min_ps"}) == \
        "schematic chain, strobe path extracted"
    assert rt.source_of({"name": "p", "figure": "strobe_path.spacing_error_ps"}) == "extracted layout"
    assert rt.source_of({"name": "a", "figure": "loop.agreement_pct"}) == "model against schematic"
    assert rt.source_of({"name": "l", "figure": "loop.locked"}) == "schematic, strobe path extracted at tt"
    with pytest.raises(rt.TableError):
        rt.source_of({"name": "x", "figure": "nobench.value"})
    with pytest.raises(rt.TableError):
        rt.source_of({"name": "y"})

import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import rj_bench as rb  # noqa: E402

PERIOD = rb.PERIOD


def pwl_points(text):
    fields = text.split()
    times = [float(field[:-1]) * 1e-12 for field in fields[0::2]]
    return np.array(times), np.array([float(field) for field in fields[1::2]])


def test_kick_carries_its_charge_centred_on_its_time():
    times, currents = pwl_points(rb.kick_pwl([(1e-9, 0.1e-15), (2.5e-9, -0.3e-15)], 1.0))
    first = times < 2e-9
    assert np.trapezoid(currents[first], times[first]) == pytest.approx(0.1e-15, rel=1e-6)
    assert np.trapezoid(currents[~first], times[~first]) == pytest.approx(-0.3e-15, rel=1e-6)
    peak = times[first][currents[first] > 0]
    assert np.mean(peak) == pytest.approx(1e-9, abs=1e-15)
    _, silent = pwl_points(rb.kick_pwl([(1e-9, 0.1e-15)], 0.0))
    assert not np.any(silent)
    with pytest.raises(rb.lm.MeasureError):
        rb.kick_pwl([(1e-9, 1e-16), (1.005e-9, 1e-16)], 1.0)


CELL = """.subckt cell in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn out in stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xe stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xo far en out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xg far out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xq quiet en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw out vss 2f
.ends cell
"""


def test_kicked_cell_is_written_silent_with_its_alters():
    text, alters = rb.kicked_cell(CELL, "cell", {"out": [(1e-9, 1e-16)]}, "cell_kick", "xa.xb")
    assert text.splitlines()[0] == ".subckt cell_kick in out vdd vss"
    source = [line for line in text.splitlines() if line.startswith("ikick_out")]
    assert len(source) == 1 and source[0].startswith("ikick_out vss out pwl(")
    assert not np.any(pwl_points(source[0].split("pwl(")[1].rstrip(")"))[1])
    assert alters[0].startswith("alter @i.xa.xb.ikick_out[pwl] = [ ")
    assert np.any(pwl_points(alters[0].split("[ ")[1].rstrip(" ]"))[1])
    with pytest.raises(rb.lm.MeasureError):
        rb.kicked_cell(CELL, "cell", {"nowhere": [(1e-9, 1e-16)]}, "cell_kick", "xa")


def test_block_devices_resolve_stacks_and_drop_the_rest():
    block = rb.Block("test", "cell", "xt", {}, ["out"], {"*": 1e-16}, 3,
                     proxies={"stack": "out"})
    found = {device["name"]: device["ends"] for device in rb.block_devices(CELL, block)}
    assert found == {"xp": ["out", None], "xn": ["out", None], "xe": ["out", None],
                     "xo": [None, "out"]}
    with pytest.raises(rb.lm.MeasureError):
        rb.block_devices(CELL, rb.Block("test", "cell", "xt", {}, ["nowhere"], {"*": 1e-16}, 3))


def test_section_copy_swaps_and_drops_instances():
    text = rb.section_text("rj_section", {"xs1": "kicked", "xl0": None}, ["ibias vss vbn 0"])
    lines = text.splitlines()
    assert lines[0].startswith(".subckt rj_section ref vcf")
    assert any(line.startswith("xs1 ") and line.endswith(" kicked") for line in lines)
    assert not any(line.startswith("xl0 ") for line in lines)
    assert lines[-2:] == ["ibias vss vbn 0", ".ends rj_section"]
    with pytest.raises(rb.lm.MeasureError):
        rb.section_text("rj_section", {"xs9": "kicked"})


def test_period_shifts_follow_the_anchor_period():
    free = 0.8e-9 + np.arange(12) * PERIOD
    kicked = free.copy()
    kicked[9] += 2e-12
    kicked[10] -= 1e-12
    shifts = rb.period_shifts(free, kicked, free[7], [8, 9, 10, 11], 7)
    assert shifts[8] == pytest.approx(0.0, abs=1e-18)
    assert shifts[9] == pytest.approx(2e-12)
    assert shifts[10] == pytest.approx(-1e-12)
    with pytest.raises(rb.lm.MeasureError):
        rb.period_shifts(free, np.delete(kicked, 9), free[7], [9], 7)


def test_first_crossing_after_a_time():
    found = np.array([1e-9, 2e-9, 3e-9])
    assert rb.first_after(found, 1.5e-9, "test") == 2e-9
    with pytest.raises(rb.lm.MeasureError):
        rb.first_after(found, 3.5e-9, "test")


def test_plan_places_kicks_period_by_period():
    plan = rb.Plan(8)
    plan.period((rb.STAGE, "outp", 5e-9, 1e-16))
    plan.period()
    later = plan.period((rb.STAGE, "outp", 5.1e-9, 2e-16), (rb.CONVERTER, "o", 4.9e-9, 1e-16))
    assert later == 10 and plan.stop_period == 11
    kicks = plan.kicks(7)
    assert np.array(kicks["stage"]["outp"]) == pytest.approx(
        np.array([(5e-9 + PERIOD, 1e-16), (5.1e-9 + 3 * PERIOD, 2e-16)]))
    assert np.array(kicks["converter"]["o"]) == pytest.approx(np.array([(4.9e-9 + 3 * PERIOD, 1e-16)]))


def fake_section():
    phases = {node: 1e-9 + np.array([-400e-12, -200e-12, 0.0]) for node in rb.STAGE.nodes}
    stage = {}
    for number, node in enumerate(rb.STAGE.nodes):
        rise = np.array([1.0, 2.0, 3.0]) * (number + 1)
        fall = -0.5 * rise
        stage[node] = {kind: {depth: (rise * (depth + 1), fall * (depth + 1)) for depth in range(3)}
                       for kind in ("white", "slow")}
    return {"phases": phases, "stage": stage, "decay": 0.5, "anchor": 1e-9}


def test_stage_node_takes_its_mirror_for_the_other_half():
    section = fake_section()
    times, values = rb.stage_node_samples(section, "midn", "white", 0)
    mirror = section["stage"]["midp"]["white"][0]
    assert times[3:] == pytest.approx(section["phases"]["midp"] + PERIOD / 2)
    assert values[:3] == pytest.approx(section["stage"]["midn"]["white"][0][0])
    assert values[3:] == pytest.approx(mirror[1])
    _, far = rb.stage_node_samples(section, "midn", "slow", 3)
    rise, fall = section["stage"]["midn"]["slow"][2]
    assert far[:3] == pytest.approx((rise + fall) / 2 + (rise - fall) / 2 * 0.5)


def test_noise_decks_leave_klu():
    deck = rb.fixture_deck("header.spice", [("sky130_fd_pr__nfet_01v8", ["w=1", "l=0.15"],
                                             [1.0, 0.9, 0.0, 0.0])])
    lines = deck.splitlines()
    assert lines.index(".options sparse") > lines.index(".include header.spice")
    assert "option" in lines and "set sqrnoise" in lines
    assert "hf0 fo0 0 vf0n0 1" in lines


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(rb.lm.MeasureError):
        rb.Run(str(tmp_path), "absent.txt", ["tp0"])
    (tmp_path / "garbled.txt").write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 nan\n")
    with pytest.raises(rb.lm.MeasureError):
        rb.Run(str(tmp_path), "garbled.txt", ["tp0", "tp1"])
    (tmp_path / "fixture.raw").write_text("Title: rj\nNo. Variables: 1\nNo. Points: 1\n")
    with pytest.raises(rb.lm.MeasureError):
        rb.noise_table(str(tmp_path), "fixture.raw", 1)

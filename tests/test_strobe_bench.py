import os
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import strobe_bench  # noqa: E402

sm = strobe_bench.sm
PHASES = [(300e-12 + tap * 3 * sm.PERIOD / 16) % sm.PERIOD for tap in range(16)]


@pytest.mark.parametrize("corner, temperature, seed, down, reset, sample", [
    ("tt", 27, "", True, False, False),
    ("tt", -40, "", False, False, False),
    ("tt", 125, "", False, False, False),
    ("ss_hot", 125, "", True, False, False),
    ("ss_hot", -40, "", True, False, False),
    ("ff_cold", -40, "", True, True, False),
    ("ff_cold", 125, "", True, False, False),
    ("tt", 27, "3", False, False, True),
])
def test_plan_of_each_run(corner, temperature, seed, down, reset, sample):
    segments = strobe_bench.plan(corner, temperature, seed)
    assert segments == {"sample": sample, "down": down, "reset": reset}


@pytest.mark.parametrize("seed", [None, "x", "-1", "0"])
def test_a_seed_that_tells_nothing_fails(seed):
    with pytest.raises(sm.MeasureError, match="SIGNOFF_SEED"):
        strobe_bench.plan("tt", 27, seed)


def test_an_unknown_corner_fails():
    with pytest.raises(sm.MeasureError, match="nokit_corner"):
        strobe_bench.plan("nokit_corner", 27, "")


def test_the_upward_walk_reads_every_code_and_comes_back_to_zero():
    schedule, stop = strobe_bench.schedule_for({"down": False, "reset": False}, PHASES)
    codes = [read["code"] for read in schedule.reads]
    assert codes == list(range(1, 32)) + [0]
    assert len(schedule.changes) == 64
    assert stop == pytest.approx(schedule.at(strobe_bench.WALK_PERIOD + 64 + strobe_bench.END_PERIODS))
    # one leg change a period
    periods = [round((when - strobe_bench.FIRST_EDGE - sm.SELECT_AFTER_RISE - PHASES[tap]) / sm.PERIOD)
               for when, _, tap, _ in schedule.changes]
    assert periods == list(range(strobe_bench.WALK_PERIOD, strobe_bench.WALK_PERIOD + 64))


def test_the_reset_case_closes_jumps_and_opens_in_order():
    schedule, _ = strobe_bench.schedule_for({"down": True, "reset": True}, PHASES)
    assert schedule.code == 15
    states = [on for _, on in schedule.gate]
    assert states == [True] + [False, True] * 11
    closes = [when for when, on in schedule.gate if not on]
    opens = [when for when, on in schedule.gate if on][1:]
    for close, reopen in zip(closes, opens):
        inside = [change for change in schedule.changes if close < change[0] < reopen]
        assert inside, "the jumps fall while the gate is closed"
        assert min(change[0] for change in inside) == pytest.approx(close + 2 * sm.PERIOD)
        assert reopen - close == pytest.approx(5 * sm.PERIOD)


def test_the_deck_takes_its_lock_point_and_refuses_a_template_without_one(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("title\n.param startvc = 0.9\n.param startbit0 = 0\n.param startbit1 = 0\n"
                    ".param startbit2 = 0\n$STROBE_PATH\n.end\n")
    deck = strobe_bench.bench_deck(str(good), "h.spice", "n.spice", 5, 0.71234, "xpath")
    assert ".param startvc = 0.7123" in deck
    assert ".param startbit0 = 1" in deck and ".param startbit1 = 0" in deck
    assert ".param startbit2 = 1" in deck
    assert deck.splitlines()[:3] == ["title", ".include h.spice", ".include n.spice"]
    bad = tmp_path / "bad.sp"
    bad.write_text("title\n.param startvc = 0.9\n$STROBE_PATH\n")
    with pytest.raises(sm.MeasureError, match="startbit0"):
        strobe_bench.bench_deck(str(bad), "h.spice", "n.spice", 5, 0.7, "xpath")
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(sm.MeasureError, match="empty"):
        strobe_bench.bench_deck(str(empty), "h.spice", "n.spice", 5, 0.7, "xpath")


def test_a_log_without_its_analysis_time_fails():
    assert strobe_bench.spice_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(sm.MeasureError, match="analysis time"):
        strobe_bench.spice_seconds("nothing here\n")

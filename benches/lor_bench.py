#!/usr/bin/env python3
"""Loss-of-reference bench: a stage check at the run's temperature picks the start band and Vc,
then the whole DLL runs from lock through the reference's stop and the 2 us after it."""

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import decks  # noqa: E402
import fit  # noqa: E402
import fitting as ft  # noqa: E402
import lor_post  # noqa: E402

lm = ft.lm

BANDS = 8
TARGET_PS = ft.TARGET_PS

# The search reads every band at 0.8 V, so the band it picks locks below 0.8 V and the run
# stops away from the 0.9 V preset, whose divider would otherwise hide a leak on C1.
SEARCH_VC = 0.8

# each point settles from its own operating point, read at the seventh period
CHECK_LAUNCH = (8.0e-9, 9.25e-9)
CHECK_STOP = "10.5n"
SLOW_SIDE = ((0.6, 0.7), 0.6)
FAST_SIDE = ((0.9, 1.05), 1.05)
FASTEST_BAND_SIDE = ((1.05, 1.3), 1.3)
SLOWEST_BAND_SIDE = ((0.5, 0.65), 0.5)


class NoEdges(Exception):
    pass


class StageCheck:
    """Stage delays of the loaded five-stage deck, by band and vc, each run once."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.delays = {}
        self.decks = 0

    def deck(self, points):
        """The model's loaded five-stage section, each point held at its vc from its own
        operating point."""
        lines = [decks.stage_circuit("dc 0.9"), ".control", "set num_threads=1"]
        for band, vc in points:
            lines += [f"alter vband{bit} = {self.vdd if band >> bit & 1 else 0}"
                      for bit in range(3)]
            lines += [f"alter vvc = {vc}", f"tran 20p {CHECK_STOP}",
                      f"wrdata {self.file(band, vc)} v(tp1) v(tp2) v(tp3)", "destroy all"]
        return decks.top("stage check at the run's temperature", self.header, self.netlist,
                         "\n".join(lines + [".endc"]))

    @staticmethod
    def file(band, vc):
        return f"check_b{band}_{vc * 1000:.0f}mv.txt"

    def measure(self, points):
        """Stage delay in ps at every (band, vc), running those not yet known in one deck."""
        missing = [point for point in points if point not in self.delays]
        if missing:
            self.decks += 1
            fit.ngspice(self.folder, f"check{self.decks}", self.deck(missing))
            for band, vc in missing:
                time, waves = lm.read_wrdata(os.path.join(self.folder, self.file(band, vc)),
                                             ["tap1", "tap2", "tap3"])
                taps = [waves["tap1"], waves["tap2"], waves["tap3"]]
                try:
                    delay = ft.stage_delay(time, taps, self.vdd / 2, *CHECK_LAUNCH) * 1e12
                except ft.MeasureError as problem:
                    raise NoEdges(f"stage check band {band} at {vc:.2f} V: {problem}") from None
                self.delays[(band, vc)] = delay
                print(f"stage check band {band} at {vc:.2f} V: {delay:.2f} ps")
        return [self.delays[point] for point in points]


def slowest_short(delay_at, target=TARGET_PS, bands=BANDS):
    """Slowest band whose delay is under target, as the logic's search picks; -1 if none.

    Bands are taken to slow down in order, so a binary search from band 4 finds it.
    """
    short, long_ = -1, bands
    while long_ - short > 1:
        trial = (short + long_ + 1) // 2
        if delay_at(trial) < target:
            short = trial
        else:
            long_ = trial
    return short


def band_lock(measure, band, side, target=TARGET_PS):
    """Lock vc of one band on one side of SEARCH_VC from a three-point fit, or None."""
    points, end = side
    vcs = sorted(points + (SEARCH_VC,))
    delays = measure([(band, vc) for vc in vcs])
    low, high = min(end, SEARCH_VC), max(end, SEARCH_VC)
    return ft.lock_point(ft.fit_band(vcs, delays), target, low, high)


def start_point(measure, target=TARGET_PS):
    """Start band and vc, or None with the reason and the nearest reach in ps.

    measure takes (band, vc) pairs and returns their stage delays in ps.
    """
    short = slowest_short(lambda band: measure([(band, SEARCH_VC)])[0], target)
    if short < 0:
        tries = [(0, FASTEST_BAND_SIDE)]
    elif short == BANDS - 1:
        tries = [(short, SLOWEST_BAND_SIDE)]
    else:
        tries = [(short, SLOW_SIDE), (short + 1, FAST_SIDE)]

    reaches = []
    for band, side in tries:
        vc = band_lock(measure, band, side, target)
        if vc is not None:
            return band, vc, None, None
        end = side[1]
        reaches.append((abs(measure([(band, end)])[0] - target), band, end))

    _, band, end = min(reaches)
    reach = measure([(band, end)])[0]
    if short < 0:
        reason = f"no band reaches {target:.3f} ps: band 0, the fastest, reads {reach:.1f} ps at {end} V"
    elif short == BANDS - 1:
        reason = (f"no band reaches {target:.3f} ps: band {BANDS - 1}, the slowest, reads "
                  f"{reach:.1f} ps at {end} V")
    else:
        reason = (f"bands {short} and {short + 1} have no lock point from {SLOW_SIDE[1]} to "
                  f"{FAST_SIDE[1]} V; band {band} reads {reach:.1f} ps at {end} V")
    return None, None, reason, reach


def lock_point(folder, header, netlist, vdd):
    """Stage check, band and vc of lock at the run's temperature, printed; a bench that needs the
    lock point gives no figure without one."""
    check = StageCheck(folder, header, netlist, vdd)
    try:
        band, vc, reason, reach = start_point(check.measure)
    except NoEdges as problem:
        raise ft.MeasureError(f"no lock point, so no figure: the chain gives no tap edges ({problem})")
    print(f"stage_check_decks = {check.decks}")
    if band is None:
        print(f"lock_reach_ps = {reach:.5g}")
        raise ft.MeasureError(f"no lock point, so no figure: {reason}")
    print(f"lock_band = {band}")
    print(f"lock_vc_v = {vc:.4g}")
    return check, band, vc


def lor_deck(path, header, netlist, band, vc, dll):
    """benches/lor.sp with the corner's header and cells, the DLL file dll in place of the whole
    wiltap_dll (the run leaves out the strobe path, which bears on no lor figure), its paths and
    its start written in."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ft.MeasureError(f"{path} is empty")
    lines = ft.lm.deck_without_strobe_path(lines, dll, path)
    text = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    for name, value in (("startband", str(band)), ("startvc", f"{vc:.4f}")):
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise ft.MeasureError(f"{path} holds {count} lines '.param {name} = ...', not one")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", text]) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # start from the run's own stage check
    check = StageCheck(folder, header, netlist, vdd)
    try:
        band, vc, reason, reach = start_point(check.measure)
    except NoEdges as problem:
        print(f"lor_bench: no lor run, so no row figure: the chain gives no tap edges ({problem})")
        print_cpu()
        return
    print(f"stage_check_decks = {check.decks}")
    if band is None:
        print(f"start_reach_ps = {reach:.5g}")
        print(f"lor_bench: no lor run, so no row figure: {reason}")
        print_cpu()
        return
    print(f"start_band = {band}")
    print(f"start_vc_v = {vc:.4g}")

    # whole DLL from lock
    dll = ft.lm.write_dll_without_strobe_path(ROOT, os.path.join(folder, "lor_dll.spice"),
                                              "lor bench")
    deck = lor_deck(os.path.join(HERE, "lor.sp"), header, netlist, band, vc, dll)
    fit.ngspice(folder, "run", deck)
    for line in lor_post.report(folder, vdd):
        print(line)
    print_cpu()


def print_cpu():
    """CPU time of every deck the bench ran, check and run together."""
    print(f"bench_cpu_min = {lm.cpu_minutes():.3g}")


if __name__ == "__main__":
    lm.run_post(main, "lor_bench", failures=(fit.BenchError,))

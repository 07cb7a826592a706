#!/usr/bin/env python3
"""The delay-line bench: stage delay of the loaded chain against band and control voltage, and
the supply sensitivity of tap 16 in the band of lock (doc/notes/delay_line_sweep.rst)."""

import os
import string
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import loopmeasure as lm  # noqa: E402

PERIOD = lm.PERIOD
TARGET = PERIOD * lm.LAG_PERIODS / 16  # 234.375 ps, the stage delay at lock
HARMONIC_LOW = PERIOD * 2 / 16          # 156.25 ps, two periods on the line
HARMONIC_HIGH = PERIOD * 4 / 16         # 312.5 ps, four periods on the line
BANDS = 8
POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)
PRESET = 0.9
STAGES = 16
OUTPUTS = 4                 # stage outputs c0 to c3; c1 to c3 give the gaps of stages 2 and 3
TAPS = 4
NAMES = ["ref"] + [f"tap{k}" for k in range(TAPS)] + [f"out{k}" for k in range(OUTPUTS)]

# the chain starts at rest, so the read waits out the first wavefronts; the slowest points
# (band 7 at 0.5 V at ss_hot, 367 ps a stage) still drop a converter pulse near 7.5 ns
TIME_STEP = 20e-12
SWEEP_READ = 7.5e-9
SWEEP_STOP = 10.5e-9
STEP_AT = 8.5e-9
STEP_RISE = 0.1e-9
STEP_MV = 20.0
SUPPLY_BEFORE = STEP_AT - 2.75 * PERIOD
SUPPLY_AFTER = STEP_AT + 4.0e-9
SUPPLY_STOP = SUPPLY_AFTER + 3.0e-9
TWIN_SPREAD = 0.05e-12
MAX_GAP = PERIOD / 2
def band_bits(band, vdd):
    return [vdd if band >> bit & 1 else 0.0 for bit in range(3)]


def point_file(kind, band, vc):
    return f"{kind}_b{band}_vc{vc:.1f}.txt"


def probes():
    vectors = ["v(ref)"] + [f"v(tp{k})" for k in range(TAPS)]
    vectors += [f"v(xsec.c{k}p)-v(xsec.c{k}n)" for k in range(OUTPUTS)]
    return " ".join(vectors)


def step_source(millivolts):
    return (f"alter @vstep[pulse] = [ 0 {millivolts * 1e-3:.4f} {STEP_AT * 1e9:.3f}n "
            f"{STEP_RISE * 1e12:.0f}p {STEP_RISE * 1e12:.0f}p 1 2 ]")


def control(runs, vdd, stop):
    """A control block that runs every (kind, band, vc) of runs from its own operating point;
    only the kind "stepped" sees the step of vdd."""
    lines = [".control", "set num_threads=1"]
    for kind, band, vc in runs:
        for bit, level in enumerate(band_bits(band, vdd)):
            lines.append(f"alter vband{bit} = {level}")
        lines += [step_source(STEP_MV if kind == "stepped" else 0.0), f"alter vvc = {vc}",
                  f"tran {TIME_STEP * 1e12:.0f}p {stop * 1e9:.3f}n",
                  f"wrdata {point_file(kind, band, vc)} {probes()}", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def deck(template, header, netlist, control_block):
    return string.Template(template).substitute(
        SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=ROOT, CONTROL=control_block)


def ngspice(folder, name, text):
    lm.run_ngspice(folder, name, text)


def following(edges, after, what):
    later = edges[edges > after]
    if later.size == 0:
        raise lm.MeasureError(f"{what} has no edge after {after * 1e9:.3f} ns")
    return later[0]


def wavefront(outputs, start, rising):
    """Crossings of one wavefront down the stage outputs, the first at output 0 after start."""
    side = 0 if rising else 1
    here = following(outputs[0][side], start, "stage output 0")
    times = [here]
    for k in range(1, OUTPUTS):
        later = following(outputs[k][side], here, f"stage output {k}")
        if later - here > MAX_GAP:
            gap = (later - here) * 1e12
            raise lm.MeasureError(f"stage outputs {k - 1} and {k} are {gap:.0f} ps apart at "
                                  f"{here * 1e9:.3f} ns: an edge is missing")
        times.append(later)
        here = later
    return np.array(times)


def read_at(ref, taps, outputs, read_from, check_taps=True):
    """Stage delay and the lag of tap 0 behind the reference, from the wavefront of the first
    reference edge after read_from and the falling wavefront that follows it; without
    check_taps the stage delay alone."""
    rise_ref, fall_ref = ref
    start = following(rise_ref, read_from, "the reference")
    rising = wavefront(outputs, start, True)
    falling = wavefront(outputs, following(fall_ref, start, "the reference"), False)
    stage = float(np.mean(np.concatenate((np.diff(rising)[1:], np.diff(falling)[1:]))))
    if not check_taps:
        return stage, None
    try:
        for k, edges in enumerate(taps):
            edge = following(edges, rising[k], f"tap {k}")
            if edge - rising[k] > MAX_GAP:
                raise lm.MeasureError(f"tap {k} gives no edge within half a period of its stage"
                                      f" at {rising[k] * 1e9:.3f} ns")
    except lm.MeasureError as problem:
        raise TapsLost(str(problem), stage) from None
    lag = following(taps[0], start, "tap 0") - start
    return stage, float(lag)


def crossings(time, waves, vdd):
    """Rising and falling reference edges, rising tap edges, and both crossings of every stage
    output through zero."""
    ref = (lm.edges(time, waves["ref"], vdd / 2, spacing=300e-12),
           lm.edges(time, waves["ref"], vdd / 2, rising=False, spacing=300e-12))
    taps = [lm.edges(time, waves[f"tap{k}"], vdd / 2, spacing=300e-12) for k in range(TAPS)]
    outputs = [(lm.edges(time, waves[f"out{k}"], 0.0, spacing=300e-12),
                lm.edges(time, waves[f"out{k}"], 0.0, rising=False, spacing=300e-12))
               for k in range(OUTPUTS)]
    return ref, taps, outputs


def load(path, stop, vdd):
    time, waves = lm.read_wrdata(path, NAMES)
    if time[-1] < stop - 1e-12:
        raise lm.MeasureError(f"{path} ends at {time[-1] * 1e9:.2f} ns")
    return crossings(time, waves, vdd)


def read_sweep_point(path, vdd):
    """Stage delay at the read and its change from the read one period earlier, whose taps
    are not read."""
    found = load(path, SWEEP_STOP, vdd)
    stage, _ = read_at(*found, SWEEP_READ)
    earlier, _ = read_at(*found, SWEEP_READ - PERIOD, check_taps=False)
    return stage, abs(stage - earlier)


def read_supply_point(held_path, stepped_path, vdd):
    """Change of the delay from the reference to tap 16 that the step of vdd makes, per mV,
    from two runs alike but for the step, read at the same wavefront after it."""
    held, stepped = load(held_path, SUPPLY_STOP, vdd), load(stepped_path, SUPPLY_STOP, vdd)

    def total(found, read_from):
        stage, lag = read_at(*found, read_from)
        return lag + STAGES * stage

    twins = total(stepped, SUPPLY_BEFORE) - total(held, SUPPLY_BEFORE)
    if abs(twins) > TWIN_SPREAD:
        raise lm.MeasureError(f"the held and stepped runs differ by {twins * 1e12:.3f} ps before "
                              "the step")
    return (total(stepped, SUPPLY_AFTER) - total(held, SUPPLY_AFTER)) / STEP_MV


class TapsLost(lm.MeasureError):
    """The stages propagate but a tap converter gives no edge; stage holds their delay."""

    def __init__(self, message, stage):
        super().__init__(message)
        self.stage = stage


def band_curve(table, band):
    vcs = np.array(sorted(POINTS))
    return vcs, np.array([table[band, vc] for vc in vcs])


def lock_point(table, band):
    """Vc where the band's stage delay crosses the target, by linear interpolation between the
    two points around it, and the index of the lower point."""
    vcs, delays = band_curve(table, band)
    for k in range(len(vcs) - 1):
        low, high = sorted((delays[k], delays[k + 1]))
        if low <= TARGET <= high and delays[k] != delays[k + 1]:
            share = (TARGET - delays[k]) / (delays[k + 1] - delays[k])
            return float(vcs[k] + share * (vcs[k + 1] - vcs[k])), k
    raise lm.MeasureError(f"band {band} does not reach {TARGET * 1e12:.3f} ps between "
                          f"{vcs[0]} and {vcs[-1]} V")


def slopes(table, band):
    """Fall of the stage delay per volt over each interval of the band's curve."""
    vcs, delays = band_curve(table, band)
    return -np.diff(delays) / np.diff(vcs)


def figures(table):
    """The figures of the delay_line rows from the stage delay of every point."""
    shortest = [min(table[band, vc] for vc in POINTS) for band in range(BANDS)]
    longest = [max(table[band, vc] for vc in POINTS) for band in range(BANDS)]
    preset = [table[band, PRESET] for band in range(BANDS)]

    reach = [min(TARGET - low, high - TARGET) for low, high in zip(shortest, longest)]
    best = max(range(BANDS), key=lambda band: reach[band])
    reaching = [band for band in range(BANDS) if reach[band] >= 0]
    if reaching:
        clear = min(min(shortest[band] - HARMONIC_LOW, HARMONIC_HIGH - longest[band])
                    for band in reaching)
    else:
        clear = -1e-9
    overlap = min(longest[band] - shortest[band + 1] for band in range(BANDS - 1))
    ratio = max(max(preset[band + 1] / preset[band], preset[band] / preset[band + 1])
                for band in range(BANDS - 1))
    slope = slopes(table, best)
    return {
        "target_margin_ps": reach[best] * 1e12,
        "target_band": best,
        "band_overlap_ps": overlap * 1e12,
        "harmonic_clear_ps": clear * 1e12,
        "preset_ratio_max": ratio,
        "slope_min_ps_per_v": float(np.min(slope)) * 1e12,
        "slope_max_ps_per_v": float(np.max(slope)) * 1e12,
    }


def supply_figures(table, band, sensitivity):
    """Vc of lock in the band and the supply sensitivity interpolated to it; sensitivity holds
    the two points around the target."""
    vc, index = lock_point(table, band)
    vcs = sorted(POINTS)
    low, high = vcs[index], vcs[index + 1]
    share = (vc - low) / (high - low)
    per_mv = sensitivity[low] + share * (sensitivity[high] - sensitivity[low])
    return {
        "lock_band": band,
        "lock_vc": vc,
        "supply_ps_per_mv": abs(per_mv) * 1e12,
        "supply_signed_ps_per_mv": per_mv * 1e12,
    }


def band_lines(table, failed, stages_only):
    """One line a band; a point whose taps gave no edge shows the delay of its stages."""
    for band in range(BANDS):
        cells = []
        for vc in sorted(POINTS, reverse=True):
            if (band, vc) in table:
                cells.append(f"vc {vc} V {table[band, vc] * 1e12:.2f} ps")
            elif (band, vc) in stages_only:
                cells.append(f"vc {vc} V stages {stages_only[band, vc] * 1e12:.2f} ps, no taps")
            else:
                cells.append(f"vc {vc} V not read")
        print(f"band {band}: " + ", ".join(cells))
    for (band, vc), problem in sorted(failed.items()):
        print(f"band {band} at vc {vc} V: {problem}")


def preset_lines(table, stages_only):
    """Each band's stage delay at the preset, for the datasheet's band of lock over temperature;
    a preset point read at the stages alone is named as such."""
    for band in range(BANDS):
        if (band, PRESET) in table:
            print(f"preset_band{band}_ps = {table[band, PRESET] * 1e12:.2f}")
        elif (band, PRESET) in stages_only:
            print(f"preset_band{band}_stages_ps = {stages_only[band, PRESET] * 1e12:.2f}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(HERE, "delay_line.sp")) as handle:
        template = handle.read()

    runs = [("sweep", band, vc) for band in range(BANDS) for vc in POINTS]
    ngspice(folder, "sweep", deck(template, header, netlist, control(runs, vdd, SWEEP_STOP)))
    table, settle, failed, stages_only = {}, {}, {}, {}
    for _, band, vc in runs:
        try:
            table[band, vc], settle[band, vc] = read_sweep_point(
                os.path.join(folder, point_file("sweep", band, vc)), vdd)
        except TapsLost as problem:
            stages_only[band, vc] = problem.stage
            failed[band, vc] = str(problem)
        except lm.MeasureError as problem:
            failed[band, vc] = str(problem)
    band_lines(table, failed, stages_only)
    preset_lines(table, stages_only)
    if failed:
        raise lm.MeasureError(f"{len(failed)} of {len(runs)} points could not be read; the first:"
                              f" {next(iter(failed.values()))}")

    found = figures(table)
    found["settle_diff_ps"] = max(settle.values()) * 1e12
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    band = found["target_band"]
    if found["target_margin_ps"] < 0:
        print(f"no band holds {TARGET * 1e12:.3f} ps, so no supply step was run", file=sys.stderr)
        return
    _, index = lock_point(table, band)
    around = sorted(POINTS)[index:index + 2]
    pairs = [(kind, band, vc) for vc in around for kind in ("held", "stepped")]
    ngspice(folder, "supply", deck(template, header, netlist, control(pairs, vdd, SUPPLY_STOP)))
    sensitivity = {vc: read_supply_point(os.path.join(folder, point_file("held", band, vc)),
                                         os.path.join(folder, point_file("stepped", band, vc)),
                                         vdd) for vc in around}
    for vc in around:
        print(f"supply at vc {vc} V: {sensitivity[vc] * 1e12:.4f} ps/mV")
    for name, value in supply_figures(table, band, sensitivity).items():
        print(f"{name} = {value:.6g}")


def cpu_minutes():
    return lm.cpu_minutes(own=True)


if __name__ == "__main__":
    lm.run_post(main, "delay_line")
    print(f"cpu_minutes = {cpu_minutes():.3f}")

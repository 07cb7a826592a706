"""Measurements and fits that turn the block decks' waveforms into model parameters."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import loopmeasure as lm  # noqa: E402

PERIOD = lm.PERIOD
TARGET_PS = 3 * PERIOD / 16 * 1e12
VC_POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)
PUMP_GRID = tuple(round(0.1 + 0.2 * k, 3) for k in range(9))
LATENCY_PERIODS = 3

MeasureError = lm.MeasureError


def read_columns(path, count):
    """Rows of count numbers from a wrdata-style table; every line must parse."""
    return lm.read_table(path, count)


def logged_values(log_text, names):
    """Values printed as 'name = value' in a log, one for each name."""
    return {name: lm.logged(log_text, name) for name in names}


# stage delay

def wavefronts(time, taps, threshold, launch_after, launch_before):
    """Rising edges of each wavefront launched in [launch_after, launch_before), one list of tap
    edges in chain order for each rising edge of the first tap in the window."""
    tap_edges = [lm.edges(time, wave, threshold, spacing=300e-12) for wave in taps]
    starts = tap_edges[0][(tap_edges[0] >= launch_after) & (tap_edges[0] < launch_before)]
    if starts.size == 0:
        raise MeasureError(f"no launch edge between {launch_after * 1e9:.2f} and "
                           f"{launch_before * 1e9:.2f} ns")
    fronts = []
    for start in starts:
        front = [start]
        for following in tap_edges[1:]:
            later = following[following > front[-1]]
            if later.size == 0:
                raise MeasureError(f"a wavefront from {start * 1e9:.3f} ns stops early")
            if later[0] - front[-1] > PERIOD / 2:
                raise MeasureError(f"tap gap of {(later[0] - front[-1]) * 1e12:.1f} ps: "
                                   "a missed edge")
            front.append(later[0])
        fronts.append(front)
    return fronts


def stage_delay(time, taps, threshold, launch_after, launch_before):
    """Mean rising-edge gap between consecutive taps, over wavefronts launched in a window.

    taps holds the tap waveforms in chain order. Each wavefront starts at a rising edge of the
    first tap inside [launch_after, launch_before) and is followed down the list.
    """
    if len(taps) < 2:
        raise MeasureError("need two taps or more")
    fronts = wavefronts(time, taps, threshold, launch_after, launch_before)
    return float(np.mean([np.diff(front) for front in fronts]))


def high_times(time, taps, threshold, launch_after, launch_before):
    """High time of every tap's pulse in the wavefronts launched in a window, in chain order."""
    falls = [lm.edges(time, wave, threshold, rising=False, spacing=300e-12) for wave in taps]
    widths = []
    for front in wavefronts(time, taps, threshold, launch_after, launch_before):
        for rise, tap_falls in zip(front, falls):
            after = tap_falls[tap_falls > rise]
            if after.size == 0:
                raise MeasureError(f"a pulse from {rise * 1e9:.3f} ns does not fall")
            widths.append(after[0] - rise)
    return np.array(widths)


def fit_band(vc_values, delays):
    """Quadratic in (vc - 0.9 V) by least squares: delay at 0.9 V, slope and curvature there."""
    vc_values = np.asarray(vc_values, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if vc_values.size < 3 or vc_values.size != delays.size:
        raise MeasureError("a band fit needs three points or more, one delay each")
    curv, slope, base = np.polyfit(vc_values - 0.9, delays, 2)
    return float(base), float(slope), float(curv)


def band_delay(fit, vc):
    base, slope, curv = fit
    dv = vc - 0.9
    return base + slope * dv + curv * dv * dv


def lock_point(fit, target=TARGET_PS, low=0.5, high=1.3):
    """Vc inside [low, high] where the fitted delay equals target, or None."""
    grid = np.linspace(low, high, 801)
    values = np.array([band_delay(fit, vc) for vc in grid]) - target
    crossings = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if values[0] == 0.0:
        return low
    if crossings.size == 0:
        return None
    index = crossings[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return float(grid[index] + fraction * (grid[index + 1] - grid[index]))


def local_slope(fit, vc):
    base, slope, curv = fit
    return slope + 2.0 * curv * (vc - 0.9)


# pump

def pump_table(vc, current, grid=PUMP_GRID):
    """Current interpolated at every grid voltage; the sweep must span the grid."""
    vc = np.asarray(vc, dtype=float)
    current = np.asarray(current, dtype=float)
    if vc.size < 2 or np.any(np.diff(vc) <= 0):
        raise MeasureError("the pump sweep must rise")
    if grid[0] < vc[0] - 1e-9 or grid[-1] > vc[-1] + 1e-9:
        raise MeasureError("the pump sweep does not span the model's grid")
    return [float(value) for value in np.interp(grid, vc, current)]


# pulse widths, trips and one-shot

def pulse_widths(time, wave, threshold):
    """Widths of the complete high pulses of a waveform."""
    rises = lm.edges(time, wave, threshold, rising=True)
    falls = lm.edges(time, wave, threshold, rising=False)
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def trip_point(sweep, output, threshold, rising):
    """Sweep value where output first crosses threshold in the given direction."""
    sweep = np.asarray(sweep, dtype=float)
    crossings = lm.edges(sweep, output, threshold, rising=rising)
    if crossings.size == 0:
        raise MeasureError("the output never trips over the sweep")
    return float(crossings[0])


def window_edges(offsets, early, late):
    """Lock window from per-period reads taken at rising offsets of fb against ref.

    Returns (early_limit, late_limit): early reads 1 below early_limit and late reads 1 above
    late_limit, each placed halfway between the two reads that change.
    """
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early, dtype=int)
    late = np.asarray(late, dtype=int)
    if offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("window reads need rising offsets")
    if early[0] != 1 or early[-1] != 0 or late[0] != 0 or late[-1] != 1:
        raise MeasureError("the offset sweep does not cross both window edges")
    early_index = np.nonzero(early[:-1] != early[1:])[0]
    late_index = np.nonzero(late[:-1] != late[1:])[0]
    if early_index.size != 1 or late_index.size != 1:
        raise MeasureError("a window flag changes more than once")
    early_limit = (offsets[early_index[0]] + offsets[early_index[0] + 1]) / 2
    late_limit = (offsets[late_index[0]] + offsets[late_index[0] + 1]) / 2
    return float(early_limit), float(late_limit)


def window_fit(offsets, early, late):
    """Lock window edges as window_edges gives them, or None where neither flag changes over the
    whole walk, because the detector repeats its first decision whatever the data."""
    if len(early) > 0 and len(set(early)) == 1 and len(set(late)) == 1:
        return None
    return window_edges(offsets, early, late)


def one_shot(ref_rises, lor_rises, lor_falls, stop, restart):
    """Timeout after the last edge before stop, and the fall after the first edge at restart."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    before = ref_rises[ref_rises < stop]
    after = ref_rises[ref_rises >= restart]
    if before.size == 0 or after.size == 0:
        raise MeasureError("reference edges missing around the stop")
    rises = np.asarray(lor_rises, dtype=float)
    rises = rises[rises > before[-1]]
    if rises.size == 0 or rises[0] > after[0]:
        raise MeasureError("lor does not rise after the reference stops")
    falls = np.asarray(lor_falls, dtype=float)
    falls = falls[falls > after[0]]
    if falls.size == 0:
        raise MeasureError("lor does not fall after the reference returns")
    return float(rises[0] - before[-1]), float(falls[0] - after[0])


def sample_point(offsets, caught):
    """Data edge offset against the clock at which a sense flop stops catching the edge.

    Edges earlier than the returned offset are caught, later ones are not; the point lies halfway
    between the last caught and the first missed edge.
    """
    offsets = np.asarray(offsets, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != caught.shape or offsets.size < 3:
        raise MeasureError("sample reads need one offset for each read, three or more")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("sample offsets must be finite")
    order = np.argsort(offsets, kind="stable")
    offsets, caught = offsets[order], caught[order]
    if not caught[0] or caught[-1]:
        raise MeasureError("the offsets do not cross the sampling point")
    changes = np.nonzero(caught[:-1] != caught[1:])[0]
    if changes.size != 1:
        raise MeasureError("caught and missed edges interleave")
    return float((offsets[changes[0]] + offsets[changes[0] + 1]) / 2)


# filter and bias pole

def filter_values(omega, vc_drive, r2_current, floating_drive):
    """C1, R2 and C2 from three complex admittances at one angular frequency.

    vc_drive: admittance at vc with vcf held at AC ground; r2_current: the current that reaches
    the held vcf for one volt at vc; floating_drive: admittance at vc with vcf free.
    """
    if omega <= 0:
        raise MeasureError("frequency must be positive")
    r2 = 1.0 / r2_current.real
    c1 = (vc_drive - r2_current).imag / omega
    branch = 1.0 / (floating_drive - 1j * omega * c1)
    c2 = -1.0 / (omega * branch.imag)
    if min(r2, c1, c2) <= 0:
        raise MeasureError("filter values not positive")
    return c1, r2, c2


def pole_time(frequency, magnitude):
    """Time constant of a first-order pole from the -3 dB point of a magnitude response."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the response needs rising frequencies")
    level = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB")
    index = below[0]
    span = math.log(frequency[index]) - math.log(frequency[index - 1])
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    corner = math.exp(math.log(frequency[index - 1]) + fraction * span)
    return 1.0 / (2 * math.pi * corner)


# loop gain

def loop_gain(slope_ps_per_v, pump_ua, c1_pf):
    """g = 16 Kd Icp / C1 a period."""
    return 16.0 * abs(slope_ps_per_v) * pump_ua * 1e-6 / c1_pf


def gain_limit(poles_ps, period_ps=PERIOD * 1e12, latency=LATENCY_PERIODS):
    """Largest gain for which e[n+1] = e[n] - g y[n - latency] is stable, y being e through
    first-order poles of the given time constants (sampled once a period)."""
    def stable(gain):
        # (z - 1) z^latency prod(1 - a z^-1) + g prod(1 - a) = 0, times z^poles
        poly = np.poly1d([1.0, -1.0]) * np.poly1d([1.0] + [0.0] * latency)
        numerator = 1.0
        for tau in poles_ps:
            a = math.exp(-period_ps / tau)
            poly = poly * np.poly1d([1.0, -a])
            numerator *= 1.0 - a
        poly = poly + np.poly1d([gain * numerator])
        return bool(np.max(np.abs(poly.roots)) < 1.0)

    low, high = 1e-4, 2.0
    if not stable(low):
        raise MeasureError("the loop is unstable at any gain")
    for _ in range(60):
        middle = (low + high) / 2
        if stable(middle):
            low = middle
        else:
            high = middle
    return low


# settling comparison

def agreement(model_settle, transistor_settle):
    """Difference of settling times as a share of the transistors', percent."""
    if transistor_settle <= 0 or model_settle <= 0:
        raise MeasureError("settling times must be positive")
    return abs(model_settle - transistor_settle) / transistor_settle * 100.0


def read_model_edges(text):
    """Tap 16 edge times and errors, in seconds, from the model bench's 'edge' lines."""
    found = re.findall(r"^edge ([-+0-9.eE]+) error_ps ([-+0-9.eE]+)", text, re.MULTILINE)
    if len(found) < lm.LOCK_PERIODS:
        raise MeasureError(f"only {len(found)} model edges")
    table = np.array([[float(a), float(b)] for a, b in found]) * 1e-12
    return table[:, 0], table[:, 1]


def preset_divider(sweep, current):
    """Thevenin voltage (V) and resistance (kohm) of the preset from its current into vc (uA).

    The voltage is where the current crosses zero, and the resistance is the chord over the
    whole sweep, because the switches make the divider stiffer near the rails than in the middle.
    """
    sweep = np.asarray(sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    if (sweep.ndim != 1 or sweep.shape != current.shape or sweep.size < 3 or
            np.any(np.diff(sweep) <= 0) or not np.all(np.isfinite(current))):
        raise MeasureError("the preset sweep needs rising vc and one current for each point")
    if current[0] <= 0 or current[-1] >= 0:
        raise MeasureError("the preset does not pull vc toward the middle from both ends")
    volts = trip_point(sweep, current, 0.0, rising=False)
    kohm = (sweep[-1] - sweep[0]) / (current[0] - current[-1]) * 1e3
    return volts, kohm

"""Supply-ripple jitter: rising edges against the reference's, read over whole ripple periods."""

import math

import numpy as np

import loopmeasure as lm

MeasureError = lm.MeasureError

PERIOD = lm.PERIOD
EDGE_SPACING = 300e-12
# an edge farther than this from its place against the reference is a lost or extra edge
PAIR_LIMIT = PERIOD / 4


def rising_edges(time, wave, threshold):
    return lm.edges(time, wave, threshold, rising=True, spacing=EDGE_SPACING)


def ripple_window(start, frequency, periods, stop):
    """From start, a whole number of ripple periods, which must end before stop."""
    if frequency <= 0 or periods < 1 or periods != int(periods):
        raise MeasureError("the window needs a positive frequency and a whole number of periods")
    end = start + periods / frequency
    if end > stop:
        raise MeasureError(f"{periods} ripple periods from {start * 1e9:.2f} ns end at "
                           f"{end * 1e9:.2f} ns, after the run's last edge at {stop * 1e9:.2f} ns")
    return start, end


def within(edges, window):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= window[0]) & (edges < window[1])]


def interval_errors(reference, edges, period=PERIOD):
    """Each edge's time less that of its reference edge, with the mean offset removed.

    The offset is the circular mean of the edges' phases against the reference, so it may lie
    anywhere in the period. A late edge gives a positive error. Every edge must pair with its own
    reference edge, one period after the last one's, within PAIR_LIMIT of its place.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 2 or edges.size < 2:
        raise MeasureError(f"{reference.size} reference and {edges.size} edges, need two of each")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must increase")
    if edges[0] < reference[0] or edges[-1] - reference[-1] > period:
        raise MeasureError("the edges run outside the reference's span")

    # offset against the reference, anywhere in the period
    earlier = reference[np.searchsorted(reference, edges, side="right") - 1]
    angle = 2 * math.pi * (edges - earlier) / period
    offset = (math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) % (2 * math.pi)) \
        * period / (2 * math.pi)

    target = edges - offset
    right = np.clip(np.searchsorted(reference, target), 1, reference.size - 1)
    left = right - 1
    nearest = np.where(np.abs(reference[left] - target) <= np.abs(reference[right] - target),
                       left, right)
    error = target - reference[nearest]
    far = np.nonzero(np.abs(error) > PAIR_LIMIT)[0]
    if far.size:
        raise MeasureError(f"edge at {edges[far[0]] * 1e9:.3f} ns lies "
                           f"{error[far[0]] * 1e12:.1f} ps from its place")
    gaps = np.diff(nearest)
    if np.any(gaps != 1):
        index = int(np.nonzero(gaps != 1)[0][0])
        kind = "two edges on one reference edge" if gaps[index] == 0 else "an edge missing"
        raise MeasureError(f"{kind} near {edges[index + 1] * 1e9:.3f} ns")
    return error - np.mean(error), offset + float(np.mean(error))


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a peak-to-peak needs two values or more")
    return float(np.max(values) - np.min(values))


def sine_fit(times, values, frequency):
    """Least-squares mean, straight-line drift and sinusoid at frequency.

    Returns the mean, the drift across the span of times (end less start), the sinusoid's
    amplitude and its phase in radians (values rise through the mean at phase 0).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 5:
        raise MeasureError("a sine fit needs five points or more, one value each")
    span = times[-1] - times[0]
    # edges inside a window of whole periods span up to an edge's period less
    if span * frequency < 0.9:
        raise MeasureError("a sine fit needs about a whole ripple period or more")
    middle = (times[0] + times[-1]) / 2
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(times), times - middle, np.sin(omega * times),
                             np.cos(omega * times)])
    (mean, slope, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return {"mean": float(mean), "drift": float(slope * span),
            "amplitude": float(math.hypot(sine, cosine)), "phase": math.atan2(cosine, sine)}


def settled(fit, ratio):
    """True when the drift across the window is at most ratio of the ripple term's
    peak-to-peak."""
    return abs(fit["drift"]) <= ratio * 2 * fit["amplitude"]


def ps_per_mv(peak_to_peak_s, amplitude_v):
    """Peak-to-peak jitter over the ripple's peak-to-peak, in ps/mV."""
    if not amplitude_v > 0:
        raise MeasureError(f"ripple amplitude {amplitude_v} V is not positive")
    return peak_to_peak_s * 1e12 / (2 * amplitude_v * 1e3)


def edge_figures(reference, edges, window, frequency):
    """Interval errors of the edges inside window, their peak-to-peak, the mean offset and the
    sine fit of the errors."""
    inside = within(edges, window)
    errors, offset = interval_errors(reference, inside)
    return {"times": inside, "errors": errors, "peak_to_peak": peak_to_peak(errors),
            "offset": offset, "fit": sine_fit(inside, errors, frequency)}

"""Random jitter estimate: kick reads, device noise tables, the integrals and the chain sum."""

import math
import re

import numpy as np

import loopmeasure as lm

MeasureError = lm.MeasureError

PERIOD = lm.PERIOD


# netlists

def devices(body):
    """Noisy kit devices of a subcircuit body: (name, nodes, model, parameters).

    Capacitors are noiseless and left out; a device of any other kind is refused, since its
    noise would go uncounted.
    """
    found = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            continue
        if kind != "x":
            raise MeasureError(f"device {fields[0]} is of a kind the estimate does not read")
        model_at = next((index for index, field in enumerate(fields)
                         if field.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise MeasureError(f"device {fields[0]} names no kit model")
        model = fields[model_at]
        if "cap_" in model:
            continue
        found.append((fields[0], fields[1:model_at], model, fields[model_at + 1:]))
    if not found:
        raise MeasureError("the subcircuit holds no noisy device")
    return found


def channel_nodes(nodes, model):
    """The two nodes between which a device's noise current flows."""
    if "fet" in model:
        if len(nodes) != 4:
            raise MeasureError(f"a {model} needs four nodes, not {len(nodes)}")
        return nodes[0], nodes[2]
    if "res_" in model:
        if len(nodes) < 2:
            raise MeasureError(f"a {model} needs two nodes or more")
        return nodes[0], nodes[1]
    raise MeasureError(f"model {model} is neither a transistor nor a resistor")


# ngspice output

def matrix_solver(log_text):
    """The solver that ngspice's 'option' printout names."""
    found = re.findall(r"^Matrix solver:\s*\n\s*(\S.*?)\s*$", log_text, re.MULTILINE)
    if not found:
        raise MeasureError("the log has no 'Matrix solver:' line from the option printout")
    return found[-1]


def require_sparse(log_text):
    solver = matrix_solver(log_text)
    if not solver.lower().startswith("sparse"):
        raise MeasureError(f"the noise deck ran under {solver}, not the default sparse solver")
    return solver


def read_raw(path):
    """Real vectors of an ASCII rawfile, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    head = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.MULTILINE)
    if not head or not points or "Variables:\n" not in text or "Values:\n" not in text:
        raise MeasureError(f"{path} is not an ASCII rawfile")
    count, length = int(head.group(1)), int(points.group(1))
    names_part, values_part = text.split("Variables:\n", 1)[1].split("Values:\n", 1)
    names = []
    for line in names_part.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].isdigit():
            names.append(fields[1])
    if len(names) != count or len(set(names)) != count:
        raise MeasureError(f"{path}: {len(names)} distinct vector names, expected {count}")
    fields = values_part.split()
    if len(fields) != length * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} value fields, expected {length * (count + 1)}")
    try:
        table = np.array([float(field.split(",")[0]) for index, field in enumerate(fields)
                          if index % (count + 1)]).reshape(length, count)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def noise_parts(vectors, match):
    """Total and flicker noise (A^2/Hz at each frequency) of the generators whose vector names
    hold '.match.'.

    ngspice names a generator's parts after it (a transistor's 'id' and '1overf' after a dot,
    a resistor's 'thermal' and '1overf' after an underscore), so a vector that another name
    opens is a part, and the rest are the generators.
    """
    mine = sorted(name for name in vectors if f".{match}." in name and name.startswith("onoise"))
    if not mine:
        raise MeasureError(f"no noise vector of {match}")
    parts = {name for name in mine for other in mine
             if other != name and (name.startswith(other + ".") or name.startswith(other + "_"))}
    totals = [name for name in mine if name not in parts]
    flicker_parts = [name for name in parts if name.endswith("1overf")]
    total = np.sum([vectors[name] for name in totals], axis=0)
    flicker = (np.sum([vectors[name] for name in flicker_parts], axis=0) if flicker_parts
               else np.zeros_like(total))
    if np.any(total < 0) or np.any(flicker < 0) or np.any(flicker > total * (1 + 1e-9)):
        raise MeasureError(f"noise of {match} is negative or its flicker part exceeds it")
    return total, flicker


def device_noise(vectors, instance):
    """White density (A^2/Hz) and flicker spectrum of one fixture instance."""
    total, flicker = noise_parts(vectors, instance)
    return float(np.median(total - flicker)), flicker


# kick reads

def crossings(time, value, level, rising):
    return lm.edges(time, value, level, rising=rising, spacing=PERIOD / 4)


def crossing_shifts(reference, kicked, read_times, tolerance=PERIOD / 8):
    """Shift of the crossing nearest each read time, kicked run against the reference run.

    Both runs must hold exactly one crossing within the tolerance of every read time.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    shifts = []
    for at in read_times:
        ours = reference[np.abs(reference - at) < tolerance]
        theirs = kicked[np.abs(kicked - at) < tolerance]
        if ours.size != 1 or theirs.size != 1:
            raise MeasureError(f"{ours.size} reference and {theirs.size} kicked crossings near "
                               f"{at * 1e9:.3f} ns, not one each")
        shifts.append(theirs[0] - ours[0])
    return np.array(shifts)


def sensitivity(shift, charge):
    """Delay per charge (s/C): positive when added charge delays the crossing."""
    charge = np.asarray(charge, dtype=float)
    if np.any(charge == 0):
        raise MeasureError("a kick carries no charge")
    return np.asarray(shift, dtype=float) / charge


def linearity(small, large):
    """Largest difference of the sensitivities read with two kick sizes, as a share of the
    largest sensitivity read."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    if small.shape != large.shape or small.size == 0:
        raise MeasureError("linearity needs the same kicks at both sizes")
    scale = np.max(np.abs(np.concatenate([small, large])))
    if scale == 0:
        raise MeasureError("no kick moved its crossing")
    return float(np.max(np.abs(large - small)) / scale)


# integrals

def white_variance(times, isf, density):
    """Delay variance (s^2) of one edge from white current noise of one-sided density S(t)
    (A^2/Hz) through the sensitivity h(t) (s/C): the integral of h^2 S / 2 over the cycle.

    The sensitivity is taken as zero outside the times given.
    """
    times, isf, density = (np.asarray(values, dtype=float) for values in (times, isf, density))
    check_samples(times, isf, density)
    return float(np.trapezoid(isf ** 2 * density / 2.0, times))


def flicker_psd(times, isf, spectra):
    """One-sided delay PSD (s^2/Hz) at each frequency from a flicker source whose density at
    time t of the cycle is spectra[t, f]: (integral of h(t) sqrt(S(t, f)) dt)^2, the source
    taken as one slow process whose strength follows the bias."""
    times = np.asarray(times, dtype=float)
    isf = np.asarray(isf, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 2 or spectra.shape[0] != times.size:
        raise MeasureError("flicker spectra need one row for each time")
    check_samples(times, isf, spectra[:, 0])
    if np.any(spectra < 0):
        raise MeasureError("a flicker density is negative")
    weight = np.trapezoid(isf[:, None] * np.sqrt(spectra), times, axis=0)
    return weight ** 2


def check_samples(times, isf, density):
    if times.ndim != 1 or times.size < 2 or isf.shape != times.shape or density.shape != times.shape:
        raise MeasureError("an integral needs two samples or more, one of each kind a time")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("sample times must rise")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(density))):
        raise MeasureError("a sample is not finite")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")


def white_psd(variance, rate=1 / PERIOD):
    """Flat one-sided PSD (s^2/Hz) up to half the rate of an edge sequence whose edges each
    carry an independent variance."""
    return 2.0 * variance / rate


# loop

def tracking(frequency, gain, latency=3, period=PERIOD):
    """Closed-loop transfer of the DLL from tap 16's delay noise to its correction, for the
    loop e[n+1] = e[n] - g e[n - latency] sampled once a period."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    return gain * z ** -latency / (z - 1 + gain * z ** -latency)


def loop_bandwidth(gain, latency=3, period=PERIOD):
    """Frequency where the tracking falls 3 dB, found on a fine logarithmic grid."""
    if not 0 < gain < 0.44:
        raise MeasureError(f"loop gain {gain:.4g} outside the stable range")
    grid = np.logspace(3, math.log10(0.5 / period), 4000)
    magnitude = np.abs(tracking(grid, gain, latency, period))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the tracking never falls 3 dB")
    return float(grid[below[0]])


def common_weight(tap, tracked, frequency, stages=16, delay=3 * PERIOD / 16):
    """The same for noise common to every stage (the bias): stage k switches k stage delays
    after tap 0, so tap i sums the common noise with those lags, |A_i - iH A_16 / 16|^2 with
    A_i = the sum of exp(-j w k D) over k = 1 to i; i^2 |1 - H|^2 at low frequency."""
    if not 0 <= tap <= stages:
        raise MeasureError(f"tap {tap} outside 0 to {stages}")
    lag = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * delay)

    def summed(count):
        return sum(lag ** stage for stage in range(1, count + 1))

    return np.abs(summed(tap) - tap / stages * np.asarray(tracked) * summed(stages)) ** 2


def band_rms(frequency, psd, low, high):
    """rms (s) of a one-sided PSD integrated from low to high, log-log between the points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or psd.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("a PSD needs one value for each frequency, two or more")
    if np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise MeasureError("a PSD needs rising frequencies and no negative value")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:.3g} to {high:.3g} Hz outside the PSD's frequencies")
    grid = np.logspace(math.log10(low), math.log10(min(high, frequency[-1])), 400)
    floor = np.max(psd) * 1e-30 + 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd + floor)))
    return math.sqrt(float(np.trapezoid(values, grid)))


def worst_tap(rms_by_tap):
    """Tap with the largest rms, and that rms; the earlier tap on a tie."""
    if not rms_by_tap:
        raise MeasureError("no tap to pick from")
    values = list(rms_by_tap.items())
    if any(not math.isfinite(value) or value < 0 for _, value in values):
        raise MeasureError("a tap's rms is not a finite, positive number")
    tap, value = max(values, key=lambda item: (item[1], -item[0]))
    return tap, value


# responses

def sampled(times, grid, values):
    """A sampled response at the grid times, linear between its samples and zero from one
    sample spacing beyond its ends."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or values.shape != times.shape or np.any(np.diff(times) <= 0):
        raise MeasureError("a response needs two or more samples at rising times")
    spacing = np.min(np.diff(times))
    padded_times = np.concatenate([[times[0] - spacing], times, [times[-1] + spacing]])
    padded = np.concatenate([[0.0], values, [0.0]])
    return np.interp(grid, padded_times, padded, left=0.0, right=0.0)


def grid_of(*sample_sets):
    """Union of sample times with the zero points one spacing beyond each set's ends."""
    points = []
    for times in sample_sets:
        times = np.asarray(times, dtype=float)
        spacing = np.min(np.diff(times))
        points += [times, [times[0] - spacing, times[-1] + spacing]]
    grid = np.unique(np.round(np.concatenate(points), 16))
    return grid


def memory_ratios(kicked, later):
    """Least-squares ratio of a later edge's shift to the kicked edge's shift."""
    kicked = np.asarray(kicked, dtype=float)
    later = np.asarray(later, dtype=float)
    if kicked.shape != later.shape or kicked.size == 0 or not np.any(kicked):
        raise MeasureError("memory ratios need kicked shifts, one later shift each")
    return float(np.dot(later, kicked) / np.dot(kicked, kicked))


def deconvolve(raw, rising_own, ratios, sources=None):
    """Own shift of each period's kick: the raw read less the earlier kicks' memory, ratio[m]
    times the own rising shift m periods before (ratio[0] unused). With sources, ratios maps each
    kick's source to its ratios and sources names the source of every period's kick. rising_own
    may be None, in which case the own rising shifts are found from raw itself."""
    raw = np.asarray(raw, dtype=float)
    if sources is None:
        sources, ratios = [None] * raw.size, {None: ratios}
    if len(sources) != raw.size:
        raise MeasureError("every read needs the source of its kick")
    own = np.zeros_like(raw)
    earlier = own if rising_own is None else np.asarray(rising_own, dtype=float)
    for index in range(raw.size):
        memory = 0.0
        for back in range(index):
            ratio = ratios[sources[back]]
            if index - back < len(ratio):
                memory += ratio[index - back] * earlier[back]
        own[index] = raw[index] - memory
    return own


def lone_memory(shifts, floor=0.05e-12):
    """Memory ratios from a lone kick's shifts of its own period's crossing and the next ones'.
    The kick must move its crossing by floor or more, and no later share may reach the whole,
    which would make the reads' deconvolution diverge."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size < 2 or not np.all(np.isfinite(shifts)):
        raise MeasureError("a lone kick needs its own shift and a later one")
    if abs(shifts[0]) < floor:
        raise MeasureError(f"a lone kick moved its crossing by {shifts[0] * 1e12:.4f} ps, under "
                           f"{floor * 1e12:.2f} ps, so its memory can not be read")
    ratios = [0.0] + [float(value / shifts[0]) for value in shifts[1:]]
    if any(abs(ratio) >= 1 for ratio in ratios[1:]):
        raise MeasureError("a lone kick moved a later crossing as far as its own: "
                           + ", ".join(f"{ratio:.3f}" for ratio in ratios[1:]))
    return ratios


def memory_scales(ratios):
    """Factors on a kick's own sensitivity that carry its memory: the root of the summed squared
    shares for white noise, whose edges are independent, and the summed shares for slow noise."""
    later = np.asarray(ratios[1:], dtype=float)
    return math.sqrt(1 + float(np.sum(later ** 2))), 1 + float(np.sum(later))


def duty_decay(near, far):
    """Share of the difference of rising and falling shifts left one stage on, by least squares
    over the kicks: near and far are (rising, falling) arrays at two depths a stage apart."""
    near_duty = np.asarray(near[0], dtype=float) - np.asarray(near[1], dtype=float)
    far_duty = np.asarray(far[0], dtype=float) - np.asarray(far[1], dtype=float)
    if near_duty.shape != far_duty.shape or not np.any(near_duty):
        raise MeasureError("duty decay needs shifts at two depths")
    ratio = float(np.dot(far_duty, near_duty) / np.dot(near_duty, near_duty))
    if not 0.0 <= ratio < 1.0:
        raise MeasureError(f"the duty share left a stage on is {ratio:.3f}, outside 0 to 1")
    return ratio


def distant(rising, falling, decay, steps):
    """Rising shift steps stages past the last depth read: the common part of the rising and
    falling shifts stays and their difference decays by decay a stage."""
    rising = np.asarray(rising, dtype=float)
    common = (rising + np.asarray(falling, dtype=float)) / 2
    return common + (rising - common) * decay ** steps


def device_terms(grid, responses, white, flicker):
    """A stage device's terms over tap depth D: the white Gram matrix G[D, D'] = integral of
    e_D e_D' S/2 dt and the flicker weights A[D, f] = integral of s_D sqrt(S_f) dt.

    responses: (white, slow) arrays of shape (depths, times); white: densities at the times;
    flicker: (times, frequencies).
    """
    fast, slow = (np.asarray(values, dtype=float) for values in responses)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if fast.shape != slow.shape or fast.shape[1] != grid.size or white.shape != grid.shape:
        raise MeasureError("device responses and densities must share the grid")
    if flicker.shape[0] != grid.size or np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("flicker densities need one row a time, none negative")
    gram = np.trapezoid(fast[:, None, :] * fast[None, :, :] * white / 2, grid, axis=2)
    weights = np.trapezoid(slow[:, :, None] * np.sqrt(flicker)[None, :, :], grid, axis=1)
    return gram, weights


def tap_stage_psd(tap, gram, weights, tracked, stages=16, rate=1 / PERIOD):
    """Delay PSD at tap i (against tap 0) from one device in every stage 1 to 16: stage k
    reaches tap i at depth i - k when k <= i, and the loop takes i/16 of the share H of tap
    16's noise (depth 16 - k) off tap i."""
    tracked = np.asarray(tracked)
    if gram.shape[0] < stages or weights.shape[0] < stages or weights.shape[1] != tracked.size:
        raise MeasureError("device terms need depths 0 to 15 and one weight a frequency")
    if not 1 <= tap <= stages:
        raise MeasureError(f"tap {tap} outside 1 to {stages}")
    share = -tap / stages * tracked
    white = np.zeros(tracked.size)
    slow = np.zeros(tracked.size)
    for stage in range(1, stages + 1):
        back = stages - stage
        term = np.abs(share) ** 2 * gram[back, back]
        flick = share * weights[back]
        if stage <= tap:
            near = tap - stage
            term = term + gram[near, near] + 2 * np.real(share) * gram[near, back]
            flick = flick + weights[near]
        white += term
        slow += np.abs(flick) ** 2
    return 2 * white / rate + slow


def block_psd(times, isf, white, flicker, rate=1 / PERIOD):
    """Delay PSD of one device outside the chain, isf being its (white, slow) sensitivities;
    the white part is flat to half the rate."""
    fast, slow = isf
    return white_psd(white_variance(times, fast, white), rate) + flicker_psd(times, slow, flicker)


def phase_noise_dbc(psd, rate=1 / PERIOD):
    """Single-sideband phase noise (dBc/Hz) of a delay PSD (s^2/Hz) on the reference."""
    psd = np.asarray(psd, dtype=float)
    return 10 * np.log10((2 * np.pi * rate) ** 2 * np.maximum(psd, 1e-300) / 2)

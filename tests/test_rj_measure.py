import math
import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import loopmeasure as lm  # noqa: E402
import rj_measure as rm  # noqa: E402

PERIOD = rm.PERIOD
RATE = 1 / PERIOD


def edges(first, count, shifts=None, period=PERIOD, rise=60e-12, step=1e-12):
    """A clock whose rising crossings of 0.9 V sit at first + n T, each moved by shifts[n]."""
    shifts = shifts or {}
    time = np.arange(0.0, first + (count + 1) * period, step)
    points_t, points_v = [0.0], [0.0]
    for index in range(count):
        at = first + index * period + shifts.get(index, 0.0)
        points_t += [at - rise / 2, at + rise / 2, at + period / 2 - rise / 2, at + period / 2 + rise / 2]
        points_v += [0.0, 1.8, 1.8, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return time, np.interp(time, points_t, points_v)


# kick reads

def test_shift_reader_keeps_size_and_sign():
    time, free = edges(1e-9, 8)
    _, kicked = edges(1e-9, 8, {2: 3.0e-12, 5: -1.5e-12})
    ours = rm.crossings(time, free, 0.9, True)
    theirs = rm.crossings(time, kicked, 0.9, True)
    shifts = rm.crossing_shifts(ours, theirs, 1e-9 + np.arange(8) * PERIOD)
    assert shifts[2] == pytest.approx(3.0e-12, abs=2e-15)
    assert shifts[5] == pytest.approx(-1.5e-12, abs=2e-15)
    assert np.max(np.abs(np.delete(shifts, [2, 5]))) < 2e-15
    isf = rm.sensitivity(shifts, 0.1e-15)
    assert isf[2] == pytest.approx(3.0e-12 / 0.1e-15, rel=1e-3)
    assert isf[5] < 0


def test_shift_reader_refuses_a_missing_crossing():
    time, free = edges(1e-9, 6)
    theirs = rm.crossings(time, free, 0.9, True)
    with pytest.raises(rm.MeasureError):
        rm.crossing_shifts(rm.crossings(time, free, 0.9, True), np.delete(theirs, 3),
                           1e-9 + np.arange(6) * PERIOD)


def test_kick_without_charge_is_refused():
    with pytest.raises(rm.MeasureError):
        rm.sensitivity([1e-12], [0.0])


def test_linearity_reads_the_worst_pair():
    assert rm.linearity([1.0, -2.0], [1.1, -2.0]) == pytest.approx(0.05)
    with pytest.raises(rm.MeasureError):
        rm.linearity([0.0], [0.0])


def test_memory_is_taken_out_of_later_reads():
    own = np.array([1.0, -0.5, 2.0, 0.3, -1.2, 0.8])
    ratios = [0.0, -0.15, -0.04]
    raw = own.copy()
    raw[1:] += ratios[1] * own[:-1]
    raw[2:] += ratios[2] * own[:-2]
    assert rm.deconvolve(raw, None, ratios) == pytest.approx(own)
    falls = np.array([0.2, 0.1, -0.3, 0.0, 0.4, 0.1])
    fall_ratios = [0.0, 0.1, 0.02]
    raw_falls = falls.copy()
    raw_falls[1:] += fall_ratios[1] * own[:-1]
    raw_falls[2:] += fall_ratios[2] * own[:-2]
    assert rm.deconvolve(raw_falls, own, fall_ratios) == pytest.approx(falls)
    assert rm.memory_ratios(own, -0.15 * own) == pytest.approx(-0.15)


def test_memory_by_the_source_of_each_kick():
    own = np.array([1.0, 2.0, -1.0, 0.5])
    sources = ["mux", "buffer", "mux", "buffer"]
    ratios = {"mux": [0.0, 0.4], "buffer": [0.0, 0.0]}
    raw = own.copy()
    raw[1] += 0.4 * own[0]
    raw[3] += 0.4 * own[2]
    assert rm.deconvolve(raw, None, ratios, sources) == pytest.approx(own)
    with pytest.raises(rm.MeasureError):
        rm.deconvolve(raw, None, ratios, sources[:3])


def test_lone_kick_memory_must_be_readable():
    assert rm.lone_memory([2e-12, -0.3e-12, 0.1e-12]) == pytest.approx([0.0, -0.15, 0.05])
    with pytest.raises(rm.MeasureError):
        rm.lone_memory([0.01e-12, 0.005e-12, 0.0])
    with pytest.raises(rm.MeasureError):
        rm.lone_memory([0.2e-12, -0.8e-12, 0.0])
    with pytest.raises(rm.MeasureError):
        rm.lone_memory([0.2e-12])


def test_memory_scales_for_white_and_slow_noise():
    white, slow = rm.memory_scales([0.0, 0.3, -0.1])
    assert white == pytest.approx(math.sqrt(1.1))
    assert slow == pytest.approx(1.2)


def test_duty_decay_and_the_distant_response():
    near = (np.array([-1.0, 2.0]), np.array([0.2, 0.0]))
    far = (0.75 * near[0] + 0.1, 0.75 * near[1] + 0.1)
    decay = rm.duty_decay(near, far)
    assert decay == pytest.approx(0.75)
    rising, falling = np.array([-1.0]), np.array([0.2])
    assert rm.distant(rising, falling, 0.5, 1) == pytest.approx([-0.7])
    assert rm.distant(rising, falling, 0.5, 60) == pytest.approx([-0.4])
    with pytest.raises(rm.MeasureError):
        rm.duty_decay(near, (near[0] * 2, near[1] * 2))


# integrals

def test_white_variance_of_a_charging_ramp():
    # a node charged by I for tr crosses later by q / I for a kick q anywhere on the ramp,
    # and white current noise S gives a crossing variance of S tr / (2 I^2)
    current, ramp, density = 40e-6, 150e-12, 4e-24
    times = np.linspace(0, ramp, 11)
    variance = rm.white_variance(times, np.full(11, -1 / current), np.full(11, density))
    assert variance == pytest.approx(density * ramp / (2 * current ** 2), rel=1e-9)


def test_white_variance_of_a_half_sine_sensitivity():
    times = np.linspace(0, 200e-12, 401)
    isf = 1e4 * np.sin(np.pi * times / 200e-12)
    variance = rm.white_variance(times, isf, np.full(times.size, 2e-24))
    assert variance == pytest.approx(1e8 * 2e-24 * 200e-12 / 4, rel=1e-4)


def test_flicker_weight_of_a_constant_sensitivity():
    times = np.linspace(0, 100e-12, 5)
    spectra = np.outer(np.ones(5), [1e-20, 1e-21])
    psd = rm.flicker_psd(times, np.full(5, 2e4), spectra)
    assert psd == pytest.approx([(2e4 * 1e-10 * 100e-12) ** 2, (2e4 * math.sqrt(1e-21) * 100e-12) ** 2])


def test_integrals_refuse_bad_samples():
    with pytest.raises(rm.MeasureError):
        rm.white_variance([0.0, 2e-12, 1e-12], [1.0, 1.0, 1.0], [1.0, 1.0, 1.0])
    with pytest.raises(rm.MeasureError):
        rm.white_variance([0.0, 1e-12], [1.0, np.nan], [1.0, 1.0])
    with pytest.raises(rm.MeasureError):
        rm.flicker_psd([0.0, 1e-12], [1.0, 1.0], [[1.0], [-1.0]])


def test_flat_psd_to_half_the_rate():
    assert rm.white_psd(2e-24) * RATE / 2 == pytest.approx(2e-24)
    frequency = np.logspace(5, 9, 41)
    assert rm.band_rms(frequency, np.full(41, 1e-30), 1e6, 4e8) == pytest.approx(
        math.sqrt(1e-30 * (4e8 - 1e6)), rel=1e-9)
    flicker = 1e-22 / frequency
    assert rm.band_rms(frequency, flicker, 1e6, 4e8) == pytest.approx(
        math.sqrt(1e-22 * math.log(400)), rel=1e-3)
    with pytest.raises(rm.MeasureError):
        rm.band_rms(frequency, flicker, 1e4, 4e8)


def test_stage_noise_along_the_chain():
    frequency = np.array([1e6, 1e7])
    gram = np.full((16, 16), 1e-27)
    weights = np.full((16, 2), 3e-14)
    stage = 2 * 1e-27 / RATE + 9e-28
    untracked = rm.tap_stage_psd(15, gram, weights, np.zeros(2))
    assert untracked == pytest.approx([15 * stage] * 2)
    tracked = rm.tap_stage_psd(8, gram, weights, np.ones(2))
    assert tracked == pytest.approx([8 * 8 / 16 * stage] * 2)
    assert rm.tap_stage_psd(16, gram, weights, np.ones(2)) == pytest.approx([0.0, 0.0], abs=1e-40)
    assert frequency.size == 2


def test_bias_noise_along_the_chain():
    low = np.array([1.0])
    assert rm.common_weight(15, [0.0], low) == pytest.approx([225.0], rel=1e-6)
    assert rm.common_weight(15, [1.0], low) == pytest.approx([0.0], abs=1e-6)
    lag = np.exp(-2j * np.pi * 1e8 * 3 * PERIOD / 16)
    expected = abs(sum(lag ** k for k in range(1, 6))) ** 2
    assert rm.common_weight(5, [0.0], [1e8]) == pytest.approx([expected])


def test_loop_tracking_and_bandwidth():
    assert abs(rm.tracking([1.0], 0.05)[0]) == pytest.approx(1.0, abs=1e-6)
    # with no latency the loop is a first-order low pass of corner g f_ref / (2 pi)
    assert rm.loop_bandwidth(0.02, latency=0) == pytest.approx(0.02 * RATE / (2 * math.pi),
                                                               rel=0.03)
    bandwidth = rm.loop_bandwidth(0.05)
    assert abs(rm.tracking([bandwidth], 0.05)[0]) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert rm.loop_bandwidth(0.1) > bandwidth
    with pytest.raises(rm.MeasureError):
        rm.loop_bandwidth(0.5)


@pytest.mark.parametrize("values, tap", [({3: 1.0, 7: 2.5, 12: 2.0}, 7),
                                         ({3: 2.5, 7: 1.0, 12: 2.0}, 3),
                                         ({3: 2.0, 7: 2.0}, 3)])
def test_worst_tap_in_both_orders(values, tap):
    assert rm.worst_tap(values) == (tap, values[tap])


def test_worst_tap_refuses_nothing_and_nan():
    with pytest.raises(rm.MeasureError):
        rm.worst_tap({})
    with pytest.raises(rm.MeasureError):
        rm.worst_tap({1: 1.0, 2: float("nan")})


def test_device_terms_against_the_integrals():
    grid = np.linspace(0, 300e-12, 31)
    isf = 1e4 * np.sin(np.pi * grid / 300e-12)
    responses = (np.vstack([isf, 2 * isf]), np.vstack([isf, -isf]))
    white = np.full(grid.size, 3e-24)
    flicker = np.outer(np.ones(grid.size), [1e-20, 1e-22])
    gram, weights = rm.device_terms(grid, responses, white, flicker)
    variance = rm.white_variance(grid, isf, white)
    assert gram == pytest.approx(np.array([[1, 2], [2, 4]]) * variance)
    assert weights[1] ** 2 == pytest.approx(rm.flicker_psd(grid, isf, flicker))
    assert weights[0] == pytest.approx(-weights[1])


def test_block_psd_takes_white_and_slow_sensitivities_apart():
    times = np.linspace(0, 100e-12, 5)
    fast, slow = np.full(5, 2e4), np.full(5, 1e4)
    white, flicker = np.full(5, 1e-24), np.outer(np.ones(5), [1e-20])
    psd = rm.block_psd(times, (fast, slow), white, flicker)
    expected = 2 * (4e8 * 1e-24 / 2 * 100e-12) / RATE + (1e4 * 1e-10 * 100e-12) ** 2
    assert psd == pytest.approx([expected])


def test_phase_noise_of_a_delay_psd():
    assert rm.phase_noise_dbc(1e-30) == pytest.approx(
        10 * math.log10((2 * math.pi * RATE) ** 2 * 1e-30 / 2))


def test_sampled_response_is_zero_past_its_padding():
    grid = np.array([-20e-12, -5e-12, 0.0, 10e-12, 20e-12, 25e-12])
    values = rm.sampled([0.0, 10e-12, 20e-12], grid, [1.0, 2.0, 3.0])
    assert values == pytest.approx([0.0, 0.5, 1.0, 2.0, 3.0, 1.5])
    assert rm.grid_of([0.0, 10e-12]) == pytest.approx([-10e-12, 0.0, 10e-12, 20e-12])


# netlists and ngspice output

CELL = """* test cell
.subckt cell in out vdd vss
xn out in mid vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
xr mid vss vss sky130_fd_pr__res_high_po w=0.35 l=2
xc out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw out vss 1f
.ends cell
"""


def test_subcircuit_devices_and_channels():
    ports, body = lm.subckt(CELL, "cell")
    assert ports == ["in", "out", "vdd", "vss"]
    found = rm.devices(body)
    assert [name for name, *_ in found] == ["xn", "xr"]
    assert found[0][3] == ["w=1", "l=0.15"]
    assert rm.channel_nodes(found[0][1], found[0][2]) == ("out", "mid")
    assert rm.channel_nodes(found[1][1], found[1][2]) == ("mid", "vss")


def test_netlist_faults_are_refused():
    with pytest.raises(rm.MeasureError):
        lm.subckt(CELL, "other")
    with pytest.raises(rm.MeasureError):
        lm.subckt(CELL.replace(".ends cell", ""), "cell")
    with pytest.raises(rm.MeasureError):
        rm.devices(["rfoo a b 1k"])
    with pytest.raises(rm.MeasureError):
        rm.channel_nodes(["a", "b"], "sky130_fd_pr__nfet_01v8")


SOLVER_LOG = """Tolerances (absolute):
Matrix solver:
{}

Tolerances (absolute):
"""


def test_noise_deck_solver():
    assert rm.require_sparse(SOLVER_LOG.format("Sparse 1.3")) == "Sparse 1.3"
    with pytest.raises(rm.MeasureError):
        rm.require_sparse(SOLVER_LOG.format("KLU"))
    with pytest.raises(rm.MeasureError):
        rm.require_sparse("Error: Noise simulation is not (yet) supported with 'option KLU'.")


NAMES = ["frequency",
         "onoise.m.xf0.msky130_fd_pr__nfet_01v8", "onoise.m.xf0.msky130_fd_pr__nfet_01v8.1overf",
         "onoise.m.xf0.msky130_fd_pr__nfet_01v8.id",
         "onoise_r.xf1.rbody", "onoise_r.xf1.rbody_1overf", "onoise_r.xf1.rbody_thermal",
         "onoise_r.xf1.rhead", "onoise_r.xf1.rhead_1overf", "onoise_r.xf1.rhead_thermal",
         "onoise.m.xf10.msky130_fd_pr__pfet_01v8", "onoise.m.xf10.msky130_fd_pr__pfet_01v8.1overf",
         "onoise_spectrum"]


def raw_text(rows, names=NAMES, count=None, points=None):
    lines = ["Title: rj test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {count or len(names)}", f"No. Points: {points or len(rows)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines += [f" {index}\t{row[0]:.12e}"] + [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write_raw(path, rows, **counts):
    path.write_text(raw_text(rows, **counts))
    return str(path)


def noise_rows():
    rows = []
    for frequency in (1e6, 1e7, 1e8):
        flicker = 1e-21 * 1e6 / frequency
        rows.append([frequency, flicker + 2e-24, flicker, 2e-24, 3e-25, 0.0, 3e-25, 1e-25, 0.0,
                     1e-25, 5e-20, 5e-20, 1.0])
    return rows


def test_device_noise_from_a_rawfile(tmp_path):
    vectors = rm.read_raw(write_raw(tmp_path / "fixture.raw", noise_rows()))
    assert vectors["frequency"] == pytest.approx([1e6, 1e7, 1e8])
    white, flicker = rm.device_noise(vectors, "xf0")
    assert white == pytest.approx(2e-24)
    assert flicker == pytest.approx([1e-21, 1e-22, 1e-23])
    white, flicker = rm.device_noise(vectors, "xf1")
    assert white == pytest.approx(4e-25)
    assert flicker == pytest.approx([0.0, 0.0, 0.0])
    total, _ = rm.noise_parts(vectors, "xf10")
    assert total == pytest.approx([5e-20] * 3)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(rm.MeasureError):
        rm.read_raw(str(tmp_path / "absent.raw"))
    rows = noise_rows()
    with pytest.raises(rm.MeasureError):
        rm.read_raw(write_raw(tmp_path / "short.raw", rows, points=4))
    with pytest.raises(rm.MeasureError):
        rm.read_raw(write_raw(tmp_path / "names.raw", rows, count=14))
    bad = tmp_path / "text.raw"
    bad.write_text(raw_text(rows).replace("1.000000000000e+07", "1.0e+07x"))
    with pytest.raises(rm.MeasureError):
        rm.read_raw(str(bad))
    with pytest.raises(rm.MeasureError):
        rm.device_noise(rm.read_raw(write_raw(tmp_path / "ok.raw", rows)), "xf2")
    rows[0][2] = 2 * rows[0][1]
    with pytest.raises(rm.MeasureError):
        rm.device_noise(rm.read_raw(write_raw(tmp_path / "flicker.raw", rows)), "xf0")


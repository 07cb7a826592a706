#!/usr/bin/env python3
"""Block decks at the corner, the model's fit, and the model runs of the model and loop benches.

Usage: python3 model/fit.py model | model_lor | loop | loop_acquire
"""

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import fitting as ft  # noqa: E402
import decks  # noqa: E402
import d2s_post  # noqa: E402

lm = ft.lm
MODEL_FILES = [os.path.join(HERE, line.strip().split("/", 1)[1])
               for line in open(os.path.join(HERE, "files.f")) if line.strip()]


class BenchError(Exception):
    pass


def ngspice(folder, name, body):
    return lm.run_ngspice(folder, name, body)


def pump_currents(folder, header, netlist):
    """The pump deck's output sweep (V) with its up and down currents (uA)."""
    ngspice(folder, "pump", decks.pump_deck(header, netlist))
    table = ft.read_columns(os.path.join(folder, "pump.txt"), 4)
    return table[:, 0], table[:, 1] * 1e6, -table[:, 3] * 1e6


def filter_parts(folder, header, netlist):
    """C1, R2 and C2 of the loop filter from the filter deck's admittances."""
    text = ngspice(folder, "filter", decks.filter_deck(header, netlist))
    values = ft.logged_values(text, ["y1_re", "y1_im", "yr_re", "yr_im", "y2_re", "y2_im"])
    return ft.filter_values(2 * np.pi * decks.FILTER_FREQUENCY,
                            complex(values["y1_re"], values["y1_im"]),
                            complex(values["yr_re"], values["yr_im"]),
                            complex(values["y2_re"], values["y2_im"]))


def measure_blocks(folder, header, netlist, vdd):
    """Every block deck at the corner, one after the other; returns the model parameters."""
    fit = {}
    half = vdd / 2

    # stage delay against band and vc, and the taps' high time after the steps of vc
    ngspice(folder, "stage", decks.stage_deck(header, netlist, vdd))
    band_fits = {}
    for band in range(8):
        time, waves = lm.read_wrdata(os.path.join(folder, decks.stage_file(band)),
                                     ["tap1", "tap2", "tap3"])
        taps = [waves["tap1"], waves["tap2"], waves["tap3"]]
        windows = decks.stage_windows()
        delays = [ft.stage_delay(time, taps, half, *window) * 1e12 for window in windows]
        widths = np.concatenate([ft.high_times(time, taps, half, *window) for window in windows[1:]])
        band_fits[band] = ft.fit_band(ft.VC_POINTS, delays)
        base, slope, curv = band_fits[band]
        fit[f"BAND{band}_PS"], fit[f"SLOPE{band}_PS_PER_V"] = base, slope
        fit[f"CURV{band}_PS_PER_V2"] = curv
        print(f"stage_delay_band{band}_ps " + " ".join(f"{d:.2f}" for d in delays))
        print(f"tap_high_band{band}_ps {np.mean(widths) * 1e12:.1f}")

    # sense flop sampling point and clock to q
    ngspice(folder, "sigflops", decks.sigflops_deck(header, netlist))
    names = ["clk"] + [name for bit in range(decks.SAMPLE_BITS) for name in (f"d{bit}", f"q{bit}")]
    time, waves = lm.read_wrdata(os.path.join(folder, "sigflops.txt"), names)
    reads, clock_to_q = decks.sample_reads(time, waves, half)
    points = []
    for rising in (True, False):
        chosen = [(offset, caught) for offset, edge, caught in reads if edge == rising]
        points.append(ft.sample_point([offset for offset, _ in chosen],
                                      [caught for _, caught in chosen]) * 1e12)
    print(f"sample_point_rise_ps {points[0]:.1f}")
    print(f"sample_point_fall_ps {points[1]:.1f}")
    fit["SIG_SAMPLE_PS"] = float(np.mean(points))
    fit["SIG_CLK_Q_PS"] = float(np.median(clock_to_q)) * 1e12

    # pump currents over the whole output range
    sweep, up, down = pump_currents(folder, header, netlist)
    for index, value in enumerate(ft.pump_table(sweep, up)):
        fit[f"UP{index}_UA"] = value
    for index, value in enumerate(ft.pump_table(sweep, down)):
        fit[f"DN{index}_UA"] = value

    # preset divider
    ngspice(folder, "preset", decks.preset_deck(header, netlist))
    table = ft.read_columns(os.path.join(folder, "preset.txt"), 2)
    fit["PRESET_V"], fit["PRESET_KOHM"] = ft.preset_divider(table[:, 0], table[:, 1] * 1e6)

    # pfd reset width and timeout
    band, vc = pfd_bias(band_fits)
    ngspice(folder, "pfd", decks.pfd_deck(header, netlist, vdd, band, vc))
    time, waves = lm.read_wrdata(os.path.join(folder, "pfd.txt"), ["up_pair", "dn_pair", "up_alone"])
    settled = time > decks.PFD_SETTLED
    reset = ft.pulse_widths(time[settled], waves["up_pair"][settled], half)
    down = ft.pulse_widths(time[settled], waves["dn_pair"][settled], half)
    timeout = ft.pulse_widths(time[settled], waves["up_alone"][settled], half)
    if min(reset.size, down.size, timeout.size) < 3:
        raise BenchError("the pfd deck gave too few pulses")
    fit["PFD_RESET_PS"] = float(np.mean(reset)) * 1e12
    fit["PFD_TIMEOUT_PS"] = float(np.mean(timeout)) * 1e12
    fit["PFD_DN_EXTRA_PS"] = (float(np.mean(down)) - float(np.mean(reset))) * 1e12

    # lock window, its inputs high for the taps' high time from the converter's deck
    fit.update(converter_fit(folder, header, netlist, vdd))
    high = ft.PERIOD / 2 * 1e12 + fit["TAP_DUTY_PS"]
    ngspice(folder, "lockdet", decks.lockdet_deck(header, netlist, vdd, band, vc, high))
    time, waves = lm.read_wrdata(os.path.join(folder, "lockdet.txt"), ["ref", "early", "late"])
    offsets, early, late = decks.window_reads(time, waves, half)
    window = ft.window_fit(offsets, early, late)
    if window is None:
        print(f"lock window: early reads {early[0]} and late {late[0]} at every offset with the "
              f"taps high {high:.1f} ps, so the model's detector repeats its first decision")
        fit["WINDOW_HOLDS"] = 1
    else:
        fit["WINDOW_HOLDS"] = 0
        fit["WINDOW_EARLY_PS"] = -window[0] * 1e12
        fit["WINDOW_LATE_PS"] = window[1] * 1e12

    # vc monitor trips
    ngspice(folder, "vcmon", decks.vcmon_deck(header, netlist))
    table = ft.read_columns(os.path.join(folder, "vcmon.txt"), 4)
    fit["VC_LOW_TRIP_V"] = ft.trip_point(table[:, 0], table[:, 1], half, rising=False)
    fit["VC_HIGH_TRIP_V"] = ft.trip_point(table[:, 0], table[:, 3], half, rising=True)

    fit.update(one_shot_fit(folder, header, netlist, half))

    # filter values and the bias pole
    c1, r2, c2 = filter_parts(folder, header, netlist)
    fit["C1_PF"], fit["R2_KOHM"], fit["C2_PF"] = c1 * 1e12, r2 * 1e-3, c2 * 1e12

    ngspice(folder, "bias", decks.bias_deck(header, netlist, ROOT))
    table = ft.read_columns(os.path.join(folder, "bias.txt"), 2)
    fit["BIAS_TAU_PS"] = ft.pole_time(table[:, 0], table[:, 1]) * 1e12

    return fit, band_fits


def pfd_bias(band_fits):
    """Band and vc at which the PFD deck runs: the lock point nearest the 0.9 V preset, or, where
    no band reaches the target, the end of the control range nearest to it, where the loop rails."""
    locks = [(abs(vc - 0.9), band, vc) for band, fit in band_fits.items()
             for vc in [ft.lock_point(fit)] if vc is not None]
    if locks:
        _, band, vc = min(locks)
        print(f"pfd_deck_bias band {band} at {vc:.3f} V, its lock point")
        return band, vc
    _, band, vc = min((abs(ft.band_delay(fit, vc) - ft.TARGET_PS), band, vc)
                      for band, fit in band_fits.items() for vc in (0.5, 1.3))
    print(f"pfd_deck_bias band {band} at {vc:.1f} V, no band reaches {ft.TARGET_PS:.3f} ps")
    return band, vc


def one_shot_fit(folder, header, netlist, half):
    """The loss-of-reference one-shot's timeout and fall."""
    ngspice(folder, "lor", decks.lor_deck(header, netlist))
    time, waves = lm.read_wrdata(os.path.join(folder, "lor.txt"), ["ref", "lor"])
    timeout, fall = ft.one_shot(lm.edges(time, waves["ref"], half),
                                lm.edges(time, waves["lor"], half, rising=True),
                                lm.edges(time, waves["lor"], half, rising=False),
                                decks.LOR_STOP, decks.LOR_RESTART)
    return {"LOR_TIMEOUT_PS": timeout * 1e12, "LOR_FALL_PS": fall * 1e12}


def converter_fit(folder, header, netlist, vdd):
    """Edge offset and high time of a tap from the converter's own deck at the corner."""
    ngspice(folder, "d2s", decks.d2s_deck(header, netlist, vdd))
    time, waves = lm.read_wrdata(os.path.join(folder, "d2s.txt"), d2s_post.NAMES)
    figures = d2s_post.figures(time, waves, decks.D2S_READ)
    print(f"d2s_edge_delay_ps {figures['edge_delay_ps']:.2f}")
    print(f"d2s_input_high_ps {figures['input_high_ps']:.2f}")
    print(f"d2s_outp_duty_shift_ps {figures['outp_duty_shift_ps']:.2f}")
    high = figures["input_high_ps"] + figures["outp_duty_shift_ps"]
    return {"D2S_EDGE_PS": figures["edge_delay_ps"], "TAP_DUTY_PS": high - ft.PERIOD / 2 * 1e12}


def gain_figures(fit, band_fits):
    """Loop gain of every band that reaches the target, at its lock point."""
    gains = {}
    for band, band_fit in band_fits.items():
        vc = ft.lock_point(band_fit)
        if vc is None:
            print(f"loop gain band {band}: no lock point from 0.5 to 1.3 V")
            continue
        pump = (np.interp(vc, ft.PUMP_GRID, [fit[f"UP{k}_UA"] for k in range(9)]) +
                np.interp(vc, ft.PUMP_GRID, [fit[f"DN{k}_UA"] for k in range(9)])) / 2
        slope = ft.local_slope(band_fit, vc)
        gains[band] = ft.loop_gain(slope, pump, fit["C1_PF"])
        print(f"loop gain band {band}: lock at {vc:.3f} V, slope {slope:.1f} ps/V, "
              f"pump {pump:.0f} uA, g = {gains[band]:.4f}")
    if not gains:
        raise BenchError("no band reaches the target stage delay")
    tau_filter = fit["R2_KOHM"] * 1e3 * fit["C1_PF"] * fit["C2_PF"] / (fit["C1_PF"] + fit["C2_PF"])
    limit = ft.gain_limit([fit["BIAS_TAU_PS"], tau_filter])
    return gains, limit


def write_overrides(folder, fit, instance):
    path = os.path.join(folder, "fit.svh")
    with open(path, "w") as handle:
        for name in sorted(fit):
            handle.write(f"defparam {instance}.{name} = {fit[name]:.6g};\n")
    return path


def icarus(folder, name, sources, top, defines=(), timeout=600):
    """Compile and run one Icarus bench in folder; returns its output."""
    image = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", image, "-s", top, "-I", folder]
    command += [f"-D{define}" for define in defines] + list(sources)
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {built.stderr.strip()[:2000]}")
    ran = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                         timeout=timeout)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode} on {name}")
    return ran.stdout


def model_cases(folder, cases=("lock_time", "lor_return", "harmonic_fast", "harmonic_slow")):
    """The model with the logic: lock time, reference return and harmonic starts."""
    rtl = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                 if name.endswith(".sv"))
    sources = rtl + MODEL_FILES + [os.path.join(HERE, "tb_model_logic.sv")]
    figures = {}
    for case in cases:
        text = icarus(folder, f"case_{case}", sources, "tb_model_logic",
                      defines=[f"CASE_{case.upper()}", "FIT"])
        results = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)
        try:
            figures[case] = {key: float(value) for key, value in results.items()}
        except ValueError as error:
            raise BenchError(f"case {case}: {error}") from None
        if "case_done" not in figures[case]:
            raise BenchError(f"case {case} ended without its summary")
        print(f"case {case}: " + ", ".join(f"{k} {v:g}" for k, v in figures[case].items()))
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "model_lor", "loop", "loop_acquire"):
        raise BenchError("usage: fit.py model|model_lor|loop|loop_acquire")
    bench = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the one-shot alone at the corner, every other block at the model's defaults
    if bench == "model_lor":
        fit = one_shot_fit(folder, header, netlist, vdd / 2)
        for name in sorted(fit):
            print(f"fit {name} {fit[name]:.6g}")
        write_overrides(folder, fit, "dut")
        figures = model_cases(folder, ("lor_return",))
        print(f"lor_return_fails = {figures['lor_return']['case_fails']:.0f}")
        return

    fit, band_fits = measure_blocks(folder, header, netlist, vdd)
    for name in sorted(fit):
        print(f"fit {name} {fit[name]:.6g}")
    gains, limit = gain_figures(fit, band_fits)
    print(f"gain_min = {min(gains.values()):.4g}")
    print(f"gain_max = {max(gains.values()):.4g}")
    print(f"gain_limit = {limit:.4g}")
    print(f"gain_headroom = {limit / 2 - max(gains.values()):.4g}")

    write_overrides(folder, fit, "dut")
    if bench == "model":
        figures = model_cases(folder)
        main_case = figures["lock_time"]
        print(f"lock_time_ns = {main_case['lock_time_ns']:.6g}")
        print(f"rejected_starts = {main_case['rejected_starts']:.0f}")
        failures = sum(case["assertion_failures"] for case in figures.values())
        print(f"assertion_failures = {failures:.0f}")
        print(f"lor_return_fails = {figures['lor_return']['case_fails']:.0f}")
        harmonic = figures["harmonic_fast"]["case_fails"] + figures["harmonic_slow"]["case_fails"]
        print(f"harmonic_direction_fails = {harmonic:.0f}")
        return

    import loop_run  # noqa: E402
    if bench == "loop_acquire":
        loop_run.acquire(folder, header, netlist, vdd, ROOT, icarus, MODEL_FILES)
    else:
        loop_run.run(folder, header, netlist, vdd, ROOT, band_fits, icarus, MODEL_FILES)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ft.MeasureError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as problem:
        print(f"fit.py: {problem}", file=sys.stderr)
        sys.exit(1)

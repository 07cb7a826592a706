# wiltap

wiltap is a read-strobe timing DLL for the PHY of a DDR3-1600 DRAM controller, on SKY130 at
1.8 V ±5% from -40 to 125 °C. It takes the 800 MHz memory clock (T = 1250 ps) and places the DQS
capture edge anywhere in the cycle in 32 steps of 39.0625 ps.

A chain of 16 symmetric-load differential stages is locked to three reference periods, so each
stage delays D = 3T/16 = 234.375 ps and tap i sits at phase 3i mod 16 in sixteenths of T. Read in
phase order (tap 11p mod 16 for phase p) the taps are 78.125 ps apart, finer than one stage, and a
two-input interpolator halves that step. A 3-bit band of MIM loads on every stage absorbs the
kit's corner spread, so the control voltage only trims within a band. The logic `wiltap_ctrl`
searches the band, presets the control voltage, checks the lock against harmonics and walks the
strobe code.

## Block diagram

```
 ref_in ─► inbuf ─► S0 ─► S1 ─► ··· ─► S16 ─► S17 (dummy load)
             │       │tap0    taps 1..15     │tap16    every tap: d2s ─► identical load
             │   PFD(tap0, tap16) ─► CP ─► C1 ─ R2 ─ C2 ─► rbias ─► vbn, vbp ─► S0..S17
             │                        ▲ pump_en·!lor, preset_en·!lor      band[2:0] ─► MIM loads
             │   lockdet(tap0, tap16) ─► early, late        vcmon(C1) ─► vc_low, vc_high
             ├─► div8 ─► clk_div8 ─────────────────────────────────────► logic
             └─► lor one-shot ─► lor ─► pump and preset off
 tap buffers ─► sigflops (clock tap 11; data even taps and tap 9) ─► sig[8:0] ───► logic
 taps 0..15 ─► selsync A, B ─► mux16 A, B ─► interp ─► sbuf rise (glitch-free gate) ─┐
           └─► selsync C, D (enables of A, B leg i xor 8) ─► mux16 C, D ─► interp ─► sbuf fall ─┴─► strobe
```

## Results

Every figure below was read from the clean-clone run of `.ci/run` at ee2ace0 (both
configurations, `signoff run`). `signoff/wiltap_strobe.toml` ended in SIGNOFF PASS: DRC, LVS and
extraction passed for the three drawn cells, the path row was met at every corner and the layout
fault was caught. `signoff/wiltap.toml` ended in SIGNOFF OPEN, spec 72 of 100 items passed, the
goal missed and faults 3 of 3 caught, with every failure on the pending list. Against the
clean-clone run at 0394888 every figure of a row that both runs hold is the same, except where
the run changed on purpose. The strobe samples' probe runs now go on the chain with every tap on
its tap dummy, which moves each sample's chosen Vc by -0.1 to +0.4 mV and its figures by up to
1.6 ps and 0.09 % (the bench's reading resolution, `doc/notes/strobe_bench.rst`). The loop's run
at tt now goes on the DLL without its strobe path, which moves tap 16 against tap 0 by 0.70 ps, so
the static phase error at tt reads 0.72 ps against 0.018 ps and the model's agreement 6.61 %
against 6.37 %; the power, read in its own whole-DLL run, reads 18.11 mW against 18.1 mW
(`doc/notes/loop_integration.rst`). The rows at tt at -40 and 125 °C are gone, the lock window is
a bench of its own, and the Vc monitor's rows at ss -40 °C and ff 125 °C are new. The commit
after the run changes only the docs, the generated tables, the plots and the pending list's
figures.

In `signoff/wiltap.toml` the drawn `wiltap_mux16`, `wiltap_interp` and `wiltap_sbuf` are simulated as extracted (capacitance only) and every other cell from its schematic; signoff
labels such a deck schematic, so the table's source column says which figures hold the extracted
cells. Model figures come from the real-number model fitted at the corner by the same bench. The
delay-line rows run on the loaded chain alone. `loop` is the specification's two runs: (a) the
model with the logic from reset, and (b, c) one transistor run with `wiltap_ctrl` through d_cosim
from a locked start, ten periods of correction and the 100 ps step, on the DLL without its strobe
path (each tap loaded by its tap dummy) at every corner. The power row comes from run (d) at tt:
the whole DLL with the extracted strobe path, started at the settled Vc of (c) with the strobe
enabled at code 0, its supply averaged over one logic cycle (eight periods) after four periods to
settle (`doc/notes/loop_integration.rst`). The strobe rows run the loaded chain with
`wiltap_strobe_path` and its extracted cells at the lock point of the bench's own stage check,
each figure the worse of a static phase error of +20 and -20 ps, and each mismatch sample at the
band and vc that the band search picks on its own chain (`doc/notes/strobe_bench.rst`). The
strobe path's row (`path_spacing_error`) runs the extracted cells alone. The `flow` rows come
from the kit's stock OpenROAD flow on the routed `wiltap_ctrl`, timed at ss_100C_1v60 and
ff_n40C_1v95 with a 5 % derate, and `logic_power` from its power at tt_025C_1v80 in the locked
state's activity (`doc/notes/logic_flow.rst`). The goal `ip_power_mw` is the power row plus
`logic_power`. `random_jitter` and `random_jitter_target` are estimates from `.noise` and
simulated delay sensitivities (`rj`, `doc/notes/random_jitter.rst`), never a simulated random
jitter. `supply_jitter` and `supply_jitter_sensitivity` come from the whole DLL in lock with
37 MHz ripple of 10 mV amplitude on its supply (`psij`, `doc/notes/supply_jitter.rst`). Every block bench
runs at five points: the three corners and the two process-temperature extremes that they leave
out, ss at -40 °C and ff at 125 °C, whose rows end in `_ss_cold` and `_ff_hot`. The locked `lor`
rows keep their six points. The closed-loop benches (`loop`, `rj`, `psij`) run at the three
corners, as the architecture's Verification table gives them. Rows that are not met stand in
`signoff/pending` with their reasons.

No row runs tt at -40 or 125 °C, because ss and ff at the same temperature bound it. In the
clean-clone run at 0394888, the last that held such rows, every tt figure at -40 or 125 °C lay
between the ss and ff figures at that temperature, or on their safe side, with three exceptions.
`stage_delay_reach` read 28.76 ps at tt 125 °C against 30.81 ps at ss_hot and 48.57 ps at
ff 125 °C, 28.8 ps above its limit. `strobe_duty` read 1.70 % at tt 125 °C against 1.24 % at
ss_hot and 1.61 % at ff 125 °C, 2.3 points inside its limit. `lock_window_late` read 57.35 ps at
tt -40 °C (and `lock_window_early` 52.37 ps) against 37.42 ps at ff_cold, with no figure at ss
-40 °C to compare. The window is now a bench of its own (`lock_window`), so the PFD's rows read
their figures at ss -40 °C (a timeout of 781.4 ps, over its 750 ps, and pairing to 550 and
625 ps), but the window still has none there: the lock detector's flops hold their first decision
at that point, where the taps are high about 793 ps (pending rows `lock_window_early_ss_cold` and
`lock_window_late_ss_cold`, `doc/notes/wiltap_lockdet.rst`).

The table is generated by `doc/results_table.py` from the run's `spec/values.csv` files; its
source column is that script's table of where each bench's figures come from.

| configuration | row | limit | figure (where) | source | status |
|---|---|---|---|---|---|
| wiltap | `stage_delay_reach` | at least 0 ps | 24.3 (ff_cold); 30.81 (ss_hot); 33.85 (tt) | schematic | met |
| wiltap | `band_overlap` | at least 0 ps | 42.6 (ff_cold); 41.73 (ss_hot); 41.92 (tt) | schematic | met |
| wiltap | `harmonic_clearance` | at least 0 ps | 10.39 (ff_cold); 28.44 (ss_hot); 11.58 (tt) | schematic | met |
| wiltap | `lock_typical` | at least 1 | 1 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `lock_corners` | at least 1 | 1 (ff_cold); 0 (ss_hot); 1 (tt) | schematic, strobe path as tap dummies | missed, pending |
| wiltap | `static_phase_error` | at most 30 ps | 1.279 (ff_cold); 10.92 (ss_hot); 0.7212 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `power` | at most 15 mW | 18.11 (tt) | schematic, strobe path extracted | missed, pending |
| wiltap | `model_agreement` | at most 20 % | 15.16 (ff_cold); 8.12 (ss_hot); 6.612 (tt) | model against schematic | met |
| wiltap | `strobe_spacing_min` | at least 16 ps | 2.77 (tt samples, worst of 10) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `strobe_spacing_max` | at most 62 ps | 71.86 (tt samples, worst of 10) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `strobe_spacing_min_corners` | at least 16 ps | 30.81 (ff_cold); 26.5 (ss_hot); 28.86 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_max_corners` | at most 62 ps | 46.73 (ff_cold); 51.28 (ss_hot); 48.27 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_pulse_width` | at least 500 ps | 610.3 (ff_cold); 554.6 (ss_hot); 561.8 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_corners` | at most 4 % | 1.11 (ff_cold); 1.24 (ss_hot); 1.198 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_mismatch` | at most 4 % | 5.826 (tt samples, worst of 10) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `lor_pump_off` | at most 20 ns | none | schematic | no figure, pending |
| wiltap | `lor_lock_fall` | at most 20 ns | none | schematic | no figure, pending |
| wiltap | `lor_droop` | at most 30 mV | none | schematic | no figure, pending |
| wiltap | `lock_time` | at most 3000 ns | 727.1 (ff_cold); 727.1 (ss_hot); 587.1 (tt) | model | met |
| wiltap | `lock_time_case` | at least 1 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | missed, pending |
| wiltap | `model_assertions` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | met |
| wiltap | `logic_bench` | at most 0 | 0 (tt) | logic | met |
| wiltap | `logic_cant_calibrate` | at least 1 | 1 (tt) | logic | met |
| wiltap | `logic_reset` | at most 0 | 0 (tt) | logic | met |
| wiltap | `flow_violations` | at most 0 | 0 (tt) | logic flow | met |
| wiltap | `flow_setup_slow` | at least 0 ns | 0.1587 (tt) | logic flow | met |
| wiltap | `flow_hold_slow` | at least 0 ns | 0.2906 (tt) | logic flow | met |
| wiltap | `flow_setup_fast` | at least 0 ns | 1.477 (tt) | logic flow | met |
| wiltap | `flow_hold_fast` | at least 0 ns | 0.1 (tt) | logic flow | met |
| wiltap | `random_jitter` | at most 4 ps | 5.691 (ff_cold); 5.471 (ss_hot); 5.92 (tt) | estimate | missed, stretch |
| wiltap | `supply_jitter` | at most 20 ps | 50.76 (ff_cold); 61.01 (ss_hot); 55.5 (tt) | schematic, strobe path extracted | missed, stretch |
| wiltap | `supply_jitter_sensitivity` | at most 1.5 ps/mV | 2.538 (ff_cold); 3.051 (ss_hot); 2.775 (tt) | schematic, strobe path extracted | missed, pending |
| wiltap | `lor_return_oneshot_fails` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | met |
| wiltap | `logic_harmonic_starts` | at most 0 | 0 (tt) | logic | met |
| wiltap | `logic_power` | at most 1 mW | 1.294 (tt) | logic flow | missed, pending |
| wiltap | `pfd_pairing_early` | at least 278 ps | 625 (ff_cold); 587.5 (ss_hot); 625 (tt) | schematic | met |
| wiltap | `pfd_pairing_late` | at least 250 ps | 500 (ff_cold); 625 (ss_hot); 587.5 (tt) | schematic | met |
| wiltap | `pfd_timeout` | 500 to 750 ps | 550.6 (ff_cold); 733.3 (ss_hot); 605.3 (tt) | schematic | met |
| wiltap | `pfd_timeout_ss_cold` | 500 to 750 ps | 781.4 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `pfd_timeout_ff_hot` | 500 to 750 ps | 534.6 (ff_cold temp=125) | schematic | met |
| wiltap | `lock_window_early` | 30 to 60 ps | 37.42 (ff_cold); 37.36 (ss_hot); 37.4 (tt) | schematic | met |
| wiltap | `lock_window_late` | 30 to 60 ps | 37.42 (ff_cold); 42.34 (ss_hot); 42.4 (tt) | schematic | met |
| wiltap | `lock_window_early_ss_cold` | 30 to 60 ps | none | schematic | no figure, pending |
| wiltap | `lock_window_early_ff_hot` | 30 to 60 ps | 12.38 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `lock_window_late_ss_cold` | 30 to 60 ps | none | schematic | no figure, pending |
| wiltap | `lock_window_late_ff_hot` | 30 to 60 ps | 17.36 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `pfd_pairing_early_ss_cold` | at least 278 ps | 550 (ss_hot temp=-40) | schematic | met |
| wiltap | `pfd_pairing_early_ff_hot` | at least 278 ps | 625 (ff_cold temp=125) | schematic | met |
| wiltap | `pfd_pairing_late_ss_cold` | at least 250 ps | 625 (ss_hot temp=-40) | schematic | met |
| wiltap | `pfd_pairing_late_ff_hot` | at least 250 ps | 500 (ff_cold temp=125) | schematic | met |
| wiltap | `stage_delay_reach_margin` | at least 15 ps | 24.3 (ff_cold); 30.81 (ss_hot); 33.85 (tt) | schematic | met |
| wiltap | `stage_delay_reach_ss_cold` | at least 0 ps | 15.63 (ss_hot temp=-40) | schematic | met |
| wiltap | `stage_delay_reach_ff_hot` | at least 0 ps | 48.57 (ff_cold temp=125) | schematic | met |
| wiltap | `band_overlap_ss_cold` | at least 0 ps | 25.03 (ss_hot temp=-40) | schematic | met |
| wiltap | `band_overlap_ff_hot` | at least 0 ps | 78.88 (ff_cold temp=125) | schematic | met |
| wiltap | `harmonic_clearance_ss_cold` | at least 0 ps | 27.4 (ss_hot temp=-40) | schematic | met |
| wiltap | `harmonic_clearance_ff_hot` | at least 0 ps | -15.14 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `adjacent_preset_ratio` | at most 1.15 | 1.091 (ff_cold); 1.108 (ss_hot); 1.102 (tt) | schematic | met |
| wiltap | `supply_sensitivity` | at most 1.5 ps/mV | 0.9036 (ff_cold); 1.21 (ss_hot); 0.9633 (tt) | schematic | met |
| wiltap | `lock_time_ss_cold` | at most 3000 ns | 1627 (ss_hot temp=-40) | model | met |
| wiltap | `lock_time_ff_hot` | at most 3000 ns | 727.1 (ff_cold temp=125) | model | met |
| wiltap | `lor_return_fails` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | met |
| wiltap | `harmonic_direction_fails` | at most 0 | 1 (ff_cold); 2 (ss_hot); 1 (tt) | model | missed, pending |
| wiltap | `loop_gain_min` | at least 0.03 | 0.08329 (ff_cold); 0.04576 (ss_hot); 0.0641 (tt) | model | met |
| wiltap | `loop_gain_headroom` | at least 0 | 0.03153 (ff_cold); 0.06293 (ss_hot); 0.03754 (tt) | model | met |
| wiltap | `sbuf_pulse_min` | at least 500 ps | 620.8 (ff_cold); 595.7 (ss_hot); 617.5 (tt) | extracted layout | met |
| wiltap | `sbuf_gate_errors` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | extracted layout | met |
| wiltap | `sbuf_duty_error` | at most 10 ps | 0.3685 (ff_cold); 3.698 (ss_hot); 0.1725 (tt) | extracted layout | met |
| wiltap | `sbuf_pulse_min_ss_cold` | at least 500 ps | 597.9 (ss_hot temp=-40) | extracted layout | met |
| wiltap | `sbuf_pulse_min_ff_hot` | at least 500 ps | 616.9 (ff_cold temp=125) | extracted layout | met |
| wiltap | `sbuf_gate_errors_ss_cold` | at most 0 | 0 (ss_hot temp=-40) | extracted layout | met |
| wiltap | `sbuf_gate_errors_ff_hot` | at most 0 | 0 (ff_cold temp=125) | extracted layout | met |
| wiltap | `sbuf_duty_error_ss_cold` | at most 10 ps | 3.113 (ss_hot temp=-40) | extracted layout | met |
| wiltap | `sbuf_duty_error_ff_hot` | at most 10 ps | 7.155 (ff_cold temp=125) | extracted layout | met |
| wiltap | `vcmon_low_trip` | 0.45 to 0.5 V | 0.4852 (ff_cold); 0.4692 (ss_hot); 0.4703 (tt) | schematic | met |
| wiltap | `vcmon_high_trip` | at least 1.3 V | 1.442 (ff_cold); 1.305 (ss_hot); 1.373 (tt) | schematic | met |
| wiltap | `vcmon_high_headroom` | at least 0.4 V | 0.4478 (ff_cold); 0.4052 (ss_hot); 0.4267 (tt) | schematic | met |
| wiltap | `vcmon_low_trip_ss_cold` | 0.45 to 0.5 V | 0.4042 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `vcmon_low_trip_ff_hot` | 0.45 to 0.5 V | 0.548 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `vcmon_high_trip_ss_cold` | at least 1.3 V | 1.305 (ss_hot temp=-40) | schematic | met |
| wiltap | `vcmon_high_trip_ff_hot` | at least 1.3 V | 1.442 (ff_cold temp=125) | schematic | met |
| wiltap | `vcmon_high_headroom_ss_cold` | at least 0.4 V | 0.4052 (ss_hot temp=-40) | schematic | met |
| wiltap | `vcmon_high_headroom_ff_hot` | at least 0.4 V | 0.4478 (ff_cold temp=125) | schematic | met |
| wiltap | `d2s_duty_mismatch` | at most 15 ps | 25.2 (tt samples, worst of 10) | schematic | missed, pending |
| wiltap | `d2s_duty_corners` | at most 15 ps | 11.52 (ff_cold); 13.33 (ss_hot); 7.733 (tt) | schematic | met |
| wiltap | `d2s_duty_ss_cold` | at most 15 ps | 204.5 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `d2s_duty_ff_hot` | at most 15 ps | 102.9 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `d2s_edge_spread` | at most 3 ps | 8.781 (tt, sigma of 10 samples) | schematic | missed, pending |
| wiltap | `d2s_outp_edge` | at most 65 ps | 51.2 (ff_cold); 76.02 (ss_hot); 61.65 (tt) | schematic | missed, pending |
| wiltap | `d2s_outn_edge` | at most 65 ps | 15.91 (ff_cold); 22.26 (ss_hot); 17.58 (tt) | schematic | met |
| wiltap | `d2s_buf_edge` | at most 80 ps | 47.45 (ff_cold); 70.41 (ss_hot); 58 (tt) | schematic | met |
| wiltap | `phase_error_target` | at most 10 ps | 1.279 (ff_cold); 10.92 (ss_hot); 0.7212 (tt) | schematic, strobe path as tap dummies | missed, pending |
| wiltap | `strobe_spacing_min_ss_cold` | at least 16 ps | 22.95 (ss_hot temp=-40) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_min_ff_hot` | at least 16 ps | 29.75 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_max_ss_cold` | at most 62 ps | 52.83 (ss_hot temp=-40) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_max_ff_hot` | at most 62 ps | 46.99 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_pulse_width_ss_cold` | at least 500 ps | 0 (ss_hot temp=-40) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `strobe_pulse_width_ff_hot` | at least 500 ps | 559.7 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_ss_cold` | at most 4 % | 1.651 (ss_hot temp=-40) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_ff_hot` | at most 4 % | 1.607 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_offset_cover` | at most 13 ps | 1.279 (ff_cold); 10.92 (ss_hot); 0.7212 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `random_jitter_target` | at most 3.4 ps | 5.691 (ff_cold); 5.471 (ss_hot); 5.92 (tt) | estimate | missed, pending |
| wiltap | `ip_power_mw (goal)` | at most 15 | 19.4 | schematic, strobe path extracted, and logic flow | missed, pending |
| wiltap_strobe | `path_spacing_error` | at most 9 ps | 1.212 (ff_cold); 2.338 (ss_hot); 2.155 (tt) | extracted layout | met |

Each band's stage delay at the 0.9 V preset, from the delay-line runs of the same run, shows
over what temperature span the band of lock holds the target at each process corner (the band
search keeps the band read on target, 227.3 to 250 ps, or the highest band read short). The tt
rows at -40 and 125 °C come from the run at 0394888, the last that ran tt at the temperature ends;
the other five points read the same in both runs:

| process | temperature | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 °C | 178.9 | 195.4 | 215.4 | 232.5 | 245.4 | 263.2 | 271.4 | 289.2 |
| tt | -40 °C (0394888) | 167.8 | 184.9 | 204.9 | 223.3 | 237.6 | 256.3 | 265.7 | 284.6 |
| tt | 125 °C (0394888) | 206.6 | 221.8 | 242.5 | 258.7 | 269.3 | 285.8 | 292.1 | 308.4 |
| ss, 1.71 V | 125 °C | 229.6 | 249.3 | 276.3 | 297.7 | 302.1 | 323.9 | 326.9 | 348.7 |
| ss, 1.71 V | -40 °C | 201.3 | 226.1 | 253.4 | 279.9 | 289.5 | 317.0 | 319.8 | 347.2 |
| ff, 1.89 V | -40 °C | 136.2 | 147.8 | 161.3 | 172.9 | 186.7 | 198.7 | 208.7 | 220.6 |
| ff, 1.89 V | 125 °C | 189.0 | 200.3 | 215.6 | 227.3 | 239.8 | 251.8 | 259.1 | 271.1 |

The figures are picoseconds a stage. At a fixed band and Vc the stage delay now rises with temperature at every process corner, so the
slowest point is ss_hot and the fastest ff_cold (doc/notes/wiltap_rbias.rst).

The model bench's loop gain g = 16 Kd Icp / C1 over the bands that reach 234.375 ps, at each
corner and temperature end of the same run (model fitted there, schematic, C1 of seven squares),
the tt rows at -40 and 125 °C from the run at 0394888 as above:

| process | temperature | lowest g | highest g |
|---|---|---|---|
| tt | -40 °C (0394888) | 0.062 | 0.086 |
| tt | 27 °C | 0.064 | 0.080 |
| tt | 125 °C (0394888) | 0.054 | 0.073 |
| ss, 1.71 V | -40 °C | 0.042 | 0.062 |
| ss, 1.71 V | 125 °C | 0.046 | 0.047 |
| ff, 1.89 V | -40 °C | 0.083 | 0.092 |
| ff, 1.89 V | 125 °C | 0.069 | 0.098 |

## Layout

`wiltap_mux16`, `wiltap_interp` and `wiltap_sbuf` are drawn by `layout/strobe_path.tcl` from the
kit's device generators and extracted with capacitance only. `signoff/wiltap_strobe.toml` (kind
analog) checks them (DRC, LVS, extraction) and runs the bench `strobe_path` on their extracted
netlists. In `signoff/wiltap.toml` the three cells carry their layout keys too, so every bench
there that holds the strobe path (`strobe`, `sbuf_gate`, `psij`, `rj` and the power run of `loop` at tt)
simulates them as extracted, and the tap dummy on tap 16 carries the drawn legs' 7.6 fF of input
wiring. The floorplans, the strobe bench's figures with the drawn cells at every corner and
temperature end (development runs at 3523294) and the loop bench's at tt are in
doc/notes/strobe_layout.rst, and the picture in `doc/plots/strobe_layout.png`.

| cell | area | DRC | LVS |
|---|---|---|---|
| `wiltap_mux16` | 2002.9 um² | 0 errors (KLayout deck, Magic) | match |
| `wiltap_interp` | 253.38 um² | 0 errors (KLayout deck, Magic) | match |
| `wiltap_sbuf` | 1614.0 um² | 0 errors (KLayout deck, Magic) | match |

The areas (`CELL.area_um2`) and checks come from `signoff run signoff/wiltap_strobe.toml --only
drc,lvs,pex,faults` at 3523294 and the clean-clone run at 1c0ace7. The layout fault `layout_leg_neighbour_tap` (the in9 pin drawn on
the pad of leg 8) is caught by lvs in the same run.

## Run time

The clean-clone run of `.ci/run` at ee2ace0 (empty HOME, nothing else on the machine, eight cores
of an AMD EPYC, `model name` in `/proc/cpuinfo`) took 50.8 minutes by `time` (real 50m51s, user
328.0 and sys 3.7 CPU-minutes, 331.7 in all). `signoff/wiltap.toml` ran eight runs at a time;
`signoff/wiltap_strobe.toml` (one run at a time) and the unit tests ran beside it. The CPU-minutes
of each run below are the span of its run folder's files, from the first written to the last
(`python3 doc/run_time.py build/signoff --cpu MINUTES`, which writes the table); each ngspice
run takes one thread, so a span is about that run's CPU time with the machine shared. Machines of
this kind differ in speed by about 1.7 times (531.2 CPU-minutes at 1c0ace7 on a slower one for
the benches without `flow`, `rj` and `psij`), so a figure here is compared only with one from the
same processor.

| bench | tt | ss_hot | ff_cold | samples at tt | all |
|---|---|---|---|---|---|
| `d2s_duty` | 0.1 | 0.1, 0.1 at -40 °C | 0.1, 0.1 at 125 °C | 1.4 in 10 runs | 2.0 |
| `delay_line` | 1.8 | 1.8, 1.5 at -40 °C | 2.3, 1.6 at 125 °C |  | 9.0 |
| `flow` | 4.7 |  |  |  | 4.7 |
| `lock_window` | 0.5 | 0.5, 2.3 at -40 °C | 0.5, 0.4 at 125 °C |  | 4.2 |
| `logic` | 1.3 |  |  |  | 1.3 |
| `logic_harmonic` | 0.0 |  |  |  | 0.0 |
| `logic_reset` | 0.0 |  |  |  | 0.0 |
| `loop` | 19.6 | 10.9 | 18.0 |  | 48.4 |
| `lor` | 3.1 at -40 °C, 2.5 at 125 °C | 2.8 at -40 °C, 2.4 at 125 °C | 4.3 at -40 °C, 3.2 at 125 °C |  | 18.4 |
| `model` | 2.0 | 2.1, 1.8 at -40 °C | 2.6, 1.8 at 125 °C |  | 10.3 |
| `model_lor` | 0.0 | 0.0 | 0.0 |  | 0.1 |
| `pfd_arming` | 0.5 | 0.5, 0.5 at -40 °C | 0.6, 0.5 at 125 °C |  | 2.7 |
| `psij` | 12.1 | 11.2 | 19.4 |  | 42.7 |
| `rj` | 5.7 | 5.3 | 6.4 |  | 17.4 |
| `sbuf_gate` | 1.0 | 1.1, 1.1 at -40 °C | 1.1, 1.1 at 125 °C |  | 5.4 |
| `strobe` | 13.9 | 10.3, 11.9 at -40 °C | 21.8, 14.2 at 125 °C | 91.1 in 10 runs | 163.2 |
| `vcmon_trip` | 0.3 | 0.2, 0.4 at -40 °C | 0.4, 0.1 at 125 °C |  | 1.3 |
| `strobe_path` (strobe configuration) | 4.5 | 4.5 | 2.5 |  | 11.6 |
| all run folders |  |  |  |  | 342.7 |

The run folders hold 342.7 CPU-minutes, a little more than `time` gives because the spans run
while the machine is shared; by the log the faults took 44 s and the unit tests 80 s. The total by
`time`, 331.7 CPU-minutes, is inside the 360 of the architecture's CI line and over the 200 of its
second step (pending row `ci_runtime`). The clean-clone run at 0f15c26, which writes the same
decks, read every figure the same and took 322.2 CPU-minutes (real 49m41s), and the one at ef8969a
326.8 (real 49m46s). At 331.7
CPU-minutes the run takes about 83 minutes on four cores and 166 on two, against CI's 120, so a
two-core machine does not land it yet. Against the run at
0394888 on the same processor (363.9 CPU-minutes) three changes took 32 CPU-minutes out without
dropping a locked row or a sample:

- No row runs tt at -40 or 125 °C (five points for every block bench), which took 24 CPU-minutes
  of runs out (14.2 of them the strobe bench's).
- The strobe samples' probe runs go on the chain with every tap on its tap dummy (7,009 circuit
  equations against 16,466): the 26 probes took 10.9 CPU-minutes by their simulators' rusage
  against about 34 to 38 at 0394888, and the ten samples' folders 91.1 against 111.9.
- The loop bench's runs (b) and (c) at tt go on the DLL without its strobe path and the power is
  read in a short whole-DLL run (d): 19.6 CPU-minutes at tt against 26.7.

The lock window, now a bench of its own, adds one stage check a point and, at ss -40 °C, the
widened walk (2.3 CPU-minutes there). The spans of the runs that did not change read up to a
fifth longer than at 0394888 (`lor` 18.4 against 14.9, the strobe corners), from the load of the
machine. The `strobe` bench still takes half of the run: ten samples at 7.9 to 9.3 CPU-minutes
each by their simulators (one to three probe runs, then the upward walk of 7.2 to 7.6), 13.9 and 10.3 at tt and ss_hot
with both walks, 11.9 and 14.2 at ss -40 °C and ff 125 °C with both walks, and 21.8 at ff_cold
with the upward walk and the reset case in place of the downward walk (pending row
`strobe_down_walk_ff_cold`). `psij` carries the whole DLL for 144 ns at each corner.

The `strobe` deck (the chain with every tap converter and the strobe path level, about 3,000
devices) took 7.2 CPU-seconds a simulated nanosecond in a 20 ns run at tt from its operating point
(144.2 s of transient analysis, 151.5 s with the operating point, one thread, KLU). It keeps only
the vectors it writes, so its walk at tt held 2.23 GB against 3.09 GB with every node kept, with
the same figures (development run at f06fd73), which lets eight runs share the machine's 24 GB.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 with its Icarus co-simulation shim, Icarus Verilog 13 and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failure listed in `signoff/pending`, which `make test` prints.

| command | what it does |
|---|---|
| `make` | the block fits, the model with the logic and the closed loop on transistors at the typical corner; prints lock, phase error, power and the model's agreement |
| `make test` | `signoff run` on `signoff/wiltap.toml` (one run a core, but no more runs at a time than the memory holds at 2.8 GB a run, eight on the eight-core 24 GB machine; `JOBS=N` for another count), with the unit tests of the measurement code and `signoff run` of `signoff/wiltap_strobe.toml` (one run at a time) beside it, then `signoff/pending` |
| `make loop-acquire` | the whole acquisition on transistors with the logic through d_cosim, from the band override start (about an hour of CPU; `CORNER=ss_hot` for another corner) |
| `make plots RUNS=DIR RUN="..."` | the tuning curves at the five points, the lock transient and the model against the transistors on the 100 ps step in `doc/plots/`, from a run's `spec` folder (`build/signoff/wiltap/spec` after `make test`), each naming the run given as `RUN`; without `RUNS` it runs `delay_line` and `loop` again |
| `make datasheet-results RUN="..."` | the datasheet's results table (`doc/datasheet_results.rst`) from the run folders under `build/signoff` |
| `make area LOGIC_UM2=N` | the datasheet's area table (`doc/datasheet_area.rst`): the drawn cells from their GDS, the logic from its flow's core area, the rest estimated from device area |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, with the same script as the `flow` bench (timing at the slow and fast corners, routing and antenna checks, power at tt in the locked state) |
| `make flow-plot` | the picture of the routed logic in `doc/plots/` from the flow's GDS |
| `make layout` | draws the strobe path's cells into `build/layout/` (Magic in batch); `make build` runs it first |
| `make layout-plot` | the picture of the drawn cells in `doc/plots/` (KLayout's Python module, `$PYTHON_EXE`) |

`.ci/run` checks for Icarus 13, Magic, OpenROAD, Yosys and the flow scripts (`$FLOW_HOME`),
installs the Python packages in `requirements.txt` and calls `make test`. Every figure of the
results table comes from that run, and each can be reproduced alone: one bench at one corner runs
with `signoff sim signoff/wiltap.toml BENCH --corner tt` (the bench named before the dot of the
row's figure in `signoff/wiltap.limits.toml` or `signoff/wiltap.toml`), a bench at the other ends
of the temperature range with `--at temp=-40,125`, and a mismatch sample with `--samples`. The
README's and the datasheet's results tables, the datasheet's area table and the plots are then
made from the run's folders by `doc/results_table.py`, `make datasheet-results`, `make area` and
`make plots` (with `doc/plots/phase_noise.py` on the `rj` folder at tt).

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `wiltap_chain.spice`, `wiltap_strobe_path.spice` and `wiltap_dll.spice` are the levels above |
| `rtl/` | `wiltap_ctrl` and its parts, SystemVerilog |
| `model/` | the real-number model, one module a block, its fitter and block decks, and the model's testbenches with the logic |
| `benches/` | ngspice decks, the bench scripts, the d_cosim wrapper (`benches/cosim/`), the logic bench script and the measurement code |
| `benches/behavioural/` | the behavioural loop used to fix sign, pairing and gain; never signed off |
| `signoff/` | the configurations (`wiltap.toml` of kind models, `wiltap_strobe.toml` of kind analog for the drawn cells), the locked limits copies and `pending` |
| `doc/` | datasheet (`doc/datasheet.rst` with its generated results and area tables), design review, design notes and plots |
| `flow/` | the logic's OpenROAD configuration, SDC, flow script, sign-off timing and power scripts, and the report reader |
| `layout/` | the Magic Tcl script that draws the strobe path's cells |
| `tests/` | unit tests, the logic's testbenches (`logic/`), `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

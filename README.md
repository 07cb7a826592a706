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

Every figure below was read from the clean-clone run of `.ci/run` at a401fdf (both
configurations, `signoff run`), which ended with exit 0. `signoff/wiltap_strobe.toml` ended in
SIGNOFF PASS: DRC, LVS and extraction passed for the three drawn cells, the path row was met at
every corner and the layout fault was caught. `signoff/wiltap.toml` ended in SIGNOFF OPEN with
every failure on the pending list: spec 91 of 113 items passed, the goal is missed and the six
planted faults were caught. Against the clean-clone runs at d676413 and 011fbc8 one change moved
figures on purpose. The lock detector's clock nodes are precharged by 2 um pfets in place of 1 um,
so that each node refills within its tap's low time at ss -40 °C, where the converters hold the
taps high 790 to 850 ps (`doc/notes/wiltap_lockdet.rst`). The detector there no longer repeats its
last decision: the new `lock_hold` rows are met at the five points, the `lor` rows read figures
at ss -40 °C and are met at all six points, and the window walk finds a window there (82.35 and
82.44 ps, over 60 ps). Elsewhere the window is up to 5 ps longer a side (42.38 and 47.37 ps at
tt, 17.35 and 22.41 ps at ff 125 °C, still under 30 ps). The model's lock window is now fitted
with the taps' high time at each point. The static phase error reads 1.45, 8.22 and 0.53 ps at
tt, ss_hot and ff_cold (1.56, 8.39 and 0.46 ps before) and the model's agreement 2.67, 0.79 and
3.72 %, because the detector's wider pfets load taps 0 and 16. The power row reads 14.64 mW. The
commit after the run changes only the docs, the generated tables and the pending list's figures.

In `signoff/wiltap.toml` the drawn `wiltap_mux16`, `wiltap_interp` and `wiltap_sbuf` are simulated as extracted (capacitance only) and every other cell from its schematic; signoff
labels such a deck schematic, so the table's source column says which figures hold the extracted
cells. Model figures come from the real-number model fitted at the corner by the same bench. The
delay-line rows run on the loaded chain alone. `loop` is the specification's two runs: (a) the
model with the logic from reset, and (b, c) one transistor run with `wiltap_ctrl` through d_cosim
from a locked start, ten periods of correction and the 100 ps step, on the DLL without its strobe
path (each tap loaded by its tap dummy) at every corner. The power row comes from run (d) at tt:
the whole DLL with the extracted strobe path, started at the settled Vc of (c) with the strobe
enabled at code 0, its supply averaged over one logic cycle (eight periods) after four periods to
settle, every block on a supply source of its own (`doc/notes/loop_integration.rst`, power table
below). The strobe rows run the loaded chain with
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
-40 °C to compare. The window is a bench of its own (`lock_window`), so the PFD's rows read
their figures at ss -40 °C (a timeout of 781.6 ps, over its 750 ps, and pairing to 550 and
625 ps). With the lock detector's clock nodes now refilled within the taps' low time, the window
has a figure at ss -40 °C too, 82.35 and 82.44 ps (pending rows `lock_window_early_ss_cold` and
`lock_window_late_ss_cold`), and development runs with the same cell read 57.3 and 62.4 ps at
tt -40 °C, between ff_cold and ss -40 °C (`doc/notes/wiltap_lockdet.rst`).

The table is generated by `doc/results_table.py` from the run's `spec/values.csv` files; its
source column is that script's table of where each bench's figures come from.

| configuration | row | limit | figure (where) | source | status |
|---|---|---|---|---|---|
| wiltap | `stage_delay_reach` | at least 0 ps | 24.3 (ff_cold); 30.77 (ss_hot); 33.85 (tt) | schematic | met |
| wiltap | `band_overlap` | at least 0 ps | 42.6 (ff_cold); 41.73 (ss_hot); 41.93 (tt) | schematic | met |
| wiltap | `harmonic_clearance` | at least 0 ps | 10.39 (ff_cold); 28.44 (ss_hot); 11.58 (tt) | schematic | met |
| wiltap | `lock_typical` | at least 1 | 1 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `lock_corners` | at least 1 | 1 (ff_cold); 0 (ss_hot); 1 (tt) | schematic, strobe path as tap dummies | missed, pending |
| wiltap | `static_phase_error` | at most 30 ps | 0.5251 (ff_cold); 8.22 (ss_hot); 1.446 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `power` | at most 15 mW | 14.64 (tt) | schematic, strobe path extracted | met |
| wiltap | `model_agreement` | at most 20 % | 3.715 (ff_cold); 0.7924 (ss_hot); 2.667 (tt) | model against schematic | met |
| wiltap | `strobe_spacing_min` | at least 16 ps | 7.558 (tt samples, worst of 10) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `strobe_spacing_max` | at most 62 ps | 70.12 (tt samples, worst of 10) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `strobe_spacing_min_corners` | at least 16 ps | 29.98 (ff_cold); 26.37 (ss_hot); 28.71 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_max_corners` | at most 62 ps | 46.81 (ff_cold); 51.28 (ss_hot); 48.04 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_pulse_width` | at least 500 ps | 610.4 (ff_cold); 554.6 (ss_hot); 562.1 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_corners` | at most 4 % | 1.045 (ff_cold); 1.241 (ss_hot); 1.195 (tt) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_mismatch` | at most 4 % | 5.275 (tt samples, worst of 10) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `lor_pump_off` | at most 20 ns | 5.616 (ff_cold temp=-40); 5.96 (ff_cold temp=125); 9.071 (ss_hot temp=-40); 9.664 (ss_hot temp=125); 7.384 (tt temp=-40); 7.702 (tt temp=125) | schematic | met |
| wiltap | `lor_lock_fall` | at most 20 ns | 5.823 (ff_cold temp=-40); 6.172 (ff_cold temp=125); 9.309 (ss_hot temp=-40); 9.788 (ss_hot temp=125); 7.58 (tt temp=-40); 7.899 (tt temp=125) | schematic | met |
| wiltap | `lor_droop` | at most 30 mV | 0.692 (ff_cold temp=-40); 10.27 (ff_cold temp=125); 0.8933 (ss_hot temp=-40); 0.619 (ss_hot temp=125); 0.7456 (tt temp=-40); 1.372 (tt temp=125) | schematic | met |
| wiltap | `lock_time` | at most 3000 ns | 727.1 (ff_cold); 727.1 (ss_hot); 587.1 (tt) | model | met |
| wiltap | `lock_time_case` | at least 1 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | missed, pending |
| wiltap | `model_assertions` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | met |
| wiltap | `logic_bench` | at most 0 | 0 (tt) | logic | met |
| wiltap | `logic_cant_calibrate` | at least 1 | 1 (tt) | logic | met |
| wiltap | `logic_reset` | at most 0 | 0 (tt) | logic | met |
| wiltap | `flow_violations` | at most 0 | 0 (tt) | logic flow | met |
| wiltap | `flow_setup_slow` | at least 0 ns | 0.493 (tt) | logic flow | met |
| wiltap | `flow_hold_slow` | at least 0 ns | 0.263 (tt) | logic flow | met |
| wiltap | `flow_setup_fast` | at least 0 ns | 1.548 (tt) | logic flow | met |
| wiltap | `flow_hold_fast` | at least 0 ns | 0.1 (tt) | logic flow | met |
| wiltap | `random_jitter` | at most 4 ps | 5.637 (ff_cold); 5.478 (ss_hot); 5.927 (tt) | estimate | missed, stretch |
| wiltap | `supply_jitter` | at most 20 ps | 50.07 (ff_cold); 62.13 (ss_hot); 55 (tt) | schematic, strobe path extracted | missed, stretch |
| wiltap | `supply_jitter_sensitivity` | at most 1.5 ps/mV | 2.504 (ff_cold); 3.106 (ss_hot); 2.75 (tt) | schematic, strobe path extracted | missed, pending |
| wiltap | `lor_return_oneshot_fails` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | met |
| wiltap | `logic_harmonic_starts` | at most 0 | 0 (tt) | logic | met |
| wiltap | `logic_power` | at most 1 mW | 0.7056 (tt) | logic flow | met |
| wiltap | `flow_gating_setup_slow` | at least 0 ns | 1.537 (tt) | logic flow | met |
| wiltap | `flow_gating_hold_slow` | at least 0 ns | 1.525 (tt) | logic flow | met |
| wiltap | `flow_gating_setup_fast` | at least 0 ns | 5.758 (tt) | logic flow | met |
| wiltap | `flow_gating_hold_fast` | at least 0 ns | 0.475 (tt) | logic flow | met |
| wiltap | `pfd_pairing_early` | at least 278 ps | 625 (ff_cold); 587.5 (ss_hot); 625 (tt) | schematic | met |
| wiltap | `pfd_pairing_late` | at least 250 ps | 500 (ff_cold); 625 (ss_hot); 587.5 (tt) | schematic | met |
| wiltap | `pfd_timeout` | 500 to 750 ps | 550.6 (ff_cold); 733.4 (ss_hot); 605.4 (tt) | schematic | met |
| wiltap | `pfd_timeout_ss_cold` | 500 to 750 ps | 781.6 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `pfd_timeout_ff_hot` | 500 to 750 ps | 534.4 (ff_cold temp=125) | schematic | met |
| wiltap | `lock_window_early` | 30 to 60 ps | 37.41 (ff_cold); 42.28 (ss_hot); 42.38 (tt) | schematic | met |
| wiltap | `lock_window_late` | 30 to 60 ps | 42.42 (ff_cold); 47.25 (ss_hot); 47.37 (tt) | schematic | met |
| wiltap | `lock_window_early_ss_cold` | 30 to 60 ps | 82.35 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `lock_window_early_ff_hot` | 30 to 60 ps | 17.35 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `lock_window_late_ss_cold` | 30 to 60 ps | 82.44 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `lock_window_late_ff_hot` | 30 to 60 ps | 22.41 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `lock_hold_settled` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | schematic | met |
| wiltap | `lock_hold_settled_ss_cold` | at most 0 | 0 (ss_hot temp=-40) | schematic | met |
| wiltap | `lock_hold_settled_ff_hot` | at most 0 | 0 (ff_cold temp=125) | schematic | met |
| wiltap | `lock_hold_loss` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | schematic | met |
| wiltap | `lock_hold_loss_ss_cold` | at most 0 | 0 (ss_hot temp=-40) | schematic | met |
| wiltap | `lock_hold_loss_ff_hot` | at most 0 | 0 (ff_cold temp=125) | schematic | met |
| wiltap | `pfd_pairing_early_ss_cold` | at least 278 ps | 550 (ss_hot temp=-40) | schematic | met |
| wiltap | `pfd_pairing_early_ff_hot` | at least 278 ps | 625 (ff_cold temp=125) | schematic | met |
| wiltap | `pfd_pairing_late_ss_cold` | at least 250 ps | 625 (ss_hot temp=-40) | schematic | met |
| wiltap | `pfd_pairing_late_ff_hot` | at least 250 ps | 500 (ff_cold temp=125) | schematic | met |
| wiltap | `stage_delay_reach_margin` | at least 15 ps | 24.3 (ff_cold); 30.77 (ss_hot); 33.85 (tt) | schematic | met |
| wiltap | `stage_delay_reach_ss_cold` | at least 0 ps | 15.63 (ss_hot temp=-40) | schematic | met |
| wiltap | `stage_delay_reach_ff_hot` | at least 0 ps | 48.58 (ff_cold temp=125) | schematic | met |
| wiltap | `band_overlap_ss_cold` | at least 0 ps | 25.03 (ss_hot temp=-40) | schematic | met |
| wiltap | `band_overlap_ff_hot` | at least 0 ps | 78.91 (ff_cold temp=125) | schematic | met |
| wiltap | `harmonic_clearance_ss_cold` | at least 0 ps | 27.4 (ss_hot temp=-40) | schematic | met |
| wiltap | `harmonic_clearance_ff_hot` | at least 0 ps | -15.13 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `adjacent_preset_ratio` | at most 1.15 | 1.092 (ff_cold); 1.108 (ss_hot); 1.102 (tt) | schematic | met |
| wiltap | `supply_sensitivity` | at most 1.5 ps/mV | 0.9044 (ff_cold); 1.209 (ss_hot); 0.9623 (tt) | schematic | met |
| wiltap | `lock_time_ss_cold` | at most 3000 ns | 727.1 (ss_hot temp=-40) | model | met |
| wiltap | `lock_time_ff_hot` | at most 3000 ns | 727.1 (ff_cold temp=125) | model | met |
| wiltap | `lor_return_fails` | at most 0 | 0 (ff_cold); 0 (ss_hot); 0 (tt) | model | met |
| wiltap | `harmonic_direction_fails` | at most 0 | 1 (ff_cold); 2 (ss_hot); 1 (tt) | model | missed, pending |
| wiltap | `loop_gain_min` | at least 0.03 | 0.0856 (ff_cold); 0.04311 (ss_hot); 0.06343 (tt) | model | met |
| wiltap | `loop_gain_headroom` | at least 0 | 0.0286 (ff_cold); 0.06508 (ss_hot); 0.03721 (tt) | model | met |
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
| wiltap | `d2s_duty_mismatch` | at most 15 ps | 25.84 (tt samples, worst of 10) | schematic | missed, pending |
| wiltap | `d2s_duty_corners` | at most 15 ps | 12.1 (ff_cold); 12.58 (ss_hot); 8.426 (tt) | schematic | met |
| wiltap | `d2s_duty_ss_cold` | at most 15 ps | 204.3 (ss_hot temp=-40) | schematic | missed, pending |
| wiltap | `d2s_duty_ff_hot` | at most 15 ps | 102.7 (ff_cold temp=125) | schematic | missed, pending |
| wiltap | `d2s_edge_spread` | at most 3 ps | 8.749 (tt, sigma of 10 samples) | schematic | missed, pending |
| wiltap | `d2s_outp_edge` | at most 65 ps | 50.25 (ff_cold); 75.32 (ss_hot); 60.8 (tt) | schematic | missed, pending |
| wiltap | `d2s_outn_edge` | at most 65 ps | 15.93 (ff_cold); 22.31 (ss_hot); 17.58 (tt) | schematic | met |
| wiltap | `d2s_buf_edge` | at most 80 ps | 47.48 (ff_cold); 70.35 (ss_hot); 57.95 (tt) | schematic | met |
| wiltap | `phase_error_target` | at most 10 ps | 0.5251 (ff_cold); 8.22 (ss_hot); 1.446 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `pump_offset` | at most 13 ps | 7.035 (ff_cold); 11.84 (ss_hot); 6.11 (tt) | schematic | met |
| wiltap | `pump_offset_ss_cold` | at most 13 ps | 9.899 (ss_hot temp=-40) | schematic | met |
| wiltap | `pump_offset_ff_hot` | at most 13 ps | 6.254 (ff_cold temp=125) | schematic | met |
| wiltap | `strobe_spacing_min_ss_cold` | at least 16 ps | 22.9 (ss_hot temp=-40) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_min_ff_hot` | at least 16 ps | 29.47 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_max_ss_cold` | at most 62 ps | 52.99 (ss_hot temp=-40) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_spacing_max_ff_hot` | at most 62 ps | 47.63 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_pulse_width_ss_cold` | at least 500 ps | 0 (ss_hot temp=-40) | schematic chain, strobe path extracted | missed, pending |
| wiltap | `strobe_pulse_width_ff_hot` | at least 500 ps | 559.5 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_ss_cold` | at most 4 % | 1.64 (ss_hot temp=-40) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_duty_ff_hot` | at most 4 % | 1.626 (ff_cold temp=125) | schematic chain, strobe path extracted | met |
| wiltap | `strobe_offset_cover` | at most 13 ps | 0.5251 (ff_cold); 8.22 (ss_hot); 1.446 (tt) | schematic, strobe path as tap dummies | met |
| wiltap | `random_jitter_target` | at most 3.4 ps | 5.637 (ff_cold); 5.478 (ss_hot); 5.927 (tt) | estimate | missed, pending |
| wiltap | `ip_power_mw (goal)` | at most 15 | 15.35 | schematic, strobe path extracted, and logic flow | missed, pending |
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
corner and temperature end of the same run (model fitted there, schematic, C1 of two squares with
the pump at a quarter of its former current), the tt rows at -40 and 125 °C from the run at
0394888 with the former pump and C1 of seven squares:

| process | temperature | lowest g | highest g |
|---|---|---|---|
| tt | -40 °C (0394888) | 0.062 | 0.086 |
| tt | 27 °C | 0.063 | 0.080 |
| tt | 125 °C (0394888) | 0.054 | 0.073 |
| ss, 1.71 V | -40 °C | 0.043 | 0.065 |
| ss, 1.71 V | 125 °C | 0.043 | 0.045 |
| ff, 1.89 V | -40 °C | 0.086 | 0.095 |
| ff, 1.89 V | 125 °C | 0.064 | 0.092 |

### Power by block

Run (d) of the `loop` bench puts every block of the DLL on a 0 V supply source of its own, in the
run's copies of `wiltap_dll`, `wiltap_chain` and `wiltap_strobe_path`, and reads each block's mean
power over the same logic cycle as the power row. The blocks must sum to the supply's total within
0.5 % or the bench fails (`doc/notes/loop_integration.rst`). The table below is generated by
`doc/power_table.py` from the loop and flow run folders at tt of the same clean-clone run; the
budget column is the architecture's power budget. The strobe buffer's figure holds the 100 fF
load's 0.26 mW. The enable flops read almost nothing, because their clocks stop two logic cycles
after the last select change (`sel_gate`), and the sense flops hold their last read outside the
band search and the lock check (`sig_gate`). The converters are 2.0 mW over their share, which is
the IP's miss of the 15 mW goal.

| block | mW | of which | budget mW |
|---|---|---|---|
| 18 stages, bias and input buffer | 4.66 | stages 3.88, bias 0.60, input buffer 0.18 | 4.7 |
| 17 converters with tap buffers, tap 16 dummy | 5.19 | converters 5.19, tap dummy 0.00 | 3.2 |
| pump, PFD, lock detector and Vc monitor | 1.99 | pump 0.86, PFD 0.72, lock detector 0.35, Vc monitor 0.06 | 2.0 |
| sense flops, divider and one-shot | 0.34 | sense flops 0.17, divider 0.08, one-shot 0.09 | 0.5 |
| strobe path | 2.46 | enable flops 0.00, muxes 1.34, interpolators 0.22, strobe buffer 0.90 | 2.6 |
| DLL (the supply, `power`) | 14.64 | sum of the blocks 14.64 | 13.0 |
| logic (flow, `logic_power`) | 0.71 |  | 1.0 |
| IP (`ip_power_mw`) | 15.35 |  | 14.0 |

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

The clean-clone run of `.ci/run` at ba7a214 (empty HOME, nothing else on the machine, eight cores
of an Intel Xeon Processor @ 2.60GHz, `model name` in `/proc/cpuinfo`) took 52.6 minutes (real
52m39s) by `time` (user 342.8 and sys 2.7 CPU-minutes, 345.5 in all), and read every row's
figure as the run at a401fdf did (356.5 CPU-minutes, 54.2 minutes). `signoff/wiltap.toml` ran
eight runs at a time; `signoff/wiltap_strobe.toml` (one run at a time) and the unit tests ran
beside it. The CPU-minutes of each run below are the span of its run folder's files, from the
first written to the last (`python3 doc/run_time.py build/signoff --cpu MINUTES`, which writes the
table); each ngspice run takes one thread, so a span is about that run's CPU time with the machine
shared. Machines of this kind differ in speed by about 1.7 times (531.2 CPU-minutes at 1c0ace7 on
a slower one for the benches without `flow`, `rj` and `psij`), so a figure here is compared only
with one from the same processor.

| bench | tt | ss_hot | ff_cold | samples at tt | all |
|---|---|---|---|---|---|
| `d2s_duty` | 0.1 | 0.1, 0.1 at -40 °C | 0.1, 0.1 at 125 °C | 1.2 in 10 runs | 1.8 |
| `delay_line` | 2.7 | 2.7, 1.6 at -40 °C | 3.7, 1.6 at 125 °C |  | 12.2 |
| `flow` | 6.9 |  |  |  | 6.9 |
| `lock_hold` | 0.8 | 0.8, 0.8 at -40 °C | 0.9, 0.8 at 125 °C |  | 4.1 |
| `lock_window` | 0.5 | 0.5, 0.8 at -40 °C | 0.5, 0.4 at 125 °C |  | 2.7 |
| `logic` | 1.1 |  |  |  | 1.1 |
| `logic_harmonic` | 0.0 |  |  |  | 0.0 |
| `logic_reset` | 0.0 |  |  |  | 0.0 |
| `loop` | 22.5 | 13.9 | 20.7 |  | 57.1 |
| `lor` | 3.0 at -40 °C, 2.4 at 125 °C | 2.6 at -40 °C, 2.2 at 125 °C | 3.6 at -40 °C, 2.7 at 125 °C |  | 16.5 |
| `model` | 1.6 | 1.7, 1.8 at -40 °C | 2.1, 1.6 at 125 °C |  | 8.8 |
| `model_lor` | 0.0 | 0.0 | 0.0 |  | 0.1 |
| `pfd_arming` | 0.5 | 0.5, 0.5 at -40 °C | 0.5, 0.5 at 125 °C |  | 2.4 |
| `psij` | 10.5 | 9.9 | 16.4 |  | 36.7 |
| `pump_offset` | 1.2 | 1.4, 1.1 at -40 °C | 0.9, 1.6 at 125 °C |  | 6.2 |
| `rj` | 5.4 | 5.4 | 6.3 |  | 17.1 |
| `sbuf_gate` | 0.9 | 0.8, 0.8 at -40 °C | 0.9, 0.9 at 125 °C |  | 4.3 |
| `strobe` | 12.4 | 9.0, 10.4 at -40 °C | 20.3, 12.4 at 125 °C | 99.7 in 10 runs | 164.3 |
| `vcmon_trip` | 0.2 | 0.1, 0.3 at -40 °C | 0.3, 0.1 at 125 °C |  | 1.0 |
| `strobe_path` (strobe configuration) | 7.2 | 7.2 | 3.8 |  | 18.1 |
| all run folders |  |  |  |  | 361.4 |

The run folders hold 361.4 CPU-minutes. The total by `time`, 345.5 CPU-minutes, is inside the
360 of the architecture's CI line on this processor and over its second step of 200 (pending row
`ci_runtime`). The earlier clean-clone runs ran on an AMD EPYC (372.3 CPU-minutes at d676413 and
422.5 at 011fbc8), so their totals are not compared with this one; bench by bench the spans agree
within about a tenth (`strobe` 164.3 against 180.1, `loop` 57.1 against 57.0). The `lock_hold`
bench takes about one CPU-minute at each of its five points and the planted fault on it about one
more. At 345.5 CPU-minutes the run takes about 86 minutes on four cores and 173 on two, against
CI's 120.

The clean-clone run at 474965e ran on the slower processor of the kind (eight cores of an Intel
Xeon Processor @ 2.00GHz, nothing else on the machine, empty HOME). It ended with exit 0 in 99.8
minutes (real 99m50s) and 658.5 CPU-minutes by `time` (user 652.4, sys 6.1), with
`signoff/wiltap.toml` SIGNOFF OPEN (spec 91 of 113, every failure pending, faults 6 of 6),
`signoff/wiltap_strobe.toml` SIGNOFF PASS and 541 unit tests passed, and every row printed the
same figure in the results table as the run at a401fdf. Its run folders span 1.90 times those of
the run at ba7a214, so the 360 line is missed on this processor (pending row `ci_runtime`). The
run before it at 9cdc906, on the same processor with the `rj` and `psij` time-outs at 12 and
30 minutes, took 100.2 minutes and 604.9 CPU-minutes and gave no jitter figure, as `rj` at tt and
ff_cold and `psij` at ff_cold hit their time-outs; `signoff/wiltap.toml` gives them 30 and 60.
The table is written by the same command from the run at 474965e.

| bench | tt | ss_hot | ff_cold | samples at tt | all |
|---|---|---|---|---|---|
| `d2s_duty` | 0.3 | 0.2, 0.3 at -40 °C | 0.2, 0.2 at 125 °C | 2.7 in 10 runs | 4.0 |
| `delay_line` | 5.9 | 5.8, 3.0 at -40 °C | 7.2, 3.1 at 125 °C |  | 25.1 |
| `flow` | 17.9 |  |  |  | 17.9 |
| `lock_hold` | 1.6 | 1.7, 1.6 at -40 °C | 1.7, 1.5 at 125 °C |  | 8.1 |
| `lock_window` | 1.0 | 1.0, 1.9 at -40 °C | 1.2, 1.0 at 125 °C |  | 6.0 |
| `logic` | 2.7 |  |  |  | 2.7 |
| `logic_harmonic` | 0.1 |  |  |  | 0.1 |
| `logic_reset` | 0.0 |  |  |  | 0.0 |
| `loop` | 40.3 | 23.6 | 37.1 |  | 101.0 |
| `lor` | 6.5 at -40 °C, 5.3 at 125 °C | 5.9 at -40 °C, 4.8 at 125 °C | 7.9 at -40 °C, 5.8 at 125 °C |  | 36.0 |
| `model` | 4.2 | 4.1, 3.5 at -40 °C | 5.2, 3.2 at 125 °C |  | 20.2 |
| `model_lor` | 0.1 | 0.1 | 0.1 |  | 0.2 |
| `pfd_arming` | 1.0 | 1.3, 1.2 at -40 °C | 1.4, 1.0 at 125 °C |  | 5.9 |
| `psij` | 20.2 | 19.2 | 29.7 |  | 69.1 |
| `pump_offset` | 2.1 | 2.3, 1.8 at -40 °C | 1.6, 2.8 at 125 °C |  | 10.7 |
| `rj` | 12.3 | 11.8 | 14.3 |  | 38.4 |
| `sbuf_gate` | 1.6 | 1.7, 1.8 at -40 °C | 1.8, 1.7 at 125 °C |  | 8.6 |
| `strobe` | 25.0 | 18.6, 18.9 at -40 °C | 38.6, 22.4 at 125 °C | 174.1 in 10 runs | 297.6 |
| `vcmon_trip` | 0.4 | 0.2, 0.5 at -40 °C | 0.6, 0.2 at 125 °C |  | 1.8 |
| `strobe_path` (strobe configuration) | 13.5 | 13.5 | 6.3 |  | 33.2 |
| all run folders |  |  |  |  | 686.7 |

At 658.5 CPU-minutes the run takes about 165 minutes on four cores and 329 on two.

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

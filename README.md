# wiltap

wiltap is a read-strobe timing DLL for the PHY of a DDR3-1600 DRAM controller, on SKY130 at
1.8 V ±5% from -40 to 125 °C. It takes the 800 MHz memory clock (T = 1250 ps) and places the DQS
capture edge anywhere in the cycle in 32 steps of 39.0625 ps.

A chain of 16 symmetric-load differential stages is locked to three reference periods, so each
stage delays D = 3T/16 = 234.375 ps and tap i sits at phase 3i mod 16 in sixteenths of T. Read in
phase order (tap 11p mod 16 for phase p) the taps are 78.125 ps apart, finer than one stage, and a
two-input interpolator halves that step. A 3-bit band of MIM loads on every stage absorbs the
kit's corner spread, so the control voltage only trims within a band.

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
 taps 0..15 ─► selsync A/B ─► mux16 A, mux16 B ─► interp ─► sbuf (glitch-free gate) ─► strobe
```

## Results

Every figure below comes from the schematic (no block is drawn yet) or from the real-number model
fitted at the corner, and was read from the `signoff run signoff/wiltap.toml` of `.ci/run` on a
clean clone at commit 729d624; the plots in `doc/plots/` were made from the same run with `make plots
RUNS=...`. Rows that are not met, and every part not built yet, stand in
`signoff/pending`. Rows marked "own" are the project's rows from the design reviews; the others
are the specification's.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| lock at tt (`lock_typical`) | schematic | locked | 1 | | | met |
| lock at every corner (`lock_corners`) | schematic | locked | 1 | 1 | 1 | met |
| static phase error | schematic | 30 ps | 6.1 ps | 2.2 ps | 3.4 ps | met |
| phase error target (own, F4) | schematic | 10 ps | 6.1 ps | 2.2 ps | 3.4 ps | met |
| power at tt | schematic | 15 mW | 14.4 mW | (15.0) | (15.5) | met |
| model agreement | model and schematic | 20 % | 2.5 % | 1.7 % | 35 % | pending |
| stage delay reach | schematic | 0 ps | 35.8 ps | 20.3 ps | 34.0 ps | met |
| reach margin (own, F1) | schematic | 15 ps | 35.8 ps | 20.3 ps | 34.0 ps | met |
| band overlap | schematic | 0 ps | 56.0 ps | 21.1 ps | 72.2 ps | met |
| harmonic clearance | schematic | 0 ps | 6.4 ps | 36.4 ps | -13.9 ps | pending |
| adjacent preset ratio (own, R3) | schematic | 1.15 | 1.072 | 1.074 | 1.072 | met |
| supply sensitivity at tap 16 (own, F12) | schematic | 1.5 ps/mV | 3.09 | 3.24 | 2.18 | pending |
| PFD pairing, early start (own, R5) | schematic | 278 ps | 625 ps | 525 ps | 625 ps | met |
| PFD pairing, late start (own, R5) | schematic | 250 ps | 625 ps | 625 ps | 550 ps | met |
| loss of reference: pump off, -40 / 125 °C | schematic | 20 ns | 8.55 / 8.79 ns | none / 10.93 ns | none / none | pending |
| loss of reference: lock fall, -40 / 125 °C | schematic, logic by d_cosim | 20 ns | 7.62 / 7.90 ns | none / 9.79 ns | none / none | pending |
| loss of reference: droop, -40 / 125 °C | schematic | 30 mV | 2.59 / 1.20 mV | none / 0.77 mV | none / none | pending |
| lock time | model with the logic | 3000 ns | 657 ns | 587 ns | 727 ns | met |
| rejected starts in the lock-time run | model with the logic | 1 | 0 | 0 | 0 | pending |
| model assertions | model with the logic | 0 | 0 | 0 | 0 | met |
| reference return, S1 (own) | model with the logic | 0 failures | 0 | 0 | 0 | met |
| drifted starts toward 2T and 4T, S3 (own) | model with the logic | 0 failures | 2 | 1 | 1 | pending |
| lowest loop gain (own, R11) | model | 0.03 | 0.079 | 0.050 | 0.129 | met |
| gain headroom under half the stable limit (own, R11) | model | 0 | 0.023 | 0.062 | -0.014 | pending |
| logic bench failures | logic in Icarus | 0 | 0 | | | met |
| can't-calibrate case flagged | logic in Icarus | 1 | 1 | | | met |
| unknown outputs after reset | logic in Icarus | 0 | 0 | | | met |
| strobe gate, narrowest pulse (own, F6) | schematic | 500 ps | 621.8 ps | 618.5 ps | 624.2 ps | met |
| strobe gate errors (own, F6) | schematic | 0 | 0 | 0 | 0 | met |
| strobe buffer duty error (own, F6) | schematic | 10 ps | 1.7 ps | 4.5 ps | 8.1 ps | met |
| vc_low trip (own, F7) | schematic | 0.45 to 0.5 V | 0.470 V | 0.469 V | 0.485 V | met |
| vc_high trip (own, F7) | schematic | 1.3 V | 1.373 V | 1.305 V | 1.442 V | met |
| vc_high headroom to vdd (own, F7) | schematic | 0.4 V | 0.427 V | 0.405 V | 0.448 V | met |
| tap converter duty error (own, F8) | schematic | 15 ps | 4.7 ps | 10.1 ps | 5.3 ps | met |
| tap converter duty error, ten samples at tt (own, F8) | schematic | 15 ps | worst 166.7 ps | | | pending |

Power is a row at tt only; the figures in parentheses are printed by the same bench at the other
corners. At ss_hot -40 °C the lor bench's start in band 0 at 0.60 V loses tap edges, and at
ff_cold tap 16 lies outside the lock window when the reference stops, so those runs give no
figure (`doc/notes/wiltap_lor.rst`). The model settles 35 % faster than the transistors after the
reference step at ff_cold, where the loop gain is highest and the transistors ring; the loop
gain there (0.129 to 0.142 in the model) is over the 0.1 of the plan's budget. The lock-time run
holds no rejected start, because a reference edge missing during acquisition is absorbed by the
PFD's timeout (`doc/notes/model.rst`). The tap converters' duty error over mismatch is 70 ps rms
against the 15 ps budget (`doc/notes/wiltap_d2s.rst`).

The loop bench starts from the preset in the band that the search leaves at each corner (band 4
at tt and ss_hot, band 7 at ff_cold), with the logic's outputs driven through kit buffers in the
start-up order. It settles at Vc = 0.79, 0.84 and 0.70 V. The logic runs inside the transistor
deck through d_cosim in the `lor` bench only (`doc/notes/cosim.rst`).

The chain's bias now takes its fixed share of the tail current from a self-biased core and adds a
share that grows with temperature, so one band moves less between ff_cold and ss_hot, and every
band propagates at every point from 0.5 to 1.3 V at every corner (`doc/notes/wiltap_rbias.rst`).
The delay line still follows the supply by 2.2 to 3.2 ps/mV at tap 16, mostly in the delay cell
itself. The old disagreement between sweep and loop came from the sweep (`doc/notes/sweep_against_loop.rst`).
The static phase error came down from 12.6 to 18.4 ps once tap 16's buffer carried the same load
as tap 0's and the pump was matched over Vc (`doc/notes/static_phase_error.rst`).

## Run time

Minutes of each run in the same signoff run, eight runs at a time on eight cores, read from the
times of each run's files. Each ngspice run takes one thread, so these are close to its CPU
minutes.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `delay_line` | 41.8 | 38.6 | 58.8 |
| `loop` (block fits, then the transistor deck) | 32.9 | 31.1 | 40.0 |
| `lor` at -40 / 125 °C | 12.6 / 10.2 | 9.0 / 10.3 | 15.1 / 11.8 |
| `model` | 5.4 | 3.6 | 5.4 |
| `pfd_arming` | 3.9 | 4.0 | 4.0 |
| `sbuf_gate` | 1.4 | 1.5 | 1.6 |
| `vcmon_trip` | 0.6 | 0.3 | 0.7 |
| `d2s_duty` | 0.3 | 0.3 | 0.3 |
| `d2s_duty`, ten samples at tt | 3.1 in all | | |
| `logic`, `logic_reset` (no corners) | 2.5 | | |
| fault `circuit_model_lor_resistor` (`model` again) | 7.0 | 5.4 | 6.6 |
| fault `vcmon_high_tap_one_unit_up` (`vcmon_trip` again) | 0.6 | 0.3 | 0.8 |
| fault `logic_harmonic_direction` (`logic` again) | 3.5 | | |

The whole `.ci/run` took 71.5 minutes, and its runs about 375 CPU-minutes in all (351 for the
rows, 24 for the three faults), so it is over the 60 minutes on eight cores that design review F11
sets, though inside CI's 120. The delay-line sweep at ff_cold (58.8 minutes, 40 points and the
supply steps of the band of lock) sets the length, and the loop bench is over its 30 minutes a
corner at every corner. Both stand in `signoff/pending` (rows `ci_runtime` and `loop_runtime`).
The bench `pump_offset` (the pump's zero-charge timing over Vc) has no row and is not run in CI; it
runs with `signoff sim signoff/wiltap.toml pump_offset`.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 with its Icarus co-simulation shim, Icarus Verilog 13 and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`, which
`make test` prints.

| command | what it does |
|---|---|
| `make` | the block fits, the model and the closed loop on transistors at the typical corner; prints lock, phase error, power and the model's agreement |
| `make test` | unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots/` |

`.ci/run` checks for Icarus 13, installs the Python packages in `requirements.txt` and calls
`make test`. One bench at one corner runs with `signoff sim signoff/wiltap.toml BENCH --corner tt`.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `wiltap_chain.spice` and `wiltap_dll.spice` are the levels above |
| `rtl/` | `wiltap_ctrl` and its parts, SystemVerilog |
| `model/` | the real-number model, one module a block, its fitter and block decks, and the model's testbench with the logic |
| `benches/` | ngspice decks, the logic stand-in drivers, the d_cosim wrapper (`benches/cosim/`), the logic bench script and the measurement code |
| `benches/behavioural/` | the behavioural loop used to fix sign, pairing and gain; never signed off |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests, the logic's testbenches (`logic/`), `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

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
clean clone at commit 9e3044b; the plots in `doc/plots/` were made from the run at 729d624 with `make plots
RUNS=...`, whose tuning and lock figures were the same. Rows that are not met, and every part not built yet, stand in
`signoff/pending`. Rows marked "own" are the project's rows from the design reviews; the others
are the specification's.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| lock at tt (`lock_typical`) | schematic | locked | 1 | | | met |
| lock at every corner (`lock_corners`) | schematic | locked | 1 | 1 | 1 | met |
| static phase error | schematic | 30 ps | 6.1 ps | 2.2 ps | 3.4 ps | met |
| phase error target (own, F4) | schematic | 10 ps | 6.1 ps | 2.2 ps | 3.4 ps | met |
| power at tt | schematic | 15 mW | 14.4 mW | (15.0) | (15.5) | met |
| model agreement | model and schematic | 20 % | 2.9 % | 1.7 % | 35 % | pending |
| stage delay reach | schematic | 0 ps | 35.8 ps | 20.3 ps | 34.0 ps | met |
| reach margin (own, F1) | schematic | 15 ps | 35.8 ps | 20.3 ps | 34.0 ps | met |
| band overlap | schematic | 0 ps | 56.0 ps | 21.1 ps | 72.2 ps | met |
| harmonic clearance | schematic | 0 ps | 6.4 ps | 36.4 ps | -13.9 ps | pending |
| adjacent preset ratio (own, R3) | schematic | 1.15 | 1.072 | 1.074 | 1.072 | met |
| supply sensitivity at tap 16 (own, F12) | schematic | 1.5 ps/mV | 3.09 | 3.24 | 2.15 | pending |
| PFD pairing, early start (own, R5) | schematic | 278 ps | 625 ps | 525 ps | 625 ps | met |
| PFD pairing, late start (own, R5) | schematic | 250 ps | 625 ps | 625 ps | 550 ps | met |
| loss of reference: pump off, -40 / 125 °C | schematic | 20 ns | 8.54 / 8.76 ns | none / 10.65 ns | 6.61 ns / none | pending |
| loss of reference: lock fall, -40 / 125 °C | schematic, logic by d_cosim | 20 ns | 7.62 / 7.88 ns | none / 9.55 ns | 5.82 ns / none | pending |
| loss of reference: droop, -40 / 125 °C | schematic | 30 mV | 2.64 / 1.23 mV | none / 0.74 mV | 1.65 mV / none | pending |
| lock time | model with the logic | 3000 ns | 657 ns | 587 ns | 727 ns | met |
| rejected starts in the lock-time run | model with the logic | 1 | 0 | 0 | 0 | pending |
| model assertions | model with the logic | 0 | 0 | 0 | 0 | met |
| reference return, S1 (own) | model with the logic | 0 failures | 0 | 0 | 0 | met |
| drifted starts toward 2T and 4T, S3 (own) | model with the logic | 0 failures | 0 | 1 | 1 | pending |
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
corners. The lor bench gives no figure at ss_hot -40 °C and at ff_cold 125 °C, because no band
reaches 234.375 ps there: at ss and -40 °C the fastest band reads about 252 ps a stage at 1.2 V,
and at ff and 125 °C the slowest reads 126 to 136 ps, under 2T/16. The bias's temperature share,
which makes the corner spread at the corners' own temperatures small enough for the bands, moves
a band too far across temperature at a fixed process (`doc/notes/wiltap_lor.rst`, pending row
chain_reach_temperature). Turning the pump on pulls Vc down by 35 to 70 mV, because the source-side
enables of `wiltap_cp` kick the pump's bias nodes; the cause and a fix that removes it in a
pump-only deck are in `doc/notes/pump_enable_kick.rst`, and the lor bench gives the loop 28 periods
to recover before the reference stops.

The model now fits the preset divider from its own deck (1.38 kohm at tt, not the 6.75 kohm that
had been set by hand) and reads the PFD's reset width from a deck with equal loads on both inputs.
With the fitted preset the drifted starts of the S3 case end locked at 3T at tt; at ss_hot and
ff_cold one of the two drifts lies past the corner's own end of the temperature range and fails
(`doc/notes/model.rst`). The lock-time run still holds no rejected start: a missing reference edge
is absorbed by the PFD's timeout and spoils one signature read at most, and five stimuli were tried.

At ff_cold the control share of the bias has too much gain: a band spans about 1.6:1 over Vc, so
the harmonic clearance fails, the loop gain reaches 0.142 against half of its stable limit, the
transistors ring where the model does not, and the search starts the loop about 440 ps early. Three
attempts at the control share are recorded in `doc/notes/fast_corner_gain.rst`; the third meets the
clearance and the gain in development runs but has not yet run in the loop and lor benches and is
not in the cell. The delay line follows the supply by 2.2 to 3.2 ps/mV at tap 16, mostly because
the bias core's mirror gate lags a fast supply step; five attempts are recorded in
`doc/notes/supply_sensitivity.rst`, the best at 2.09 ps/mV, still over 1.5. The tap converters' duty
error over mismatch is 70 ps rms against the 15 ps budget (`doc/notes/wiltap_d2s.rst`).

The loop bench starts from the preset in the band that the search leaves at each corner (band 4
at tt and ss_hot, band 7 at ff_cold), with the logic's outputs driven from sources through kit
buffers in the start-up order. The same loop with `wiltap_ctrl` through d_cosim, started by the
band override, is the bench `loop_logic` (`benches/loop_logic.sp`): the logic releases the preset,
arms the PFD, turns the pump on and sets its lock flag in the run, and `locked` needs that flag. It
locked at ss_hot in a development run (lock flag at 173.6 ns, 2.55 ps), but it takes about an hour
of CPU a corner, so it has no row yet and runs by hand (`doc/notes/cosim.rst`). The `lor` bench
runs the logic through d_cosim from a deposited locked state.

The chain's bias takes its fixed share of the tail current from a self-biased core and adds a
share that grows with temperature, so one band moves less between ff_cold and ss_hot, and every
band propagates at every point from 0.5 to 1.3 V at every corner (`doc/notes/wiltap_rbias.rst`).
The old disagreement between sweep and loop came from the sweep (`doc/notes/sweep_against_loop.rst`).
The static phase error came down from 12.6 to 18.4 ps once tap 16's buffer carried the same load
as tap 0's and the pump was matched over Vc (`doc/notes/static_phase_error.rst`).

## Run time

Minutes of each run in the same signoff run, eight runs at a time on eight cores, read from the
times of each run's files. Each ngspice run takes one thread, so these are close to its CPU
minutes.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `delay_line` | 39.3 | 36.5 | 54.7 |
| `loop` (block fits, then the transistor deck) | 28.5 | 27.4 | 37.6 |
| `lor` at -40 / 125 °C | 16.0 / 12.8 | 10.6 / 11.9 | 19.4 / 15.4 |
| `model` | 6.1 | 4.9 | 6.1 |
| `pfd_arming` | 4.0 | 4.1 | 4.3 |
| `sbuf_gate` | 1.7 | 1.6 | 1.7 |
| `vcmon_trip` | 0.5 | 0.3 | 0.6 |
| `d2s_duty` | 0.3 | 0.3 | 0.3 |
| `d2s_duty`, ten samples at tt | 3.3 in all | | |
| `logic`, `logic_reset` (no corners) | 3.2 | | |
| fault `circuit_model_lor_resistor` (`model` again) | 6.0 | 5.0 | 6.1 |
| fault `vcmon_high_tap_one_unit_up` (`vcmon_trip` again) | 0.7 | 0.4 | 0.8 |
| fault `logic_harmonic_direction` (`logic` again) | 4.0 | | |

The whole `.ci/run` at 9e3044b took 66.4 minutes (54.7 for the rows, 11.1 for the three faults),
and its runs about 376 CPU-minutes in all (353 for the rows, 23 for the faults), so it is over the
60 minutes on eight cores that design review F11 sets, though inside CI's 120. The delay-line
sweep at ff_cold (54.7 minutes, 40 points and the supply steps of the band of lock) sets the
length. Split into two runs side by side it read the same figures, but eleven runs of the whole
DLL at about 2.5 GB each took the machine past its 24 GB (`doc/notes/delay_line_sweep.rst`). The
loop bench is over its 30 minutes at ff_cold. Both stand in `signoff/pending` (rows `ci_runtime`
and `loop_runtime`).
The benches `pump_offset` (the pump's zero-charge timing over Vc) and `loop_logic` (the loop with
the logic through d_cosim, about an hour a corner) have no row and are not run in CI; they run with
`signoff sim signoff/wiltap.toml pump_offset` and `signoff sim signoff/wiltap.toml loop_logic
--corner ss_hot`.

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

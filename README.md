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

Every figure below comes from the schematic (no block is drawn yet) and was read from the `signoff
run signoff/wiltap.toml` of `.ci/run` on a clean clone at commit 5f44173, whose circuits and
benches this tree keeps. The plots in `doc/plots/` come from the same run. Rows that are not met,
and every part not built yet, stand in `signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| lock at tt (`lock_typical`) | locked | 1 | | | met |
| lock at every corner (`lock_corners`) | locked | 1 | 1 | 1 | met |
| static phase error | 30 ps | 18.4 ps | 12.6 ps | 13.6 ps | met |
| power at tt | 15 mW | 13.7 mW | | | met |
| stage delay reach | 0 ps or more | 20.5 ps | no figure | 14.6 ps | pending |
| band overlap | 0 ps or more | 17.3 ps | no figure | 15.8 ps | pending |
| harmonic clearance | 0 ps or more | 47.2 ps | no figure | 35.6 ps | pending |
| adjacent preset ratio (R3, printed) | 1.15 at most | 1.14 | no figure | 1.18 | |
| tap skew at lock (R8, printed) | | 1.3 ps | no figure | 1.0 ps | |
| PFD pairing, early start (own row) | 278 ps or more | 625 ps | 525 ps | 625 ps | met |
| PFD pairing, late start (own row) | 250 ps or more | 625 ps | 625 ps | 550 ps | met |
| loop bench run time (R11) | 30 minutes | 27.7 min | 33.1 min | 28.7 min | pending |

The loop bench starts as the control sequence leaves the loop after the band search: Vc at the
preset divider's half supply, the band that the search leaves at each corner (from the delay-line
bench), the PFD armed on tap 1's rising edge. The start error, read once the tap converters have
settled, is then 93 ps early at tt, 300 ps late at ss_hot and 203 ps early at ff_cold
(`doc/plots/lock_tt.png`). Every corner settles and holds lock before and after the 100 ps
reference step. The settled error of 12.6 to 18.4 ps is within the 30 ps row but over the 10 ps
that design review R9 sets as the target for the strobe spacing (`doc/rules_for_later_parts.rst`,
case S2). A log-linear fit of the error's decay after the step (`decay_gain` of
`benches/loopmeasure.py`, started 4 to 8 periods after the step) gives a loop gain of 0.052 to
0.069 a period at tt, 0.053 to 0.066 at ss_hot and 0.062 to 0.108 at ff_cold, in the band each
corner starts in.

At tt the chain's eight bands run from 175 ps (band 0 at 1.3 V) to 332 ps (band 7 at 0.5 V), and
the target 234.375 ps lies inside bands 2 and 3 (`doc/plots/tuning_tt.png`). At ff_cold the
adjacent preset ratio is 1.18, over the 1.15 of design review R3. At ss_hot the sweep gives no
figure: bands 0 and 1 read in full (band 0 from 233.6 ps at 1.3 V to 267.8 ps at 0.5 V, so the
fastest band reaches the target by only 0.8 ps), but 11 of the 24 points lose tap edges, from
band 2 at 0.5 V on, where the stage delay passes about 300 ps. The loop at ss_hot nevertheless
locks in band 0 with Vc at 1.17 V, where the sweep puts band 0 about 6 ps a stage slower than
the target (241 ps, read between its 0.9 and 1.3 V points). The two benches disagree there, and
the cause is not yet found (`doc/notes/delay_line_sweep.rst`). The strobe, loss-of-reference,
model, logic and flow rows have no bench yet.

## Run time

Minutes of each bench in the same run, eight runs at a time on eight cores, read from the times
of each run's files. Each ngspice run takes one thread on a core of its own, so these are close
to its CPU minutes.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| `delay_line` | 33.4 | 30.5 | 45.2 |
| `loop` | 27.7 | 33.1 | 28.7 |
| `pfd_arming` | 5.3 | 5.3 | 4.5 |

The whole `.ci/run` took 45.5 minutes, and its bench runs about 214 minutes in all. The loop bench
at ss_hot is over the 30 minutes a corner of design review R11: from the preset start, band 0
begins about 300 ps late at a low loop gain and needs 150 periods to settle before the step
(`doc/notes/loop_integration.rst`). Where the loop bench takes over 30 minutes a corner, the
specification asks for the two-run split (a settling run with behavioural chain and dividers
fitted at the corner, and ten periods on transistors started in lock), which needs the model and
is not built yet; the row `loop_runtime` of `signoff/pending` holds it. The delay-line deck,
unchanged since the run at 00cfd63, took 25.8, 23.9 and 35.6 minutes there, so the same work ran
about a quarter slower in this run.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`, which
`make test` prints.

| command | what it does |
|---|---|
| `make` | the closed loop on transistors at the typical corner; prints lock, phase error and power |
| `make test` | unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots/` |

`.ci/run` installs the Python packages in `requirements.txt` and calls `make test`.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `wiltap_chain.spice` and `wiltap_dll.spice` are the levels above |
| `benches/` | ngspice decks, the logic stand-in drivers and the loop's measurement code |
| `benches/behavioural/` | the behavioural loop used to fix sign, pairing and gain; never signed off |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `doc/` | design review, design notes and plots |
| `tests/` | unit tests, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

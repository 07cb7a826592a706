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

Every figure below comes from the schematic (no block is drawn yet) and was read from the
`signoff run signoff/wiltap.toml` of `.ci/run` on a clean clone at commit 5770720, whose circuits
and benches this tree keeps (the commit after it changes only documents and the wording of
`signoff/pending`). Rows that are not met, and every part not built yet, stand in
`signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| lock at tt (`lock_typical`) | locked | 1 | | | met |
| lock at every corner (`lock_corners`) | locked | 1 | 0 | 1 | pending |
| static phase error | 30 ps | 35.7 ps | 209 ps, not locked | 16.9 ps | pending |
| power at tt | 15 mW | 12.7 mW | | | met |
| stage delay reach | 0 ps or more | 20.5 ps | no figure | 14.6 ps | pending |
| band overlap | 0 ps or more | 17.3 ps | no figure | 15.8 ps | pending |
| harmonic clearance | 0 ps or more | 47.2 ps | no figure | 35.6 ps | pending |
| adjacent preset ratio (R3, printed) | 1.15 at most | 1.14 | no figure | 1.18 | |
| tap skew at lock (R8, printed) | | 1.3 ps | no figure | 1.2 ps | |
| PFD pairing, early start (own row) | 278 ps or more | 625 ps | 525 ps | 625 ps | met |
| PFD pairing, late start (own row) | 250 ps or more | 625 ps | 625 ps | 550 ps | met |

At tt the chain's eight bands run from 175 ps (band 0 at 1.3 V) to 332 ps (band 7 at 0.5 V), and the
target 234.375 ps lies inside bands 2 and 3 (`doc/plots/tuning_tt.png`). At ff_cold only bands 6 and
7 reach it, and the adjacent preset ratio is 1.18, over the 1.15 of design review R3. At ss_hot the
sweep gives no figure: bands 0 and 1 read in full (band 0 from 233.6 to 267.8 ps, so the fastest
band reaches the target by only 0.8 ps), but from band 2 at 0.5 V on the slow points lose tap edges
(`doc/notes/delay_line_sweep.rst`). The loop at ss_hot starts in band 0 and creeps toward the top of
the control range; it is still 209 ps off when the run ends. The static phase error at tt comes from
the pump's dummy node, which sits 60 to 90 mV below Vc (`doc/notes/loop_integration.rst`). The
strobe, loss-of-reference, model, logic and flow rows have no bench yet.

The closed-loop bench simulates 208 ns of the whole transistor loop. In that run it took 48.5
minutes at tt, 45 minutes at ss_hot and 66 minutes at ff_cold, beside the other runs (2582 s at
tt under `signoff sim`), over the 30 minutes a corner that design review R11 asks for; it stays
open in `signoff/pending` as `loop_runtime`. The delay-line sweep simulates 281 ns and took 61
minutes at tt, 56 minutes at ss_hot and 87 minutes at ff_cold in the same run.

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

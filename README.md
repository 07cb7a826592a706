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
`signoff run signoff/wiltap.toml` of `.ci/run` on a clean clone at commit 1ef55ae, whose circuits and
benches this tree keeps. Rows that are not met, and every part not built yet, stand in
`signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| lock at tt (`lock_typical`) | locked | 1 | | | met |
| static phase error | 30 ps | 35.7 ps | 209 ps, not locked | no figure | pending |
| power at tt | 15 mW | 12.7 mW | | | met |
| stage delay reach | 0 ps or more | 3.1 ps | no figure | no figure | pending |
| band overlap | 0 ps or more | -150 ps | no figure | no figure | pending |
| harmonic clearance | 0 ps or more | 68 ps | no figure | no figure | pending |
| PFD pairing, early start (own row) | 278 ps or more | 625 ps | 525 ps | 625 ps | met |
| PFD pairing, late start (own row) | 250 ps or more | 625 ps | 625 ps | 550 ps | met |

At ss_hot the loop ended 209 ps off with the window detector reading out of window. At ff_cold
the loop and the delay-line sweep had not finished within the 50-minute limit of that run, which
is now 90 minutes. At ss_hot a tap-edge measure of the delay-line sweep found nothing. At tt the 1.3 V point of each
band is read first after the band switches, before the chain has settled, and reads high (see
`doc/plots/tuning_tt.png`), so the tt delay-line figures above are not yet a fair reading of the
chain. The strobe,
loss-of-reference, model, logic and flow rows have no bench yet and are listed in
`signoff/pending`.

The closed-loop bench at tt simulates 208 ns of the whole transistor loop and took about 49 minutes
in that run, with the three corners and the delay-line sweep running beside it. That is over the
30 minutes a corner that design review R11 asks for, so the bench must be shortened or split.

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

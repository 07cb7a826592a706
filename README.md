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

RESULTS_TABLE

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

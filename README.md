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
           └─► selsync C, D (selects of leg i xor 8) ─► mux16 C, D ─► interp ─► sbuf fall ─┴─► strobe
```

## Results

The clean-clone run of `.ci/run` at 8ff824c, the first with the rising-edge strobe path and each
tap carrying four mux legs, had not ended when this page was last written (see Run time). Its
strobe figures at tt, ss_hot and tt -40 and 125 °C equal those of the development runs in the strobe
table, and its ten samples give the sample rows there. The other rows below still show the run at
a900620, before the tap load grew, except where a row names a development run.

Every figure below was read from the `signoff run signoff/wiltap.toml` of `.ci/run` on a clean
clone at commit a900620, which ended in SIGNOFF OPEN (spec 52 of 86 items passed, every failure
on the pending list, faults 3 of 3 caught). A `signoff run -j 6` of the tree at 479b718 gave the
same figure in every row but the logic bench (3 failed checks there, from the model converter's
dropped negative duty, mended in 85bff92). The transistor figures come from the schematic (no
block was drawn at that commit), and the model figures from the real-number model fitted at the corner by the
same bench. The delay-line rows run on the loaded chain alone. `loop` is the specification's two
runs: (a) the model with the logic from reset, and (b, c) one transistor run with `wiltap_ctrl`
through d_cosim from a locked start, ten periods of correction and the 100 ps step; that run
carries the whole DLL at tt, where power is read, and leaves out the strobe path (each tap loaded
by its tap dummy) at ss_hot and ff_cold. Rows marked "own" are the project's rows from the design
reviews; the others are the specification's. Rows that are not met, and every part not built yet,
stand in `signoff/pending` with their reasons.

A row at the temperature ends comes in three: tt at -40 and 125 °C, ss at -40 °C and ff at 125 °C,
because ss at 125 °C and ff at -40 °C are the corners ss_hot and ff_cold, which the corner row
already runs. Its cells give the figure at each of those ends, and "none" where the bench gave no
figure. The `lor` rows run at both temperature ends of every corner.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| lock at tt (`lock_typical`) | model with the logic, then transistors with the logic | locked | 1 |  |  | met |
| lock at every corner (`lock_corners`) | model with the logic, then transistors with the logic | locked | 1 | 0 | 1 | pending |
| static phase error | schematic, logic by d_cosim | 30 ps | 0.48 ps | 10.65 ps | 1.44 ps | met |
| phase error target (own, F4) | schematic, logic by d_cosim | 10 ps | 0.48 ps | 10.65 ps | 1.44 ps | pending |
| power at tt | schematic, whole DLL, logic by d_cosim | 15 mW | 16.46 mW (development run at 1b574ae with the second half of the strobe path; 14.87 mW at a900620 without it) |  |  | pending |
| model agreement | model and schematic | 20 % | 2.7 % | 10.3 % | 11.1 % | met |
| stage delay reach | schematic, chain alone | 0 ps | 33.8 ps | 30.8 ps | 24.4 ps | met |
| reach margin (own, F1) | schematic, chain alone | 15 ps | 33.8 ps | 30.8 ps | 24.4 ps | met |
| stage delay reach at the temperature ends (own, G1) | schematic, chain alone | 0 ps | 29.6 / 28.8 (-40 / 125 °C) | 15.6 (-40 °C) | 48.5 (125 °C) | met |
| band overlap | schematic, chain alone | 0 ps | 42.0 ps | 41.7 ps | 42.7 ps | met |
| band overlap at the temperature ends (own, G1) | schematic, chain alone | 0 ps | 36.4 / 56.9 (-40 / 125 °C) | 25.0 (-40 °C) | 78.9 (125 °C) | met |
| harmonic clearance | schematic, chain alone | 0 ps | 11.5 ps | 28.4 ps | 10.3 ps | met |
| harmonic clearance at the temperature ends (own, G1) | schematic, chain alone | 0 ps | 12.4 / -2.0 (-40 / 125 °C) | 27.4 (-40 °C) | -15.1 (125 °C) | pending |
| adjacent preset ratio (own, R3) | schematic, chain alone | 1.15 | 1.102 | 1.108 | 1.090 | met |
| supply sensitivity at tap 16 (own, F12) | schematic, chain alone | 1.5 ps/mV | 0.93 | 1.17 | 0.86 | met |
| PFD timeout (own, G5) | schematic | 500 to 750 ps | 605.2 ps | 733.6 ps | 550.7 ps | met |
| PFD timeout at the temperature ends (own, G5) | schematic | 500 to 750 ps | 648.1 / 642.1 (-40 / 125 °C) | none (-40 °C) | 534.6 (125 °C) | pending |
| PFD pairing, early start (own, R5) | schematic | 278 ps | 625.0 ps | 587.5 ps | 625.0 ps | met |
| PFD pairing, early start, temperature ends (own, G5) | schematic | 278 ps | 625.0 / 625.0 (-40 / 125 °C) | none (-40 °C) | 625.0 (125 °C) | pending |
| PFD pairing, late start (own, R5) | schematic | 250 ps | 587.5 ps | 625.0 ps | 500.0 ps | met |
| PFD pairing, late start, temperature ends (own, G5) | schematic | 250 ps | 587.5 / 587.5 (-40 / 125 °C) | none (-40 °C) | 500.0 (125 °C) | pending |
| lock window, early side (own, R1) | schematic | 30 to 60 ps | 37.5 ps | 37.3 ps | 37.4 ps | met |
| lock window, early side, temperature ends (own, R1) | schematic | 30 to 60 ps | 52.5 / 27.4 (-40 / 125 °C) | none (-40 °C) | 17.4 (125 °C) | pending |
| lock window, late side (own, R1) | schematic | 30 to 60 ps | 42.5 ps | 42.4 ps | 37.4 ps | met |
| lock window, late side, temperature ends (own, R1) | schematic | 30 to 60 ps | 57.5 / 32.4 (-40 / 125 °C) | none (-40 °C) | 17.4 (125 °C) | pending |
| loss of reference: pump off, -40 / 125 °C | schematic, logic by d_cosim | 20 ns | 7.39 / 7.70 ns | none / 9.65 ns | 5.61 / 5.95 ns | pending |
| loss of reference: lock fall, -40 / 125 °C | schematic, logic by d_cosim | 20 ns | 7.59 / 7.89 ns | none / 9.82 ns | 5.82 / 6.17 ns | pending |
| loss of reference: droop, -40 / 125 °C | schematic | 30 mV | 0.86 / 1.23 mV | none / 1.06 mV | 1.05 / 10.78 mV | pending |
| lock time | model with the logic | 3000 ns | 587 ns | 727 ns | 727 ns | met |
| lock time at the temperature ends (own, G1) | model with the logic | 3000 ns | 587 / 657 (-40 / 125 °C) | 1627 (-40 °C) | 727 (125 °C) | met |
| rejected starts in the lock-time run | model with the logic | 1 | 0 | 0 | 0 | pending |
| model assertions | model with the logic | 0 | 0 | 0 | 0 | met |
| reference return, S1 (own) | model with the logic | 0 failures | 0 | 0 | 0 | met |
| reference return, one-shot alone (own, fault bench) | model with the logic | 0 failures | 0 | 0 | 0 | met |
| drifted starts toward 2T and 4T, S3 (own) | model with the logic | 0 failures | 1 | 1 | 1 | pending |
| lowest loop gain (own, R11) | model | 0.03 | 0.076 | 0.054 | 0.098 | met |
| gain headroom under half the stable limit (own, R11) | model | 0 | 0.0233 | 0.0553 | 0.0151 | met |
| logic bench failures | logic in Icarus | 0 | 0 |  |  | met |
| harmonic starts alone (own, fault bench) | logic in Icarus | 0 | 0 |  |  | met |
| can't-calibrate case flagged | logic in Icarus | 1 | 1 |  |  | met |
| unknown outputs after reset | logic in Icarus | 0 | 0 |  |  | met |
| strobe gate, narrowest pulse (own, F6; set-reset stage, development runs on h7) | schematic | 500 ps | 622.8 ps | 620.3 ps | 615.6 ps | met |
| strobe gate, narrowest pulse at the temperature ends (own, H1) | schematic | 500 ps | 620.4 / 622.9 (-40 / 125 °C) | 621.6 (-40 °C) | 621.2 (125 °C) | met |
| strobe gate errors (own, F6) | schematic | 0 | 0 | 0 | 0 | met |
| strobe buffer duty error, high time less the rise-to-fall spacing (own, F6) | schematic | 10 ps | 2.10 ps | 1.22 ps | 3.97 ps | met |
| strobe buffer duty error at the temperature ends (own, H1) | schematic | 10 ps | 2.02 / 2.12 (-40 / 125 °C) | 2.88 (-40 °C) | 0.38 (125 °C) | met |
| vc_low trip (own, F7) | schematic | 0.45 to 0.5 V | 0.470 V | 0.469 V | 0.485 V | met |
| vc_high trip (own, F7) | schematic | 1.3 V | 1.373 V | 1.305 V | 1.442 V | met |
| vc_high headroom to vdd (own, F7) | schematic | 0.4 V | 0.427 V | 0.405 V | 0.448 V | met |
| tap converter duty error (own, F8) | schematic | 15 ps | 5.60 ps | 12.83 ps | 5.76 ps | met |
| tap converter duty error at the temperature ends (own, G3) | schematic | 15 ps | 48.9 / 55.8 (-40 / 125 °C) | 199.5 (-40 °C) | 109.0 (125 °C) | pending |
| tap converter duty error, ten samples at tt (own, F8, G3) | schematic | 15 ps | worst 26.4 ps (10 values) |  |  | pending |
| tap converter rising-edge spread, ten samples at tt (own, G3) | schematic | 3 ps rms | 8.26 ps |  |  | pending |
| tap converter outp edge, 20-80 % (own, G3) | schematic | 65 ps | 51.9 ps | 63.4 ps | 43.9 ps | met |
| tap converter outn edge, 20-80 % (own, G3) | schematic | 65 ps | 17.2 ps | 20.2 ps | 14.6 ps | met |
| tap converter buf edge, 20-80 % (own, G3) | schematic | 80 ps | 57.5 ps | 70.3 ps | 47.7 ps | met |

The logic's flow rows and the jitter estimates are not built yet and stand in
`signoff/pending`. Power is a row at tt only.

The strobe rows below come from development `signoff sim` runs of the `strobe` bench at a4b321a,
not from the clean-clone run: the loaded chain at the lock point of the bench's own stage check
with `wiltap_strobe_path` and every tap load, on the schematic, walked through every code at one
leg change a period, each figure the worse of a static phase error of +20 and -20 ps
(`doc/notes/strobe_bench.rst`). Samples 1 to 7 come from development `signoff sim` runs at a58c014,
each at the band and vc that the band search picks on the sample's own chain from up to three short
probe runs of its deck, and every one gives a figure; samples 8 to 10 were not rerun and keep their
figures from the clean-clone signoff run at 8ff824c, at the vc of the former two probes.

| row | source | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| strobe spacing, least (`strobe_spacing_min_corners`) | schematic, chain with the strobe path | 16 ps | 27.3 ps | 30.6 ps | 30.0 ps | met |
| strobe spacing, least at the temperature ends (own, H1) | schematic, chain with the strobe path | 16 ps | 26.0 / 28.3 (-40 / 125 °C) | 26.7 (-40 °C, clean-clone run at 8ff824c) | none (125 °C) | pending |
| strobe spacing, largest (`strobe_spacing_max_corners`) | schematic, chain with the strobe path | 62 ps | 49.8 ps | 47.2 ps | 48.1 ps | met |
| strobe spacing, largest at the temperature ends (own, H1) | schematic, chain with the strobe path | 62 ps | 52.1 / 48.1 (-40 / 125 °C) | 55.8 (-40 °C, clean-clone run at 8ff824c) | none (125 °C) | pending |
| strobe pulse, narrowest (`strobe_pulse_width`) | schematic, chain with the strobe path | 500 ps | 568.4 ps | 568.8 ps | 574.7 ps | met |
| strobe pulse, narrowest at the temperature ends (own, H1) | schematic, chain with the strobe path | 500 ps | 605.3 / 606.2 (-40 / 125 °C) | 562.3 (-40 °C, clean-clone run at 8ff824c) | none (125 °C) | pending |
| strobe duty error (`strobe_duty_corners`) | schematic, chain with the strobe path | 4 % | 1.18 % | 1.06 % | 1.44 % | met |
| strobe duty error at the temperature ends (own, H1) | schematic, chain with the strobe path | 4 % | 1.66 / 1.47 (-40 / 125 °C) | 5.94 (-40 °C, clean-clone run at 8ff824c) | none (125 °C) | pending |
| strobe spacing over ten samples at tt (`strobe_spacing_min`, `strobe_spacing_max`) | schematic, chain with the strobe path | 16 to 62 ps | 1.91 to 69.47 ps (worst of samples 1 to 7; 11.53 to 72.58 ps in samples 8 to 10 at 8ff824c) |  |  | pending |
| drawn path's spacing error (`path_spacing_error`, strobe configuration) | extracted layout, path alone | 9 ps | 3.46 ps | none (no strobe rise at code 0) | 2.63 ps | pending |
| strobe duty error over ten samples at tt (`strobe_duty_mismatch`) | schematic, chain with the strobe path | 4 % | 5.22 % (worst of samples 1 to 7, 2.06 to 5.22 %; 2.81 to 5.30 % in samples 8 to 10 at 8ff824c) |  |  | pending |

Each band's stage delay at the 0.9 V preset, from the delay-line runs of the same run, shows
over what temperature span the band of lock holds the target at each process corner (the band
search keeps the band read on target, 227.3 to 250 ps, or the highest band read short):

| process | temperature | band 0 | band 1 | band 2 | band 3 | band 4 | band 5 | band 6 | band 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 °C | 178.9 | 195.5 | 215.4 | 232.6 | 245.4 | 263.2 | 271.4 | 289.2 |
| tt | -40 °C | 167.8 | 184.9 | 205.0 | 223.3 | 237.6 | 256.4 | 265.7 | 284.7 |
| tt | 125 °C | 206.6 | 221.9 | 242.5 | 258.7 | 269.3 | 285.8 | 292.1 | 308.5 |
| ss, 1.71 V | 125 °C | 229.6 | 249.3 | 276.3 | 297.8 | 302.1 | 323.9 | 326.9 | 348.7 |
| ss, 1.71 V | -40 °C | 201.3 | 226.1 | 253.4 | 279.9 | 289.5 | 317.0 | 319.8 | 347.2 |
| ff, 1.89 V | -40 °C | 136.1 | 147.9 | 161.3 | 172.9 | 186.7 | 198.7 | 208.7 | 220.7 |
| ff, 1.89 V | 125 °C | 189.0 | 200.3 | 215.6 | 227.4 | 239.9 | 251.8 | 259.2 | 271.1 |

The figures are picoseconds a stage. At a fixed band and Vc the stage delay now rises with temperature at every process corner, so the
slowest point is ss_hot and the fastest ff_cold (doc/notes/wiltap_rbias.rst).

The model bench's loop gain g = 16 Kd Icp / C1 over the bands that reach 234.375 ps, at each
corner and temperature end of the same run (model fitted there, schematic):

| process | temperature | lowest g | highest g |
|---|---|---|---|
| tt | -40 °C | 0.073 | 0.099 |
| tt | 27 °C | 0.076 | 0.094 |
| tt | 125 °C | 0.064 | 0.085 |
| ss, 1.71 V | -40 °C | 0.049 | 0.072 |
| ss, 1.71 V | 125 °C | 0.054 | 0.055 |
| ff, 1.89 V | -40 °C | 0.098 | 0.109 |
| ff, 1.89 V | 125 °C | 0.080 | 0.112 |

## Layout

`wiltap_mux16`, `wiltap_interp` and `wiltap_sbuf` are drawn by `layout/strobe_path.tcl` from the
kit's device generators and extracted with capacitance only. `signoff/wiltap_strobe.toml` (kind
analog) checks them (DRC, LVS, extraction) and runs the bench `strobe_path` on their extracted
netlists. The benches of `signoff/wiltap.toml` still simulate the three schematics, because the
extracted cells miss rows that the schematics meet (pending row `layout_in_models`). The
floorplans and their figures are in doc/notes/strobe_layout.rst and the picture in
`doc/plots/strobe_layout.png`.

| cell | area | DRC | LVS |
|---|---|---|---|
| `wiltap_mux16` | 2042.5 um² | 0 errors (KLayout deck, Magic) | match |
| `wiltap_interp` | 253.38 um² | 0 errors (KLayout deck, Magic) | match |
| `wiltap_sbuf` | 1365.9 um² | 0 errors (KLayout deck, Magic) | match |

The figures come from `signoff run signoff/wiltap_strobe.toml --only drc,lvs,pex`. A development
run of the loop bench at tt with these extracted cells and the strobe path of four muxes read
17.59 mW and started too close to lock to read the ten-period check, and the extracted strobe
buffer misses its own pulse and duty rows (doc/notes/strobe_layout.rst). The layout
fault `layout_leg_neighbour_tap` (the in9 pin drawn on the pad of leg 8) is caught by lvs in
`signoff run signoff/wiltap_strobe.toml --only lvs,faults`.

## Run time

CPU-minutes of each run, from the span of its run folder's files, in the clean-clone run of
`.ci/run` at 8ff824c (`signoff run signoff/wiltap.toml`, seven runs at a time on the eight-core
machine, nothing else running but light edits), read at 14:01 UTC, 89 minutes after the run began,
when every run had ended but three of the `strobe` bench: ff_cold (the upward and downward walks
and the reset case, 50 minutes in), ss -40 °C and ff 125 °C (both walks, 17 minutes in), whose
figures below are partial. Each ngspice run takes one thread, so a span is about that run's CPU
time. The run had not ended when this table was written, so its total by `time` is not recorded.

| bench | tt | ss_hot | ff_cold | samples at tt | all |
|---|---|---|---|---|---|
| `d2s_duty` | 0.34, 0.40 at -40 °C, 0.37 at 125 °C | 0.40, 0.42 at -40 °C | 0.43, 0.34 at 125 °C | 3.8 in 10 runs | 6.5 |
| `delay_line` | 3.10, 7.06 at -40 °C, 5.85 at 125 °C | 3.09, 6.36 at -40 °C | 4.14, 6.49 at 125 °C |  | 36.1 |
| `logic` | 3.06 |  |  |  | 3.1 |
| `logic_harmonic` | 0.07 |  |  |  | 0.1 |
| `logic_reset` | 0.00 |  |  |  | 0.0 |
| `loop` | 39.70 | 16.41 | 28.88 |  | 85.0 |
| `lor` | 7.44 at -40 °C, 6.18 at 125 °C | 6.27 at -40 °C, 5.58 at 125 °C | 9.07 at -40 °C, 6.59 at 125 °C |  | 41.1 |
| `model` | 4.78, 7.07 at -40 °C, 6.27 at 125 °C | 5.52, 5.59 at -40 °C | 6.31, 5.74 at 125 °C |  | 41.3 |
| `model_lor` | 0.09 | 0.11 | 0.11 |  | 0.3 |
| `pfd_arming` | 2.34, 2.52 at -40 °C, 2.21 at 125 °C | 2.16, 2.01 at -40 °C | 2.55, 2.06 at 125 °C |  | 15.9 |
| `sbuf_gate` | 2.03, 1.89 at -40 °C, 1.67 at 125 °C | 2.04, 1.73 at -40 °C | 2.19, 1.78 at 125 °C |  | 13.3 |
| `strobe` | 27.41, 17.26 at -40 °C, 13.34 at 125 °C | 20.17, 0.97 at -40 °C | 2.24, 0.98 at 125 °C | 149.4 in 10 runs | 231.8 |
| `vcmon_trip` | 0.55 | 0.36 | 0.65 |  | 1.6 |

The run folders held 476.0 CPU-minutes at that time, against the 200 of the architecture's CI
budget for the whole specification (pending row `ci_runtime`). The `strobe` bench takes most of
it: ten samples at about 15 to 21 CPU-minutes each (20.1 to 24.8 in the development runs of samples
1 to 7 at a58c014, whose one to three probes run 15 periods each), 27.4 and 20.2 at tt and ss_hot with both walks,
and ff_cold, about 66 with both walks and the reset case in a development run, which is the
longest run of the whole CI and ended it near its 120-minute cut. ff_cold therefore takes the reset
case in place of the downward walk from a1a83a9 on (204 ns simulated against 283 ns), which the
other points of the walk keep (pending row `strobe_down_walk_ff_cold`). The `loop` bench's tt run
takes 39.7 with the whole DLL of about 3,900 devices, against 25.4 before the second half of the
strobe path.

The `strobe` deck (the chain with every tap converter and the strobe path level, about 3,000
devices) took 7.2 CPU-seconds a simulated nanosecond in a 20 ns run at tt from its operating point
(144.2 s of transient analysis, 151.5 s with the operating point, one thread, KLU) and held
2.29 GB; the walks took 7.5 to 14 s a nanosecond with the machine shared and held up to 3.9 GB.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45 with its Icarus co-simulation shim, Icarus Verilog 13 and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has every failure listed in `signoff/pending`, which `make test` prints.

| command | what it does |
|---|---|
| `make` | the block fits, the model with the logic and the closed loop on transistors at the typical corner; prints lock, phase error, power and the model's agreement |
| `make test` | unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` (one run a core, but no more runs at a time than the memory holds at 3.5 GB a run, seven on the eight-core 24 GB machine; `JOBS=N` for another count), then `signoff/pending` |
| `make loop-acquire` | the whole acquisition on transistors with the logic through d_cosim, from the band override start (about an hour of CPU; `CORNER=ss_hot` for another corner) |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots/` |
| `make layout` | draws the strobe path's cells into `build/layout/` (Magic in batch); `make build` runs it first |
| `make layout-plot` | the picture of the drawn cells in `doc/plots/` (KLayout's Python module, `$PYTHON_EXE`) |

`.ci/run` checks for Icarus 13 and Magic, installs the Python packages in `requirements.txt` and calls
`make test`. One bench at one corner runs with `signoff sim signoff/wiltap.toml BENCH --corner tt`,
and a bench at the other ends of the temperature range with `--at temp=-40,125`.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `wiltap_chain.spice`, `wiltap_strobe_path.spice` and `wiltap_dll.spice` are the levels above |
| `rtl/` | `wiltap_ctrl` and its parts, SystemVerilog |
| `model/` | the real-number model, one module a block, its fitter and block decks, and the model's testbenches with the logic |
| `benches/` | ngspice decks, the bench scripts, the d_cosim wrapper (`benches/cosim/`), the logic bench script and the measurement code |
| `benches/behavioural/` | the behavioural loop used to fix sign, pairing and gain; never signed off |
| `signoff/` | the configurations (`wiltap.toml` of kind models, `wiltap_strobe.toml` of kind analog for the drawn cells), the locked limits copies and `pending` |
| `doc/` | design review, design notes and plots |
| `layout/` | the Magic Tcl script that draws the strobe path's cells |
| `tests/` | unit tests, the logic's testbenches (`logic/`), `cases/` written here, `fixtures/` taken from elsewhere, `faults/` patches |

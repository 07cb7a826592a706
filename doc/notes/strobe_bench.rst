Strobe bench
============

The ``strobe`` bench is a command bench, ``benches/strobe_bench.py``, with its deck
``benches/strobe.sp`` and its measurement code in ``benches/strobe_measure.py``. A stage check at
the run's own corner and temperature picks the band and Vc of lock, as the ``lor`` bench does
(``doc/notes/wiltap_lor.rst``), and the deck then walks the strobe through every code on that
bias. Every figure comes from the schematic, since no block of the strobe path is drawn yet.

Deck
----

The deck holds ``wiltap_chain`` (the input buffer, the replica bias, the 18 stages, every tap
converter with its tap buffer, and tap 16's dummy) and the strobe path level
``wiltap_strobe_path`` (the 64 leg-enable flops, muxes A to D, the two interpolators and
``wiltap_sbuf``), with the 6 fF tap wires that ``wiltap_dll`` places on taps 0 to 15. Every tap
converter therefore sees its real load. The loop blocks (PFD, pump, filter, lock detector, Vc
monitor, sense flops, divider and one-shot) are left out. Their wires on the tap buffers stay,
and one input inverter of ``wiltap_lor`` stands for the blocks on the reference copy, as in the
delay-line section.

.. list-table:: Drive and load
   :header-rows: 1

   * - net
     - source
   * - ``ref_in``
     - 800 MHz pulse through 50 ohm, 60 ps edges
   * - ``vcf``
     - Vc of lock, on the bias input as the filtered copy drives it in ``wiltap_dll``, 10 fF wire
   * - ``band[2:0]``
     - band of lock from DC sources through ``sky130_fd_sc_hd__buf_2``
   * - ``sela[15:0]``, ``selb[15:0]``, ``strobe_en``
     - PWL sources through ``sky130_fd_sc_hd__buf_2``, 60 ps edges at the source, 5 fF wire each
   * - ``strobe``
     - 100 fF capture load

The transient uses the configuration's options (trap, KLU, a 1e12 ohm shunt) with a 25 ps
maximum step, 50 points a period, and one ngspice thread.

Walk
----

The walk follows the logic's make-before-break order at one leg change a period. For a step from
code c to a neighbour, exactly one of mux A (phase c div 2) and mux B (phase (c + 1) div 2 mod 16)
changes. Its new leg is enabled first (make), and the old leg is dropped one period later
(break). Muxes C and D follow A and B inside the path, each of their leg flops taking the
retimed enable of leg i xor 8 half a period after it moves. The bench changes each select 100 ps after
the predicted rise of its own leg's tap, in the middle of the tap's high phase and far from the
fall at which the leg's flop takes it, at the first such instant a period (less 200 ps) after the
previous change. The taps' rise phases come from tap 1 of the stage check's point nearest the
lock point.

A change takes effect at the first rise of its tap after the next fall. In an upward walk a make
adds a later phase, which moves no rising edge, so each code is read from the last strobe rise
whose source (the strobe rise less the tap-to-strobe delay) lies after its break has taken effect
and before the next change can. That rise is the new leg's third period, because the make gave
it two before. The tap-to-strobe delay is found from the first read, as the time from the first
tap rise that the break can move to the first strobe rise at the new code's phase, less the
phase step, so it is known without a guess to a period.

First read
----------

The first read is code 1, where mux B moves from tap 0 to tap 11, so the strobe must move by half
the phase between those two taps' own rises, which the deck writes with every other tap. The
first strobe rise after the break that moves by more than half that (5 ps at least) is the new
code's edge. The bench stops with a misread when the move lies more than half a step (19.5 ps)
from the taps' prediction, because such an edge belongs to no code between the two taps, when
the strobe rise before it is not a period earlier (a pulse missing), or when the next rise does
not hold the new phase within a quarter step (a stray edge). A wide step that the taps place
there is read like any other and reaches ``spacing_max_ps``. The bench prints both moves.

.. list-table:: Segments of a run
   :header-rows: 1

   * - segment
     - where
     - periods
   * - settling from the operating point, gate opened at period 7
     - every run
     - 10
   * - upward walk 0 to 31 and back to 0, every code read
     - every run
     - about 65
   * - downward walk 0 to 31 and down to 0, pulses only
     - tt, ss_hot, ss at -40 C, ff at 125 C
     - about 64
   * - walk to code 4, then reset at each of codes 4 to 14
     - ff_cold (band 7)
     - 8 and 77
   * - mismatch samples: one to three probe runs of the deck at code 0, then the upward walk alone
     - ten samples at tt
     - 15 a probe

The reset follows ``rst_n``. ``strobe_en`` falls at once, the selects jump to code 0 two periods
later with the gate closed, a period after that they jump to the next code, and two periods later
the gate opens again. The reset at the next code comes two periods after the opening. The closing
edge moves by T/11 from one code to the next, so the eleven resets place it across the whole
period. Every pulse under 500 ps in the whole run counts in ``pulse_min_ps``, and so does every
pulse, high or low, longer than 1.5 periods while the gate is open (``strobe_lost_spans``), as a
pulse of no width, because it stands for strobe pulses that never came. The gate counts as closed
from the fall of ``strobe_en`` to two periods after its next rise.

The bench tells a mismatch sample from ``SIGNOFF_SEED``, which signoff leaves empty at a nominal
run and sets to the sample's number in a sample. Any other value, or none, stops the bench with an
error.

Offset method
-------------

The deck runs at the lock point of the stage check, so tap 16 carries the deck's own error e
against three periods (``deck_phase_error_ps``). A static phase error X moves tap i by i X / 16.
Each tap is moved by i (X - e) / 16, and each code's edge by the mean of the moves of its two
taps: the rising edge by the taps of muxes A and B, the falling edge by those of muxes C and D
(tap i XOR 8) once ``wiltap_sbuf`` takes the fall from their rising edges, and by A's and B's own
taps while it still takes the fall from theirs. The bench finds which from the netlist, by whether
the buffer's ``fall`` input reaches its output through its transistors, and states the method in
its output. X is 20 ps (``offset_ps``): the loop's settled error, which the project row
``strobe_offset_cover`` holds at 13 ps or less on the ``loop`` bench at every corner (second
review S2), plus 5 ps of pump mismatch and 2 ps of tap-path mismatch from the static phase error
budget. Each figure is the worse of +X and -X. A pulse edge of the walk takes the move of the code
whose read edge of the same direction lies nearest in phase.

Mismatch samples
----------------

A sample cannot take its lock point from the stage check alone, because the check's section draws
its own mismatch, bias included, and at the check's lock point the own chains of samples 1 to 7 run
tap 16 from -371 to +334 ps off. The bench therefore biases each sample as the calibrated DLL
would. A probe run of the deck at code 0 with the gate open reads tap 16's error e over the last
five of its 15 periods, after tap 16 has settled at about 12 ns. The chain's stage delay there,
(3T + e) / 16, over the check's delay at the same band and Vc gives their ratio, and the band search of
the nominal runs (``lor_bench.start_point``) runs again on the check's delays scaled by that ratio.
The search follows the logic's rule: the slowest band that reads short is kept, and where that band
has no lock point in range the next slower one is tried, as a rejected start with ``vc_low`` moves
the band up. It reads the bands at 0.8 V rather than at the 0.9 V preset, for the reason given in
the loss-of-reference note, as every nominal run of this bench does. The new band and Vc are probed
in turn, up to three probes, until tap 16 lies within 10 ps, and the walk runs at the last point
found. The bench prints every probe, ``sample_band`` and ``sample_vc_v``, and stops with an error
when no band holds the scaled lock point or when a probe's ratio lies outside 0.7 to 1.4.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``spacing_min_ps``, ``spacing_max_ps``
     - least and largest rising-edge spacing of adjacent codes over the 32 codes and the wrap
       from 31 to 0, the step into a code from its last read and out of it from its first
   * - ``duty_err_pct``
     - largest \|high time / T - 50 %\| over the read codes
   * - ``pulse_min_ps``
     - narrowest strobe pulse, high or low, from the first rise after the gate opens to the end;
       a pulse that does not reach 90 % (high) or 10 % (low) of the supply, or turns back across
       that level, is a runt and counts as 0, and so does a pulse of more than 1.5 periods
       with the gate open
   * - ``bench_cpu_min``
     - CPU time of the stage check and the deck

Each read code's line also splits its high time. ``inputs_ps`` is the spacing of the rises of the
buffer's two inputs (``blend`` and ``blendf``) before the strobe's two edges, and ``taps_ps`` the
spacing of the mean rise phase of the code's two taps to that of the taps of its falling edge
(tap i XOR 8). The taps then add taps_ps - T/2, the muxes and interpolators inputs_ps - taps_ps,
and the buffer high_ps - inputs_ps. The bench prints the range of each share over the read codes
(``duty share``), before the offset method, and each tap's high time.

Cost
----

A 20 ns run of the deck at tt from its operating point (code 0, gate open), one ngspice thread
with KLU, took 144.2 CPU-seconds of transient analysis, 7.2 CPU-seconds a simulated nanosecond,
and 151.5 s with the operating point. ngspice grew to 2.29 GB. The same run with the strobe path
as it stood in ``wiltap_dll`` before its level (two muxes, 32 enable flops) took 98.6 s, 4.9 s a
nanosecond, in 1.50 GB. Nearly all the time goes to loading the kit's device models at each of
about 1,100 accepted time points, so the cost follows the device count and the simulated time,
and the walks ran at 7.5 to 13.9 s a nanosecond with the machine shared. The stage check adds
about half a CPU-minute a run. A run with both walks simulates 176 ns, one with the upward walk
alone 98 ns, and ff_cold with the reset case 284 ns, so the bench's whole plan (three corners,
four temperature ends, ten samples, 17 runs) costs about 370 CPU-minutes against the 45 of the
CI budget: about 165 in the samples, 120 at the corners and 80 at the temperature ends.

.. list-table:: CPU of the development runs at a4b321a
   :header-rows: 1

   * - run
     - walks
     - simulated ns
     - deck CPU s
     - CPU s a ns
     - bench CPU-minutes
   * - tt
     - up and down
     - 176.4
     - 1756
     - 10.0
     - 30.2
   * - ss_hot
     - up and down
     - 176.4
     - 1316
     - 7.5
     - 23.0
   * - ff_cold (reset case)
     - up, down and reset at codes 4 to 14
     - 282.7
     - 3932
     - 13.9
     - 66.5
   * - tt, -40 °C
     - up
     - 97.7
     - 1007
     - 10.3
     - 17.6
   * - tt, 125 °C
     - up
     - 97.7
     - 791
     - 8.1
     - 14.0
   * - tt, sample 1
     - up
     - 97.7
     - 939
     - 9.6
     - about 16.2

Results
-------

.. list-table:: Figures of the development runs at a4b321a (schematic), each the worse of +20 and -20 ps
   :header-rows: 1

   * - run
     - band, Vc of lock
     - deck error e (ps)
     - tap 0 high (ps)
     - spacing min (ps)
     - spacing max (ps)
     - duty error (%)
     - narrowest pulse (ps)
   * - tt
     - 2, 0.687 V
     - 5.75
     - 635.3
     - 27.32
     - 49.83
     - 1.18
     - 568.4
   * - ss_hot
     - 0, 0.840 V
     - 1.10
     - 610.0
     - 30.57
     - 47.20
     - 1.06
     - 568.8
   * - ff_cold (reset case)
     - 7, 0.754 V
     - 6.73
     - 639.9
     - 29.99
     - 48.05
     - 1.44
     - 574.7
   * - tt, -40 °C
     - 3, 0.772 V
     - 2.35
     - 687.4
     - 25.99
     - 52.15
     - 1.66
     - 605.3
   * - tt, 125 °C
     - 1, 0.769 V
     - 3.41
     - 558.5
     - 28.34
     - 48.06
     - 1.47
     - 606.2

With the chain's own error taken out and no offset applied (X = 0), the code spacing lies within
34.2 to 43.0 ps at tt and 37.0 to 42.1 ps at ss_hot in the same runs, so about two thirds of the
spread in the table comes from the 20 ps offset, which moves an 11-tap half step by 6.9 ps and a
5-tap one by 3.1 ps. The strobe's high time stays within 621 to 632 ps at tt and 621 to 627 ps at
ss_hot over every code, while tap 0 is high 635 and 610 ps: the set-reset buffer takes the fall
from the rising edge of the phase half a period later, and no tap's falling crossing reaches the
strobe. With the buffer that still took the fall from the taps' falls, a development run at tt
-40 °C read strobe high times of 705 to 721 ps (7.6 % of duty error) on taps high 679 ps.


.. list-table:: Mismatch samples at tt, development signoff sim runs at a58c014 (schematic), each figure the worse of +20 and -20 ps
   :header-rows: 1

   * - sample
     - probes (band, Vc: tap 16 error in ps)
     - band, Vc of the walk
     - deck error e (ps)
     - first read, strobe / taps (ps)
     - spacing min (ps)
     - spacing max (ps)
     - duty error (%)
     - narrowest pulse (ps)
     - bench CPU-minutes
   * - 1
     - 3, 0.7529 V: 334.3; 2, 0.7929 V: 6.0
     - 2, 0.7929 V
     - 5.33
     - 31.4 / 31.3
     - 23.38
     - 62.14
     - 3.29
     - 579.1
     - 21.3
   * - 2
     - 3, 0.7423 V: 66.2; 3, 0.7874 V: 2.8
     - 3, 0.7874 V
     - 3.06
     - 31.6 / 35.7
     - 18.18
     - 58.70
     - 4.10
     - 569.4
     - 20.1
   * - 3
     - 2, 0.7915 V: -187.4; 2, 0.6722 V: -16.1; 2, 0.6642 V: -5.4
     - 2, 0.6642 V
     - -6.43
     - 46.2 / 47.4
     - 16.58
     - 61.46
     - 3.44
     - 577.7
     - 24.0
   * - 4
     - 1, 0.6963 V: -311.0; 2, 0.7205 V: 21.4; 2, 0.7312 V: 3.8
     - 2, 0.7312 V
     - 3.78
     - 50.8 / 57.2
     - 7.52
     - 68.69
     - 4.32
     - 571.0
     - 23.9
   * - 5
     - 3, 0.7970 V: 70.6; 2, 0.6468 V: 21.8; 2, 0.6642 V: -5.2
     - 2, 0.6642 V
     - -5.47
     - 25.1 / 35.1
     - 18.16
     - 62.64
     - 3.82
     - 579.2
     - 24.8
   * - 6
     - 3, 0.7296 V: 84.6; 3, 0.7927 V: -6.2
     - 3, 0.7927 V
     - -5.60
     - 55.4 / 59.9
     - 1.91
     - 69.47
     - 5.22
     - 554.4
     - 20.3
   * - 7
     - 1, 0.6705 V: -370.7; 3, 0.7993 V: 73.0; 2, 0.6588 V: 1.4
     - 2, 0.6588 V
     - 0.84
     - 58.1 / 53.7
     - 21.44
     - 63.40
     - 2.06
     - 597.7
     - 24.6

Every sample now gives a figure. The probes move samples 1, 4, 5 and 7 to band 2 and keep samples
2, 3 and 6 in the band of their check, and after the last probe tap 16 lies within 6.4 ps in each
(sample 7 went through band 3 on its way, because one scale taken in band 1 does not carry to band
3 exactly). Samples 8 to 10 were not run with this bench in development. In the clean-clone
signoff run at cb78df7 samples 1 to 7 read the figures above again, and samples 8, 9 and 10 read
14.43, 20.83 and 10.33 ps least spacing, 71.35, 60.60 and 62.33 ps largest, and 5.13, 2.55 and
5.39 % duty error, in bands 2, 2 and 3. The least spacing misses at samples 4
and 6 (7.52 and 1.91 ps against 16 ps), the largest at samples 1, 4, 5, 6 and 7 (62.14 to 69.47 ps
against 62 ps) and the duty error at samples 2, 4 and 6 (4.10 to 5.22 % against 4 %).

The misses come from single taps. In sample 6, code 2 (tap 11 on both muxes) reads 115.6 ps after
code 0, and code 4 (tap 6) only 42.7 ps after code 2, against 78.1 ps a phase. Likewise code 16
(tap 8) reads 120.2 ps after code 14 and code 18 (tap 3) 24.8 ps after code 16. Taps 8 and 11 thus
rise about 40 ps after the line through their neighbours, and the same two taps are high 545 and
565 ps against 611 to 666 ps for the other fourteen, so their own converters rise late (pending row
``wiltap:spec:d2s_edge_spread``). The duty shares tell the same story: over the seven samples the
spacing of the taps moves a code's high time by up to 51.5 ps, the muxes and interpolators by -21.4
to +12.1 ps and the buffer by -5.8 to +8.4 ps.

Duty at ss and -40 °C
---------------------

The strobe's duty error at ss and -40 °C read 5.94 % against 4 % while the leg flops of muxes C
and D took the select lines themselves (development signoff sim run at 8282808, schematic, both
walks, 19.6 CPU-minutes, the same figure as in the clean-clone runs at 8ff824c and cb78df7). The
flop that carries the select of leg j to mux C or D sits on tap j xor 8 and samples at that tap's
fall, which comes the tap's high time less half a period after the rise of tap j. The bench
changes a select 100 ps after the rise of tap j. At tt the taps are high 635 ps, that fall comes
10 ps after the rise, the select misses it, and C and D move a period later, in the same strobe
pulse as A and B. At ss and -40 °C the taps are high 850 to 857 ps, the fall comes 225 ps after
the rise, the select catches it, and C and D moved half a period ahead of A and B.

Each code is read from the last strobe pulse before the next change acts on A and B, so the
strobe's fall already came from the next code. A run of the same deck that also wrote every leg
enable and the four mux outputs shows it. At every read code from 1 to 31, one of C and D had
taken the next code's leg and dropped its own at the read's fall, and its output rose one phase
late: mxc 709 to 723 ps after mxa at the odd codes and mxd 710 to 721 ps after mxb at the even
ones, against 616 to 633 ps for the other pair. That put the buffer's fall input 45 to 65 ps
late. At the final read of code 0, where the walk turns, C and D still held code 0 and the fall
was on time. The logic's selects are asynchronous to the taps, so in the DLL the same flops would
move C and D anywhere from half a period ahead of A and B to with them, and they would sample a
line that may change on their own edge.

Each leg flop of C and D now takes the retimed enable of leg j of A or B (``ena`` and ``enb`` in
``wiltap_strobe_path``) instead of its select. That enable moves just after the fall of tap j,
and the flop on tap j xor 8 samples it at its own fall half a period later, so C and D move in
the strobe pulse in which A and B move at every corner and tap duty, and only the 32 flops of A
and B see the asynchronous selects. Each enable of A and B carries one more flop input, about
1 fF beside its 3 fF wire.

.. list-table:: Development signoff sim runs of the strobe bench at 8282808, with the select wiring and with the enable wiring (schematic), each figure the worse of +20 and -20 ps
   :header-rows: 1

   * - run
     - wiring
     - spacing min (ps)
     - spacing max (ps)
     - duty error (%)
     - narrowest pulse (ps)
     - lost spans
     - bench CPU-minutes
   * - ss, -40 °C, at 8282808
     - selects
     - 26.66
     - 55.82
     - 5.94
     - 0 (562.3 without lost spans)
     - 6
     - 19.6
   * - ss, -40 °C
     - enables
     - 26.86
     - 53.90
     - 1.60
     - 0 (two runts)
     - 10
     - 19.3
   * - tt
     - enables
     - 27.96
     - 48.88
     - 1.19
     - 568.3
     - 0
     - 23.4
   * - tt, -40 °C
     - enables
     - 25.25
     - 52.94
     - 1.63
     - 605.1
     - 0
     - 16.0
   * - tt, 125 °C
     - enables
     - 28.36
     - 48.28
     - 1.47
     - 606.1
     - 0
     - 12.2
   * - ss_hot
     - enables
     - 30.59
     - 47.19
     - 1.04
     - 568.7
     - 0
     - 19.0
   * - ff_cold (reset case)
     - enables
     - 31.64
     - 48.07
     - 1.29
     - 608.3
     - 0
     - 43.2
   * - ff, 125 °C
     - enables
     - 30.87
     - 46.70
     - 1.16
     - 569.1
     - 0
     - 25.2

The lost spans and the narrowest pulse come from the bench's reader as it now stands, run again on
each run's waveforms. The two ss -40 °C runs wrote the enables and the mux outputs as well. At ss
and -40 °C the paths' share of the high time now lies within -7.0 to +8.4 ps (from -0.4 to +67.2
ps), the taps' within -5.9 to +4.1 ps and the buffer's within -0.4 to +4.6 ps. With the select
wiring, tt and tt -40 °C read 27.32, 49.83 ps, 1.18 % and 568.4 ps, and 25.99, 52.15 ps, 1.66 %
and 605.3 ps (runs at a58c014), tt 125 °C and ss_hot 28.34, 48.06 ps, 1.47 % and 606.2 ps, and
30.57, 47.20 ps, 1.06 % and 568.8 ps (runs at a4b321a), and ff_cold 29.99, 48.05 ps, 1.44 % and
607.0 ps (clean-clone run at cb78df7). The reset case at ff_cold closes the gate eleven times and
counts no lost span.

Lost pulses at ss and -40 °C
----------------------------

In the downward walk at ss and -40 °C the strobe stops for up to 20 ns at a time with either
wiring (6 and 10 spans longer than 1.5 periods in the runs above, 1.9 to 20.3 ns), although the
gate is open. Until the bench counted such spans, the run with the select wiring read a narrowest
pulse of 562.3 ps and met its row. In that walk a make adds the earlier phase, so the mux's low phase, which starts at the fall of
the old leg, ends one phase (78 ps) early at the new leg's rise. An upward make adds the later
phase and lengthens a high phase instead. The taps are low only 393 to 400 ps there, and each mux
output falls about 50 ps later than it rises (399 to 413 ps from a tap's rise to the mux's, 457
to 462 ps from a tap's fall). A downward step therefore leaves a mux low for as little as 240 ps
and the blend low for 63 to 228 ps (202 ps median), against 338 ps and more at the muxes and 282
ps and more at the blend in the upward walk. In the two runs the buffer set the strobe after every
blend low of the upward walk and after 17 of the 123 lows of the downward walk, none shorter than
224 ps, and 106 lows of 228 ps or less passed no pulse. The cure lies in the taps' duty at that
point (pending row ``wiltap:spec:d2s_duty_ss_cold``), in the low time that ``wiltap_mux16`` and
``wiltap_interp`` pass, or in pulse generators of ``wiltap_sbuf`` that fire after a shorter low.
At tt and tt -40 °C, with the taps high 635 and 687 ps, no span is lost.

Failures met while the bench was built
--------------------------------------

The first schedule put each leg change in its own reference period, at the phase of its tap. Where
the taps' phases wrap past the reference edge, a break late in one period and the next make early
in the next came 156 ps apart, so at several codes the new leg was read in its second period
rather than its third, and the walk broke the rule of one leg change a period. Each change now
comes at the first instant after its tap's rise that lies at least a period less 200 ps after the
change before it, and a unit test checks every gap of both walks.

While ``wiltap_sbuf`` still took the fall from the interpolator's falling edge, a make that took
effect inside the read pulse lengthened it by half a step, and the first runs read 685 to 695 ps
of high time at tt. The bench now reads the high time, for that buffer, from the first pulse after
the break that ends before the next change can act.

The first ff_cold run stopped at the 30-minute limit of the shared ngspice runner. The deck now
has a limit of its own of 90 minutes and the bench 75 minutes in ``signoff/wiltap.toml``.

The development runs at a4b321a walked ff_cold down as well, in 66.5 CPU-minutes, the longest run
of the whole CI, which then ended near its 120-minute cut. ff_cold now takes the reset case in
place of the downward walk (pending row ``strobe_down_walk_ff_cold``), so the downward code
changes are walked at tt, ss_hot, ss -40 °C and ff 125 °C.

The first sample run took its lock point from the stage check alone. Sample 1's check chose band 3
at 0.753 V, where the deck's own chain ran tap 16 about 338 ps late, the taps lay far from their
phases, and the first read moved the strobe by 171 ps. Two probe runs then moved Vc by the chain's
error over the check's slope in the check's band. In the clean-clone run at 8ff824c that left
samples 4 and 7 without a figure, because in band 1 their chains needed a Vc under 0.5 V, where the
logic would have moved to band 2. It also kept samples in a band that the logic would not choose
(sample 1 locked in band 3 at 0.958 V, where the search on its own chain picks band 2). The probe
now scales the check's delays and repeats the band search, as described above.

Those probes also read tap 16 too early. They ran 11 periods and read the tap 16 edges from period
6 on, while tap 16 settles only at about 12 ns (sample 1 at 8ff824c: 149 ps at 7 ns, 23 to 28 ps
from 12 ns on), so each probe read 25 to 35 ps less than the walk's own error. Sample 6 read 2.1 ps
in its last probe and 37.5 ps in its walk. The probes now run 15 periods and read the last five
edges.

The read check first took any move of the first read over 1.5 steps (58.6 ps) for a misread,
without looking at the taps. Sample 6 at 8ff824c moved 73.2 ps and gave no figure. Its code 2 (tap
11 on both muxes) read 147.6 ps after code 0 against the nominal 78.1 ps, while codes 4 and 6
(taps 6 and 1) came within 17 and 4 ps of their phases, so the step was real: tap 11 rose late,
and the 37.5 ps of chain error left by the early probe added about 26 ps at tap 11. The check now
compares the move with the taps' own rises (see First read).

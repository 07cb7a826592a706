Delay-line sweep read before the chain had settled
==================================================

What was seen
-------------

The first ``delay_line`` bench held each of the 24 points (8 bands, Vc at 1.3, 0.9 and 0.5 V)
for 9 ns, in band order, and launched the measured edge 1.5 ns after the point began. At tt the
1.3 V point of every band, read first after the band switch, came out slower than the 0.9 V point
of the same band (band 4 read 405 ps at 1.3 V against 261 ps at 0.9 V), which made the band
overlap -150 ps. At ss_hot a tap edge was not found at all and the bench gave no figure.

Cause
-----

A development run at tt (band 3 at 0.9 V, then band 4, then Vc steps to 1.3 and 0.5 V, the
stage delay read from every period of the taps) showed two slow settlings that the 1.5 ns
allowance did not cover:

- After a band switch the taps lose edges for about 7 ns (the switched MIM loads kick the common
  mode of every stage at once) and the stage delay settles in about 14 ns.
- After a step of Vc the stage delay follows the bias network (vcf, rbias and the 1.9 pF of tail
  and pump-mirror gates on vbn) with a time constant of about 3.4 ns: 24 ps of a 0.4 V step were
  still 2.3 ps short 7.5 ns after it.

A read taken 1.5 ns into a point measured the previous point's state, and a read across a band
switch walked onto an edge that had been lost.

Fix
---

The sweep now snakes (band 0 at 0.5, 0.9 and 1.3 V, band 1 at 1.3, 0.9 and 0.5 V, and so on), so
that a band switch never comes with a step of Vc. The first point of a band lasts 15 ns (16 ns for
the first point of the run) and every other point 10 ns. The stage delay is read at the end of each
point from one period of tap edges (every tap-to-tap gap once, which adds up to the line's delay in
steady state), by ``benches/delay_post.py``, which also reads the same gaps two periods earlier and
prints the largest difference as ``settle_diff_ps``. A gap over half a period (a lost edge) stops
the post script with an error instead of giving a figure.

The bias pole was later cut to about 1.2 ns (``doc/notes/wiltap_rbias.rst``).

Lost edges in the slow bands at ss_hot
--------------------------------------

With the settled sweep, ``signoff sim`` of ``delay_line`` at ss_hot (schematic) read bands 0 and 1
in full (band 0 from 233.6 ps at 1.3 V to 267.8 ps at 0.5 V), but 11 of the 24 points lost tap
edges: band 2 at 0.5 V and nearly every point of bands 4 to 7, where the stage delay passes about
300 ps. The post script names every such point and gives no figure. The chain was also about 10 %
too slow there overall, so the fastest band reached the target only near the top of the control
range.

Development runs of the chain alone (``wiltap_chain`` with a tap dummy on every tap and Vc held by
a source) showed that the edges were lost while the chain settled, not in steady state. With a
first version of the new bias, band 7 at ss_hot and 1.3 V held 40 ns read 302.2 ps a stage with
2.1 ps of tap skew, and every tap kept a differential swing of +-0.63 V, while in the first 10 ns
after the start the swing at tap 12 was still -0.79 to +0.35 V. Slower than about 305 ps the chain
at ss_hot did not settle at all: at 310 to 325 ps a stage the skew still moved between 14 and
50 ps from 20 to 35 ns after the start, and at 340 ps between 47 and 94 ps. The fix has two parts. The bias spreads less over the corners
(``doc/notes/wiltap_rbias.rst``), so ss_hot is no longer the slow corner of every band, and the
band capacitors are smaller (``doc/notes/wiltap_dcell.rst``), so the slowest band at ss_hot sits
near 290 ps.

Five points a band
------------------

The sweep reads every band at 0.5, 0.7, 0.9, 1.1 and 1.3 V, still snaking, so each step of Vc is
0.2 V. The first point lasts 16 ns, the first point after a band switch 14 ns and every other
point 7 ns, which puts the read about 4.4 bias time constants after its step. The post script
prints, for the band that holds the target with the most margin, the smallest and largest fall of
the stage delay per volt over the four intervals (``slope_min_ps_per_v``, ``slope_max_ps_per_v``).

The band of lock at each corner is a parameter of the deck, the same as the loop bench's. In that
band each point is followed by a 6 ns step of vdd by 20 mV. The delay from the reference to tap 16
is read before and at the end of the step as the lag of tap 0 behind the reference plus the
sixteen tap gaps, so it needs one period of edges and not the four periods that one wavefront
takes from the reference to tap 16. The sensitivities at the two points around the target are
interpolated to the Vc where the stage is 234.375 ps (``lock_vc``) and printed as
``supply_ps_per_mv``. The post script stops with an error if the band of lock does not reach the
target.

Results
-------

``signoff sim`` of ``delay_line`` at each corner (schematic, the reworked bias and band capacitors,
the pump without its gate on vbn) read all 40 points at every corner:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - target margin (band)
     - 35.8 ps (4)
     - 20.3 ps (4)
     - 34.0 ps (7)
   * - band overlap
     - 56.0 ps
     - 21.1 ps
     - 72.2 ps
   * - harmonic clearance
     - 6.4 ps
     - 36.4 ps
     - -13.9 ps
   * - adjacent preset ratio
     - 1.072
     - 1.074
     - 1.072
   * - slope of the target band, least and most
     - 81 and 118 ps/V
     - 48 and 59 ps/V
     - 91 and 168 ps/V
   * - Vc of lock in the band of lock
     - 0.808 V
     - 0.853 V
     - 0.703 V
   * - supply sensitivity at tap 16
     - 3.09 ps/mV
     - 3.24 ps/mV
     - 2.18 ps/mV
   * - tap skew at the point nearest lock
     - 1.6 ps
     - 1.5 ps
     - 1.5 ps
   * - run time
     - 48.1 min
     - 44.3 min
     - 67.6 min

The fastest band reaches 171.8 ps at ss_hot and the slowest 292.8 ps, so ss_hot no longer
limits the reach. The clearance fails at ff_cold: each band there spans about 1.6:1 over Vc,
and band 4 runs from 142.3 ps at 1.3 V, under the 156.25 ps of two periods on the line, to
237.9 ps at 0.5 V, which just reaches the target. The control share moves the current more at
-40 C and res low than at ss_hot, where a band spans 1.2:1. The supply sensitivity is over the
1.5 ps/mV budget at every corner (``doc/notes/wiltap_rbias.rst``).

``settle_diff_ps`` (2.4 to 5.7 ps) now compares the read with one taken 2.8 ns after the step of
Vc, about 2.3 bias time constants, so it shows the step and not what is left of it at the read.

The runs took 48.1, 44.3 and 67.6 minutes, three at a time with the machine loaded to 7 to 9.6
processes on 8 cores, about 160 CPU minutes for the three corners and over the 25 minutes a
corner that was planned. The sweep is 375 ns at every corner. Splitting it into two ngspice runs
of four bands each, each started from an operating point at its first band, would halve the wall
time but not the CPU time.

Two runs side by side ran out of memory
---------------------------------------

What was seen: with the sweep split into two ngspice runs of four bands each, started side by side
by one command bench, ``signoff sim`` of ``delay_line`` at tt alone gave the same figures as one run
(35.8 ps of target margin, 56.0 ps of overlap, 6.3 ps of clearance, 1.072 for the preset ratio,
3.13 ps/mV at tap 16) in 20.4 and 23.7 minutes for the two halves. In the clean-clone ``.ci/run``
at e82f48d the kernel then killed four ngspice runs for want of memory about 25 minutes in, among
them all three ``loop`` runs, and the run was stopped.

Cause: every run of the whole DLL holds about 2.5 GB from the start, in reading the kit's models
and expanding the circuit (2.47 GB at most for a 3 ns run that keeps only the 25 vectors the post
script reads, so the stored waveforms are not the cause). signoff runs eight benches at a time on
eight cores, and the three second halves made eleven such runs, about 27 GB on a machine of 24 GB.

Fix: the bench is one run again. Its wall time stays the longest of the CI (58.8 minutes at
ff_cold in the signoff run at 729d624), which keeps the whole run over 60 minutes.

The chain alone
---------------

What was seen: the sweep of the whole DLL took 36 to 68 minutes a corner in the signoff runs
above (41.7 CPU-minutes at tt in this worktree) and holds about 3 GB, so it could neither run at
both ends of the temperature range at every corner nor fit CI on two cores. Its points were also
not settled (below and in ``doc/notes/sweep_against_loop.rst``).

Fix: ``delay_line`` is now a command (``benches/delay_post.py``) that runs the loaded chain
alone, without any loop block. The deck ``benches/delay_line.sp`` holds one section
(``benches/delay_section.spice``) of ``wiltap_inbuf``, ``wiltap_rbias`` and stages 0 to 4 of
``wiltap_dcell``. Stages 0 to 3 each drive a ``wiltap_d2s`` whose tap carries a
``wiltap_tapdummy``, so every tap has the load that R8 gives every tap of the chain, and the wire
loads are those of ``wiltap_chain`` and ``wiltap_dll``. Stage 4 loads stage 3 as stage 17 loads
stage 16. The reference copy carries the input inverter of ``wiltap_lor``. Vc drives
``wiltap_rbias`` from a source, as vcf does in the DLL, so the delay is the chain's own through
the real bias. The band bits and Vc are set by ``alter``, and every one of the 40 points is a run
of 9 ns from its own operating point.

Each point is read from the wavefront that the reference edge at 6.48 ns launches, rising and
then falling, at the differential outputs of stages 1 to 3. The stage delay is the mean of the two
rising and the two falling gaps, so it is the delay of stages 2 and 3. Two things set this:

- From rest, the ac-coupled slicers of the tap converters restore with about 2.4 ns, and their tap
  edges still moved by about 1 ps a stage 10 ns into the run, while the stages' own crossings
  settled in about 7 ns. The taps must still give an edge within half a period of their stage at
  every point, or the point is lost.
- A short section starts with a duty error that it has not yet shed, which moves its rising and
  falling gaps by up to 2 ps in opposite directions (the whole line moves them by 0.15 ps a stage).
  The mean of the two settles within about 0.15 ps by 7 ns.

``settle_diff_ps`` is the largest change of a point's stage delay from the read one period
earlier. The band that holds 234.375 ps with the most margin is the band of lock
(``lock_band``). Only the two points of that band around the target get the supply step, each in
two runs of 15.5 ns alike but for the step, which raises vdd by 20 mV at 8.5 ns in one of them.
The delay from the reference to tap 16 is read in both as the lag of tap 0 behind the reference
plus sixteen stage delays, at the wavefront of the reference edge at 12.73 ns, 4.2 to 5.9 ns after
the step, where the whole-DLL bench read at the end of its 6 ns step. The difference of the two is
the step's. The tap converter of tap 0 is still settling from rest there (at tt its lag grew by
1.6 ps a period at 12.7 ns), and a read before and after the step in one run took that into the
figure, about 0.13 ps/mV at tt and 0.5 ps/mV at ss_hot. The twin runs must agree within 0.05 ps
before the step. The two sensitivities are interpolated to ``lock_vc``. Where no band holds the
target, no supply step is run and ``supply_ps_per_mv`` is not printed, so that row fails as
unmeasured.

A point whose stage outputs or taps lose their edges fails the whole run after the table of every
point that was read is printed, with the lost points named. A reach or overlap taken over the
points that do propagate would pass on a chain that does not work over the whole control range,
which review F1 forbids. The chain's own delays are still printed for every point read, because
they are read at the stages and not at the taps.

Against the whole line
~~~~~~~~~~~~~~~~~~~~~~

Development runs in this worktree at tt (schematic, band 4, Vc held by a source, every point from
its operating point):

.. list-table::
   :header-rows: 1

   * - run
     - stage at 0.5 V
     - stage at 0.79 V
   * - ``wiltap_chain`` with a tap dummy on every tap, held 25 ns, mean of the 16 tap gaps
     - 270.50 ps
     - 235.25 ps
   * - the same run, mean of the rising and falling gaps of the 16 stages
     - 270.47 ps
     - 235.20 ps
   * - a seven-stage section held 28 ns, stages 2 to 5, rising and falling
     - 270.44 ps
     - 235.19 ps
   * - ``delay_line`` (``signoff sim``, the points of band 4, the curve through all five at 0.79 V)
     - 270.56 ps
     - 235.36 ps
   * - the whole-DLL sweep (``signoff sim`` of the bench at af32112, the same curve)
     - 270.2 ps
     - 236.08 ps

The section agrees with the whole line within 0.11 ps a stage at both points. A four-stage section
(stage 2 alone, stage 3 the end load) read 0.24 ps high at 0.79 V and was not kept.

The supply step read before and after in one run, 14 ns from rest and 6.2 ns after the step, gave
-2.73 and -2.50 ps/mV on the whole chain (band 4, 0.7 and 0.9 V), and -2.82 and -2.43 ps/mV on the
section, which interpolate to 2.61 and 2.62 ps/mV at the Vc of lock. Both carry the drift of their
tap 0 converter, so they compare the section with the line but read low.

The whole DLL of the old deck, with band 4 and Vc = 0.793 V held from its operating point and vdd
stepped by 20 mV at 20 ns (development run at tt, schematic, 5.5 CPU-minutes, 2.6 GB), gave a stage
of 234.85 ps from its sixteen tap gaps and 234.87 ps from the section's read of its stages 2 and
3, against 235.01 ps from ``delay_line`` at that Vc. Its tap 16 moved by 2.72 ps/mV read as the
old sweep read it and by 2.76 ps/mV read as the section reads it, before and after the step in one
run. Its tap 0 lag still grew by 0.3 ps a period before the step, which leaves the figure about
0.04 ps/mV low, so the held DLL gives about 2.80 ps/mV where ``delay_line`` with its twin runs gives
2.84 ps/mV at 0.793 V. The old sweep gave 3.09 ps/mV at 0.808 V. The same DLL held at one Vc gives
the new figure, so the old sweep's extra 0.27 ps/mV came with its schedule and not from the loop
blocks. Band 4 was swept up in Vc, so its stage delay was still falling from each point's step of
Vc through the 6 ns supply step that followed, which adds to the fall that the step of vdd causes
(``doc/notes/sweep_against_loop.rst``).

Results on the chain alone
~~~~~~~~~~~~~~~~~~~~~~~~~~

Development ``signoff sim`` runs of ``delay_line`` in this worktree (schematic). The supply
figures and the CPU of tt, tt at -40 C, ss_hot and ff_cold come from the bench of 63305df with its
twin supply runs, the rest from 799e895 and 5b45655, whose sweep is the same (63305df moves the
points by 0.03 ps at most). ss_hot at 125 C and ff_cold at -40 C are the corners' own runs, which
the rows' ``at`` runs a second time with the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - tt, -40 C
     - tt, 125 C
     - ss_hot
     - ss, -40 C
     - ff_cold
     - ff, 125 C
   * - target margin (band)
     - 36.2 ps (4)
     - 46.2 ps (1)
     - -27.0 ps (7)
     - 20.6 ps (4)
     - no figure
     - 33.6 ps (7)
     - -97.8 ps (7)
   * - band overlap
     - 56.0 ps
     - 86.8 ps
     - 17.1 ps
     - 21.1 ps
     - no figure
     - 72.2 ps
     - 13.7 ps
   * - harmonic clearance
     - 6.4 ps
     - -37.0 ps
     - no band reaches
     - 36.2 ps
     - no figure
     - -14.4 ps
     - no band reaches
   * - adjacent preset ratio
     - 1.081
     - 1.073
     - 1.084
     - 1.082
     - no figure
     - 1.079
     - 1.071
   * - slope of the target band, least and most
     - 80 and 123 ps/V
     - 97 and 146 ps/V
     - 40 and 50 ps/V
     - 47 and 60 ps/V
     - no figure
     - 92 and 167 ps/V
     - 28 and 35 ps/V
   * - Vc of lock in the band of lock
     - 0.802 V
     - 0.874 V
     - none
     - 0.846 V
     - none
     - 0.702 V
     - none
   * - supply sensitivity at tap 16
     - 2.82 ps/mV
     - 3.25 ps/mV
     - not run
     - 3.19 ps/mV
     - not run
     - 2.43 ps/mV
     - not run
   * - CPU of the run
     - 3.6 min
     - 4.2 min
     - 4.0 min
     - 3.3 min
     - 3.6 min
     - 5.1 min
     - 3.5 min

The rows of the corners hold as before except the harmonic clearance at ff_cold and the supply
sensitivity. Review G1 shows at both ends of the temperature range. At 125 C the slowest band
reaches 207.4 ps at tt and 136.6 ps at ff. At tt and -40 C bands 0 to 5 hold the target, but bands 3
to 5 also pass 312.5 ps at 0.5 V (band 5 reads 349.5 ps there). At ss and -40 C no tap converter
gives an edge at any point (pending row ``d2s_cold_tail``) and the run fails with every point named.
Its stages still propagate in bands 0 to 3 and in the upper Vc of bands 4 to 7, and band 0, the
fastest, reads 240.6 ps at 1.3 V, so no band would reach the target even with working taps.

The supply sensitivity is over the 1.5 ps/mV of the budget at every corner and at both ends of
the temperature range where a band reaches the target.

The runs took 3.3 to 5.1 CPU-minutes each (``cpu_minutes``, the bench's own ngspice and Python
time) while the machine ran 7 to 9 other processes on its 8 cores. The first run at tt, with
the machine less loaded, took 3.05 minutes. The cost is set by 40 runs of 9 ns on about 370
devices; a time step of 25 ps saved 3 % and moved the points by up to 0.2 ps, so 20 ps stays.
The nine runs add up to about 36 CPU-minutes, over the 2.5 minutes a run planned for them,
where the whole-DLL sweep took 42 CPU-minutes at tt alone.

Results with the swing-referenced bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Development ``signoff sim`` runs of ``delay_line`` in this worktree with the bias of
``doc/notes/wiltap_rbias.rst`` and the band capacitors of ``doc/notes/wiltap_dcell.rst``
(schematic, the chain alone with today's ``wiltap_d2s``), one run a corner and temperature
(``--at temp=...``), run folders ``/tmp/h14-bias/f_CORNER_temp_T``:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - tt, -40 C
     - tt, 125 C
     - ss_hot
     - ss, -40 C
     - ff_cold
     - ff, 125 C
   * - target margin (band)
     - 31.4 ps (3)
     - 25.7 ps (4)
     - 29.1 ps (1)
     - no figure (22.1 ps, 0)
     - no figure
     - 18.4 ps (7)
     - 43.5 ps (3)
   * - band overlap
     - 40.0 ps
     - 35.2 ps
     - 55.3 ps
     - no figure (36.5 ps)
     - no figure
     - 38.1 ps
     - 76.3 ps
   * - harmonic clearance
     - 10.3 ps
     - 18.0 ps
     - -2.8 ps
     - no figure (20.1 ps)
     - no figure
     - 16.8 ps
     - -8.7 ps
   * - adjacent preset ratio
     - 1.105
     - 1.108
     - 1.095
     - no figure (1.123)
     - no figure
     - 1.092
     - 1.073
   * - slope of the target band, least and most
     - 74 and 91 ps/V
     - 77 and 92 ps/V
     - 74 and 105 ps/V
     - no figure (68 and 88 ps/V)
     - no figure
     - 77 and 95 ps/V
     - 91 and 151 ps/V
   * - Vc of lock in the band of lock
     - 0.900 V
     - 0.980 V
     - 0.781 V
     - none
     - none
     - 0.707 V
     - 0.800 V
   * - supply sensitivity at tap 16
     - 1.47 ps/mV
     - 2.16 ps/mV
     - 1.31 ps/mV
     - not run
     - not run
     - 1.25 ps/mV
     - 1.26 ps/mV
   * - CPU of the run
     - 4.05 min
     - 4.54 min
     - 3.90 min
     - about 3.2 min (sweep only)
     - about 3.0 min (sweep only)
     - 5.19 min
     - 3.52 min

At ss_hot 38 of the 40 points were read. Band 7 at 0.7 and 0.5 V propagates through the stages
(373.0 and 386.1 ps), but the tap converter of tap 3 gives no edge within half a period, so the
run fails with both points named and prints no row figure. The figures in parentheses are what
the rows' rules give with those two points read at the stages, and they are not a bench result.
At ss and -40 C no tap converter gives an edge at any point (pending row ``d2s_cold_tail``), and
the stages' own delays are in ``doc/notes/wiltap_rbias.rst``.

The corners' rows all hold where the run gives a figure, and the supply sensitivity now meets
1.5 ps/mV at tt and ff_cold. The harmonic clearance fails at 125 C at tt and ff. The control share
hardly moves with temperature while the swing share falls, so at 125 C the control share is a
larger part of the current and a band spans more over Vc: band 4 at tt and 125 C runs from
233.7 ps at 1.3 V to 315.3 ps at 0.5 V, and band 7 at ff and 125 C from 221.3 to 321.2 ps. Both
just reach the target at 1.3 V, and their slow ends pass 312.5 ps.

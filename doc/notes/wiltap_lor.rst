wiltap_lor
==========

Loss-of-reference bench
-----------------------

The ``lor`` bench is a command bench, ``benches/lor_bench.py``, in two steps. A stage check at
the run's own corner and temperature picks the start band and Vc, since benches share no results,
and the loop then runs on transistors from that start in lock, through the stop of the reference
and the 2 us after it.

The stage check runs the model bench's loaded-stage deck (five stages with their tap converters
and tap loads, each point from its own operating point, read from 8 ns on) one point at a time. A
binary search from band 4 at 0.8 V finds the slowest band whose stage is under 234.375 ps there,
the band that the logic's own search keeps. Its lock Vc comes from a quadratic through 0.6, 0.7
and 0.8 V. When that band would lock under 0.6 V, the next slower band is fitted through 0.8, 0.9
and 1.05 V instead. When every band is slow at 0.8 V, band 0 is fitted up to 1.3 V, and when
every band is fast, band 7 down to 0.5 V. The search reads at 0.8 V so that the run stops at a Vc
away from the 0.9 V preset, whose divider would otherwise hide a leak onto C1. Where no band
reaches the target, or the check deck's taps give no edges, the bench runs no loop and prints the
reason and, where there is one, the nearest reach (``start_reach_ps``). The rows are then
reported as not measured.

The loop run is ``benches/lor.sp`` with the start written in. It runs ``wiltap_dll`` with
``wiltap_ctrl`` through d_cosim (``doc/notes/cosim.rst``), except that the strobe path
(``wiltap_strobe_path``: the selsync flops, the four muxes, both interpolators and the strobe
buffer) is replaced by a ``wiltap_tapdummy`` on each of taps 0 to 15, as tap 16 already carries.
The strobe path neither feeds the loop nor bears on a figure of the bench, and leaving it out
takes about 1,500 of the 3,900 devices out of every time point.

.. list-table:: Sequence of the loop run
   :header-rows: 1

   * - time
     - event
   * - operating point
     - reference still, so ``lor`` is high and the pump off; Vc and vcf held at the start; each
       slicer input of the tap converters held at its running centre (vm plus half its pair's
       output difference); the logic deposited in its locked step with the lor flop set
   * - 0.2 ns
     - reference starts through 50 ohm with 60 ps edges
   * - 11.3 ns
     - lor flop cleared, so the pump turns on and the loop runs closed in lock
   * - 23.95 ns
     - last of 20 reference edges, about ten periods after the pump turned on
   * - 2.05 us later
     - end of the run, with a maximum step of 5 ns once the chain is still

``benches/lor_post.py`` times every figure from the last rising edge of the reference at half the
supply.

.. list-table:: Figures of the bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``pump_off_ns``
     - last reference edge to the pump disabled inside ``wiltap_cp``, the later of ``pump_off``
       rising and ``pump_on`` falling (the enables of the gated switch drivers)
   * - ``lock_fall_ns``
     - last reference edge to the logic's ``lock`` falling, after its kit buffer
   * - ``droop_mv``
     - largest distance of Vc from its value at the pump's disable over the next 2 us
   * - ``kick_mv``
     - Vc at the pump's disable less Vc at the last reference edge, the charge of the residual
       tap 16 edges (review F9); no row
   * - ``lor_ns``, ``strobe_close_ns``
     - last reference edge to ``lor`` rising, and to the logic's ``strobe_en`` falling; no row
   * - ``vc_stop_v``, ``stop_error_ps``
     - Vc at the last edge, and the mean error of tap 16 over the last four periods before it
   * - ``tap16_after_stop``
     - tap 16 edges from half a period before the last tap 0 edge on
   * - ``start_band``, ``start_vc_v``, ``start_reach_ps``, ``stage_check_decks``
     - the stage check's start, or its nearest reach where no band reaches the target
   * - ``bench_cpu_min``
     - CPU time of every deck of the run, check and loop together

After the stop the chain still holds the wavefronts that are on their way. At 3T tap 16 gives four
edges from the last tap 0 edge on (the one paired with it and three more), at 2T three and at 4T
five, and the count starts half a period early so that an early tap 16 still counts. A run gives
no row figure unless the count is four, and prints the count and the reason (review G2). A run
also fails, with no figure, when ``lock`` is low or the pump is already off at the last edge, when
``early`` or ``late`` shows tap 16 outside the lock window there, or when the log lacks the
compile and deposit lines of the logic.

Results
-------

Figures from development runs of ``signoff sim signoff/wiltap.toml lor`` in this worktree at
commit 2177708, one for each corner and end of the temperature range (``--corner``, ``--at
temp=``), on the schematic with the loop run's strobe path left out, at most two runs at a time on
a machine shared with other runs.

.. list-table:: Loss-of-reference runs (schematic)
   :header-rows: 1

   * - run
     - start band, Vc
     - tap 16 edges after the stop
     - pump off
     - lock fall
     - droop
     - kick
     - lor
     - strobe_en falls
     - Vc at the stop
     - tap 16 at the stop
     - CPU
   * - tt, -40 °C
     - 0, 0.779 V
     - 4
     - 7.42 ns
     - 7.61 ns
     - 1.53 mV
     - -133 mV
     - 7.15 ns
     - 7.59 ns
     - 0.751 V
     - 29.7 ps early
     - 7.6 min
   * - tt, 125 °C
     - no band reaches 234.375 ps: band 7, the slowest, reads 208.0 ps at 0.5 V
     -
     -
     -
     -
     -
     -
     -
     -
     -
     - 0.46 min
   * - ss_hot, -40 °C
     - the stage check's first point (band 4 at 0.8 V) gives no tap edges
     -
     -
     -
     -
     -
     -
     -
     -
     -
     - 0.12 min
   * - ss_hot, 125 °C
     - 3, 0.838 V
     - 4
     - 9.71 ns
     - 9.86 ns
     - 0.62 mV
     - -109 mV
     - 9.35 ns
     - 9.84 ns
     - 0.798 V
     - 53.1 ps early
     - 5.0 min
   * - ff_cold, -40 °C
     - 7, 0.706 V
     - 4
     - 5.62 ns
     - 5.82 ns
     - 0.24 mV
     - -76 mV
     - 5.39 ns
     - 5.81 ns
     - 0.691 V
     - 5.1 ps early
     - 8.1 min
   * - ff_cold, 125 °C
     - no band reaches 234.375 ps: band 7, the slowest, reads 136.9 ps at 0.5 V
     -
     -
     -
     -
     -
     -
     -
     -
     -
     - 0.54 min

The six runs took 21.8 CPU-minutes (``bench_cpu_min``, the same as ``time`` of each command), of
which the three loop runs took 5.0 to 8.1 minutes each against the 4 minutes of their share. At
ss_hot, 125 °C the loop run spent 933 of its 3,014 accepted time points on the 11 ns of
settling before the pump turned on, 1,141 on the ten periods in lock, 495 on the residual edges
and the logic's response up to 40 ns, and 445 on the rest of the 2 us after the stop, and 860
more time points were rejected (22 %, 25 % at the other two corners). Once every corner reaches the target at both temperatures, six loop runs will
take about 40 CPU-minutes, so the bench stays over its share (pending row ``lor_runtime``).

The same six runs of the whole ``wiltap_dll`` with its strobe path (commit a9552ce, one
``signoff sim`` with ``--corner tt,ss_hot,ff_cold --at temp=-40,125``) gave pump off,
lock fall and droop within 0.02 ns and 0.03 mV of these, the kick within 1.6 mV and tap 16 at the
stop 3.8 to 13.3 ps later, in 10.2, 7.6 and 11.7 CPU-minutes at tt, -40 °C, ss_hot, 125 °C and
ff_cold, -40 °C.

The pump turns off 0.23 to 0.36 ns after ``lor`` rises, at the enables of the gated switch
drivers, and the logic's ``lock`` and ``strobe_en`` fall 0.42 to 0.52 ns after ``lor`` (300 ps
of d_cosim delay, the bridges and the kit buffer). The kick of the residual tap 16 edges is 76 to 133 mV,
against the 75 to 93 mV that review F9 works out; it is largest at tt, -40 °C, where the PFD's
timeout is longest (review G5).

When the pump turns on, tap 16 is 27 to 76 ps early, which is the stage check's start less the
chain's own settling. At ss_hot, where the loop gain is lowest (about 0.05 a period), the ten
periods in lock take tap 16 only from 76 to 48 ps early, and at tt and ff_cold to 20 ps early and
2 ps late. Every run stays inside the DLL's lock window at the stop.

A disabled pump leaks little onto C1 at 125 °C where the loop run gives no figure. A pump-only
deck (the kick deck with the taps still, ``lor`` high and Vc free from 0.7 V, schematic,
development runs) moved Vc up by 2.06 mV in 2 us at tt, 125 °C, 0.31 mV at ss_hot, 125 °C and
11.9 mV at ff_cold, 125 °C (10.2 mV from 1.1 V), and the cell before the pump-enable fix moved it
by 1.98 and 11.8 mV at tt and ff_cold, 125 °C, so the leak is not the fix's.

Tap 16 late at the stop after the pump's enable
-----------------------------------------------

What was seen: in the earlier bench, started with the pump off and enabled at 15 ns, 26
reference periods (14 after the enable) left tap 16 31 to 82 ps late at the stop at tt and ss_hot,
and outside the lock window at ff_cold, -40 °C, so that run gave no figure. With 40 periods (28
after the enable) every run that locked was in the window at the stop, but each took 11 to 19
CPU-minutes.

Cause: the pump's enable pulled Vc down by 35 to 70 mV within five to eight periods, and the loop
needed 10 to 20 more periods to pull it back (``doc/notes/pump_enable_kick.rst``).

Fix: the pump in ``wiltap_cp`` now keeps its sources running and is disabled at its switch
drivers, so the enable moves Vc by no more than the pump's own offset, and the bench gives the loop
no recovery periods.

Tap 16 without clean edges from a still start
---------------------------------------------

What was seen: with the pump turned on about five periods after the reference started (at 8 ns
from a start at 2 ns, and at 6.5 ns from a start at 0.2 ns with the slicers centred as below),
tap 16 gave no clean edges until 11 to 13 ns, its converter output stuck high or low for two or
three periods at a time. The PFD's lone tap 0 edges pumped up, Vc rose by 80 to 100 mV within
four periods at tt, -40 °C and ss_hot, 125 °C, and tap 16 was still 115 to 190 ps early at the
stop, outside the window (development ``signoff sim`` runs of the bench in this worktree,
schematic).

Cause: the chain itself loses wavefronts after a still start. In a development run of the
bench's deck at tt, -40 °C stopped at 12 ns, the differential output of stage 8 rose at 1.81 ns
and then not again until 5.11 ns, and that of stage 16 rose at 2.99 ns and next at 7.88 ns, while
tap 0 had every edge from 1.08 ns on. The first wavefront runs fast (about 140 ps a stage in the
loaded-stage deck at tt, -40 °C, band 0 at 0.78 V) and the next ones slow (up to 258 ps against
233 ps once settled), which points at the bias of the chain settling from its still state over
several nanoseconds rather than at the converters. The converters' slicer inputs also start off
centre, which lost the first tap 0 edges as well.

Fix in the bench: the slicer inputs are held at their running centre through the operating point,
which gives clean tap 0 edges from the first period, and the pump turns on at 11.3 ns, after tap 16
has given clean edges for a period at tt and ss_hot. The chain's own delay still settles by a few
ps a stage after that, which is part of the error at the stop. These 11 ns of settling hold about
a third of the loop run's time points and more than half of its CPU time: a run of the same deck
stopped at 12 ns took 4.0 CPU-minutes at tt, -40 °C (1,349 time points), against 7.1 for the
whole loop run there.

Tap 16 at 2T at tt, 125 °C
--------------------------

What was seen: the earlier bench's run at tt, 125 °C started in band 2 at 0.787 V and settled
at 0.677 V, where that band's stage is about 157 ps. After the last tap 0 edge tap 16 gave three
edges, not four, and the run's figures stood as met (design review G2).

Cause: the logic was deposited in its locked step, so no harmonic check ran, and neither the lock
flag nor the lock window tells 2T from 3T. The start came from a table in the deck, not from the
chain at that temperature.

Fix: the bench counts the residual tap 16 edges and gives no figure unless there are four, and
its stage check at tt, 125 °C finds that no band reaches 234.375 ps (band 7, the slowest, reads
208.0 ps at 0.5 V), so that run gives no figure. It stays without one until the bias reaches the
target at 125 °C (pending row ``chain_reach_temperature``).

No lock at ss_hot, -40 °C
-------------------------

What was seen: in the earlier bench, with band 0 at 0.60 V, tap 0 showed three edges in 20 periods and the loop never
ran. A development deck of the whole DLL with the pump off and Vc held by a source (0.1 S) at
1.2, 1.0, 0.8 and 0.6 V for 16, 10, 10 and 10 ns read the same in band 0 and in band 1: three to
ten edges on each tap in 46 ns at every Vc. The ``lor`` run from band 0 at 1.2 V gave three
edges on tap 0 in 40 periods, the pump drove Vc to 0.55 V and the logic dropped ``lock`` 7 ns
before the stop.

Cause: two faults, each enough alone.

- The tap converters give no edges. The chain itself runs, with a differential swing of
  +-0.63 to +-0.76 V at stages 0 and 8. In ``wiltap_d2s`` the input pair's tail is biased from
  the slicer threshold ``vm`` (0.82 V there), which leaves the tail little current at ss,
  1.71 V and -40 °C. The pair outputs swing 0.18 to 0.22 V and the slicer inputs 0.15 to 0.19 V,
  and the outputs stay low.
- No band reaches 234.375 ps. From the crossings of stages 0 and 8 in the same deck, band 0, the
  fastest, reads about 252 ps a stage at 1.2 V and 275 ps at 1.0 V. The chain at ss is slower at
  -40 °C than at 125 °C (band 3 reads 213 ps at 1.2 V and 222 ps at 1.0 V at 125 °C in the same
  deck), because the temperature share of ``wiltap_rbias`` is under 1 uA a tail at -40 °C.

A deck of ``wiltap_d2s`` alone, driven by a differential tap of +-0.4 V around 1.22 V at
800 MHz with its 40 fF buffer load, confirms the first fault and shows its spread:

.. list-table:: Tap converter alone (schematic, development deck)
   :header-rows: 1

   * - corner, temperature
     - input pair output swing
     - output edges in 10 ns
     - high time of the buffer output
   * - ss, 1.71 V, -40 °C
     - 0.18 V
     - none
     -
   * - ss, 1.71 V, 125 °C
     - 0.52 V
     - 8
     - 608 ps
   * - tt, 1.8 V, -40 °C
     - 0.32 V
     - 8
     - 620 ps
   * - tt, 1.8 V, 125 °C
     - 0.69 V
     - 8
     - 630 ps
   * - ff, 1.89 V, -40 °C
     - 0.49 V
     - 8
     - 643 ps
   * - ff, 1.89 V, 125 °C
     - 0.83 V
     - 8
     - 639 ps

Attempts in the same deck, not in the cell: the tail twice as wide (3.6 um) gave edges at ss,
-40 °C with a high time of 458 ps, and 5.4 um gave 569 ps, while at ff, 125 °C the pair output
then fell to 0.37 V and 0.27 V, so low that the input devices go into triode. A wider tail on the same bias
cannot cover both ends. The tail needs a bias that follows temperature less than the slicer
threshold, which is a change of ``wiltap_d2s`` and of the bias of the chain, not of the bench.
The bench's own stage check agrees: at ss_hot, -40 °C its first point (band 4 at 0.8 V) gives no
tap edges, so the run stops there and gives no figure. The row stays without one until the
converter and the bias are fixed.

No lock at ff_cold, 125 °C
--------------------------

What was seen: the same development deck at ff, 1.89 V and 125 °C in band 7, the slowest band,
read 125.7 ps a stage at 0.8 V, 128.9 ps at 0.7 V, 132.4 ps at 0.6 V and 135.8 ps at 0.5 V,
with every tap edge present. No band reaches 234.375 ps, and band 7 is under the 156.25 ps of
two periods on the line from 0.5 to 0.8 V and faster above.

Cause: the temperature share of ``wiltap_rbias`` (about 16 uA a tail at 125 °C) was sized to
speed up ss_hot. At ff and 125 °C it adds to the fast process, and the band loads were sized for
ff_cold at -40 °C. The delay-line bench runs each corner at its own temperature only, so no row
of it covers ss at -40 °C or ff at 125 °C, while the lor rows hold at both temperatures at every
corner.

The earlier bench's ``lor`` run from band 7 at 0.58 V agrees: tap 16 read 361 ps early before the enable, which
is what 16 stages of 133.7 ps (the sweep between 0.6 and 0.5 V) give against three periods, less
one period by the phase detector's wrap. The loop then drove Vc down to 0.22 V, far under the
``vc_low`` trip, and the logic dropped ``lock`` 5 ns before the stop, so the run gives no figure.
The bench's stage check now finds the same before any loop runs: band 7 reads 126.6 ps at 0.8 V,
131.9 ps at 0.65 V and 136.9 ps at 0.5 V. The row stays without a figure at ff_cold, 125 °C until
the chain reaches the target there.

Stimulus step limit
-------------------

The stop and restart bench (50 reference cycles, 200 ns stopped, restart) failed at tt with
``tran 5p 608n 0 10p``. ngspice stopped with "Timestep too small" on the reference source branch at
the first edge after the 200 ns flat segment of its PWL (524.875 ns), and it fails again exactly there
on a rerun. With the maximum step left at its default (``tran 5p 608n``, so the step limit equals the
5 ps print step) the same deck runs through at every corner. Long PWL stimuli with flat segments should
therefore be run without a maximum step larger than the print step.

Every tap's wire twice in the bench's copy of the DLL
-----------------------------------------------------

What was seen: a loop bench run at ss_hot on the same copy of ``wiltap_dll`` without its strobe
path as the ``lor`` bench's put taps 0 to 15 up to 16.2 ps off the even ladder between tap 0 and
tap 16, against 0.47 ps for the whole DLL, and its settled error at 9.77 ps against 2.55 ps
(development run, schematic).

Cause: ``wiltap_tapdummy`` carries the 6 fF wire of a tap, as it does on tap 16 in
``wiltap_chain``, and the copy kept ``wiltap_dll``'s own 6 fF wires on taps 0 to 15 as well, so
those taps carried 12 fF and tap 16 6 fF.

Fix: the copy (``dll_without_strobe_path`` in ``benches/loopmeasure.py``) leaves out the DLL's tap
wires with the strobe path and fails if it does not find sixteen. The same run then put the taps
within 1.2 ps of the ladder and settled at 0.63 ps. Every ``lor`` figure before this fix, the
signoff run at 989a3d9 among them, came from the copy with the doubled wires. At tt and -40 °C the
fixed copy reads the pump off after 7.42 ns (7.42 before), the lock flag down after 7.60 ns (7.62),
a droop of 2.11 mV (1.54) and tap 16 22.4 ps early at the stop (29.8) (development run, schematic).
The copy also leaves out the bench's 32 kit buffers of the leg selects, which drive nothing
there; that run took 5.16 CPU-minutes against 6.18.

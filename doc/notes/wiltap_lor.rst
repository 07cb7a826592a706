wiltap_lor
==========

Loss-of-reference bench
-----------------------

``benches/lor.sp`` runs the whole ``wiltap_dll`` on transistors with ``wiltap_ctrl`` through
d_cosim (``doc/notes/cosim.rst``). The reference runs for 40 periods from 2 ns through 50 ohm
and then stays low. At the operating point the reference is still, so ``lor`` reads high and the
logic, deposited in its locked step with the lor flop set, holds the pump off while the chain
fills and the tap converters settle. Vc and the filtered copy start at the lock value of the band
that the bench uses at that corner and temperature. At 15 ns the lor flop is cleared, the pump
turns on and the loop runs closed for the last 28 periods. The run goes on 2.05 us past the
last reference edge, with a maximum step of 1 ns once the chain is still.

Turning the pump on pulls Vc down by 35 to 70 mV over about eight periods
(``doc/notes/pump_enable_kick.rst``), and the loop needs another 10 to 20 periods to pull tap 16
back. The 28 periods give it that time. The start values do not allow for the kick, so the run
shows it and the loop's recovery from it.

The post script ``benches/lor_post.py`` times every figure from the last rising edge of the
reference at half the supply.

.. list-table:: Figures of the bench
   :header-rows: 1

   * - figure
     - meaning
   * - ``pump_off_ns``
     - last reference edge to the pump disabled inside ``wiltap_cp``, the later of ``pump_off``
       rising (up source) and ``pump_on`` falling (down source)
   * - ``lock_fall_ns``
     - last reference edge to the logic's ``lock`` falling, after its kit buffer
   * - ``droop_mv``
     - largest distance of Vc from its value at the pump's disable over the next 2 us
   * - ``kick_mv``
     - Vc at the pump's disable less Vc at the last reference edge (the residual tap 16 edges)
   * - ``lor_ns``
     - last reference edge to ``lor`` rising
   * - ``vc_stop_v``, ``stop_error_ps``
     - Vc at the last edge, and the mean error of tap 16 over the last four periods before it

A run fails, and gives no figure, when ``lock`` is low or the pump is already off at the last
edge, when ``early`` or ``late`` shows tap 16 outside the lock window there, or when the log lacks
the compile and deposit lines of the logic.

.. list-table:: Start of each run
   :header-rows: 1

   * - corner
     - temperature
     - band
     - start Vc
     - source of the start
   * - tt
     - -40 °C
     - 0
     - 0.76 V
     - development ``lor`` runs at tt, -40 °C: band 2 at 0.787 V left tap 16 about 400 ps late,
       band 1 at 0.73 V about 280 ps late, at 1.0 V about 245 ps early and at 0.85 V within 25 ps
   * - tt
     - 125 °C
     - 2
     - 0.70 V
     - development ``lor`` runs at tt, 125 °C: from 0.787 V the loop settled near 0.69 V
   * - ss_hot
     - 125 °C
     - 3
     - 0.77 V
     - a development run of the delay-line bench with the reworked bias (band 3 at 238.4 ps at
       0.7 V and 227.4 ps at 0.9 V)
   * - ss_hot
     - -40 °C
     - 0
     - 1.2 V
     - no band holds the target (below); band 0 at 1.2 V is the fastest point tried
   * - ff_cold
     - -40 °C
     - 7
     - 0.70 V
     - the delay-line sweep at ff_cold (band 7 holds the target at 0.703 V), and the settled Vc
       of a ``lor`` run from 0.72 V (0.700 V)
   * - ff_cold
     - 125 °C
     - 7
     - 0.58 V
     - no band holds the target (below); the start is the estimate made before the chain was
       measured there

Results
-------

Figures from ``signoff sim signoff/wiltap.toml lor`` runs on the schematic of the uncommitted
working tree, one run for each corner and temperature (``--at temp=``), with the deck as it
stands.

.. list-table:: Loss-of-reference runs
   :header-rows: 1

   * - run
     - pump off
     - lock fall
     - droop
     - kick
     - lor
     - Vc at the stop
     - tap 16 at the stop
     - tap 16 at its worst after the enable
     - run time
   * - tt, -40 °C
     - 8.54 ns
     - 7.62 ns
     - 2.64 mV
     - -131 mV
     - 7.15 ns
     - 0.757 V
     - 14.9 ps late
     - 85 ps late
     - 19.0 min
   * - tt, 125 °C
     - 8.76 ns
     - 7.88 ns
     - 1.23 mV
     - -61 mV
     - 7.41 ns
     - 0.678 V
     - 11.4 ps late
     - 32 ps late
     - 16.0 min
   * - ss_hot, 125 °C
     - 10.97 ns
     - 9.85 ns
     - 0.73 mV
     - -99 mV
     - 9.31 ns
     - 0.765 V
     - 30.6 ps late
     - 58 ps late
     - 12.8 min
   * - ff_cold, -40 °C
     - 6.61 ns
     - 5.82 ns
     - 1.65 mV
     - -78 mV
     - 5.39 ns
     - 0.700 V
     - 10.1 ps early
     - 110 ps late
     - 20.5 min
   * - ss_hot, -40 °C
     - no figure: three edges on tap 0 in 40 periods, ``lock`` low at the stop (below)
     -
     -
     -
     -
     -
     -
     -
     - 10.3 min
   * - ff_cold, 125 °C
     - no figure: the line about 1.6 ns short of three periods, ``lock`` low at the stop (below)
     -
     -
     -
     -
     -
     -
     -
     - 16.3 min

The run times are wall times of one ngspice thread each, two runs at a time on a machine that
other runs shared. The runs at ff_cold take the longest, because its faster tap edges need about
145 time points a nanosecond of the running chain against about 90 at ss_hot.

Two development runs of the ff_cold, -40 °C deck tried to shorten it, each with the same figures
within 2.3 ps and 0.2 mV. A maximum step of 2 ns cut the time points from 9,700 to 8,677, and the
pump's enable at 8 ns with 34 periods (the same 28 after the enable) cut them to 8,664, but both
still took about 20 minutes of wall time beside four other runs, so neither is in the deck.

The pump turns off 1.2 to 1.7 ns after ``lor`` rises, through the enable gates of
``wiltap_cp``, and the logic's ``lock`` falls about 0.5 ns after ``lor`` (300 ps of d_cosim
delay, the bridges and the kit buffer). The kick of the residual tap 16 edges is 61 to 131 mV,
against the 75 to 93 mV that review F9 works out.

The DLL's own lock window (``early``, ``late``) stayed clear at errors up to 85 ps at tt, so a run
counts as in lock with more error than the 40 ps window of the plan.

Tap 16 late at the stop after the pump's enable
-----------------------------------------------

What was seen: with 26 reference periods (14 after the enable) tap 16 ended 31 to 82 ps late at
the stop at tt and ss_hot, and at ff_cold, -40 °C outside the lock window (``late`` set, about
60 ps late), so that run gave no figure.

Cause: the pump's enable pulled Vc down by 35 to 70 mV within five to eight periods, and the loop
had not pulled it back by the stop. The kick comes from the pump itself
(``doc/notes/pump_enable_kick.rst``) and stays open there.

Fix in the bench: 40 reference periods, so the loop runs 28 periods after the enable. The start
Vc does not allow for the kick.

.. list-table:: Attempts at ff_cold, -40 °C (signoff sim of lor, schematic)
   :header-rows: 1

   * - periods after the enable, start Vc
     - tap 16 at the enable
     - worst after the enable
     - tap 16 at the stop
   * - 14, 0.72 V
     - not recorded
     - not recorded
     - about 60 ps late, ``late`` set, no figure
   * - 28, 0.72 V
     - 47 ps early
     - 94 ps late (``late`` set for eight periods)
     - 9.5 ps early, in lock
   * - 28, 0.70 V
     - 3 ps late
     - 110 ps late (``late`` set for ten periods)
     - 10.1 ps early, in lock

The run from 0.72 V started 47 ps early and so partly cancelled the kick, and its loop settled at
0.700 V. The deck therefore starts from 0.70 V, where tap 16 is close to its place at the enable.

At the other corners the same change moved tap 16 at the stop from 82 to 14.9 ps late at tt,
-40 °C, from 31 to 11.4 ps late at tt, 125 °C and from 56 to 30.6 ps late at ss_hot, 125 °C, where
the loop gain is lowest and tap 16 was still closing at about 2 ps a period.

No lock at ss_hot, -40 °C
-------------------------

What was seen: with band 0 at 0.60 V, tap 0 showed three edges in 20 periods and the loop never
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
The row stays without a figure at ss_hot, -40 °C.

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

The ``lor`` run from band 7 at 0.58 V agrees: tap 16 read 361 ps early before the enable, which
is what 16 stages of 133.7 ps (the sweep between 0.6 and 0.5 V) give against three periods, less
one period by the phase detector's wrap. The loop then drove Vc down to 0.22 V, far under the
``vc_low`` trip, and the logic dropped ``lock`` 5 ns before the stop, so the run gives no figure. The row
stays without a figure at ff_cold, 125 °C until the chain reaches the target there.

Stimulus step limit
-------------------

The stop and restart bench (50 reference cycles, 200 ns stopped, restart) failed at tt with
``tran 5p 608n 0 10p``. ngspice stopped with "Timestep too small" on the reference source branch at
the first edge after the 200 ns flat segment of its PWL (524.875 ns), and it fails again exactly there
on a rerun. With the maximum step left at its default (``tran 5p 608n``, so the step limit equals the
5 ps print step) the same deck runs through at every corner. Long PWL stimuli with flat segments should
therefore be run without a maximum step larger than the print step.

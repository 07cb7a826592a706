wiltap_lor
==========

Loss-of-reference bench
-----------------------

``benches/lor.sp`` runs the whole ``wiltap_dll`` on transistors with ``wiltap_ctrl`` through
d_cosim (``doc/notes/cosim.rst``). The reference runs for 20 periods from 2 ns through 50 ohm
and then stays low. At the operating point the reference is still, so ``lor`` reads high and the
logic, deposited in its locked step with the lor flop set, holds the pump off while the chain
fills and the tap converters settle. Vc and the filtered copy start at the lock value of the band
that the bench uses at that corner and temperature. At 15 ns the lor flop is cleared, the pump
turns on and the loop runs in lock for the last 14 periods. The run goes on 2.05 us past the
last reference edge, with a maximum step of 1 ns once the chain is still.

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
     - 0.60 V
     - estimate: band 0 of the same sweep at 125 °C made about 15 % slower, as the tt runs show
       between 125 and -40 °C
   * - ff_cold
     - -40 °C
     - 7
     - 0.72 V
     - a development run of the delay-line bench with the reworked bias (band 7 at 234.8 ps at
       0.7 V)
   * - ff_cold
     - 125 °C
     - 7
     - 0.58 V
     - estimate: band 7 of the same sweep at -40 °C made about 10 % faster

Results
-------

Figures from ``signoff sim signoff/wiltap.toml lor`` runs on the schematic of the uncommitted
working tree that holds the reworked ``wiltap_dcell``, ``wiltap_rbias`` and ``wiltap_cp``. The tt
row comes from one run of both temperatures with the deck as it stands, the others from
single-temperature runs (``--at temp=``) of the same deck.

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
   * - tt, -40 °C
     - 8.55 ns
     - 7.62 ns
     - 2.59 mV
     - -128 mV
     - 7.15 ns
     - 0.746 V
     - 82 ps late
   * - tt, 125 °C
     - 8.79 ns
     - 7.90 ns
     - 1.20 mV
     - -58 mV
     - 7.41 ns
     - 0.648 V
     - 31 ps late
   * - ss_hot, 125 °C
     - 10.93 ns
     - 9.79 ns
     - 0.77 mV
     - -94 mV
     - 9.29 ns
     - 0.731 V
     - 56 ps late
   * - ss_hot, -40 °C
     - no figure: band 0 at 0.60 V loses tap edges (tap 0 shows 3 edges in 20 periods)
     -
     -
     -
     -
     -
     -
   * - ff_cold, -40 °C
     - no figure: tap 16 is outside the lock window (``late`` set) at the stop
     -
     -
     -
     -
     -
     - about 60 ps late
   * - ff_cold, 125 °C
     - not run
     -
     -
     -
     -
     -
     -

The pump turns off 1.4 to 1.6 ns after ``lor`` rises, through the enable gates of
``wiltap_cp``, and the logic's ``lock`` falls about 0.5 ns after ``lor`` (300 ps of d_cosim
delay, the bridges and the kit buffer). The kick of the residual tap 16 edges is 58 to 128 mV,
against the 75 to 93 mV that review F9 works out, and it grows with the error at the stop.

Pump enable pulls Vc down
-------------------------

What was seen: in every run the pump's enable at 15 ns, with tap 16 within 50 ps of its place,
moved Vc down by 35 to 70 mV within five to eight periods (0.700 to 0.633 V at tt, 125 °C, 0.761
to 0.725 V at tt, -40 °C, 0.772 to 0.718 V at ss_hot, 125 °C, and 0.721 to 0.662 V at ff_cold,
-40 °C). The loop then took longer than the 14 periods left before the stop to pull back, and
tap 16 ends 31 to 82 ps late at the stop.
The loop bench notes the same turn-on at ss_hot from the preset.

Cause: not found. The bench turns the pump on with the PFD armed and idle, so the charge comes
from the enable of ``wiltap_cp`` or from its first pulses, not from a phase error.

The DLL's own lock window (``early``, ``late``) stayed clear at errors up to 85 ps at tt, so a run
counts as in lock with more error than the 40 ps window of the plan.


Stimulus step limit
-------------------

The stop and restart bench (50 reference cycles, 200 ns stopped, restart) failed at tt with
``tran 5p 608n 0 10p``. ngspice stopped with "Timestep too small" on the reference source branch at
the first edge after the 200 ns flat segment of its PWL (524.875 ns), and it fails again exactly there
on a rerun. With the maximum step left at its default (``tran 5p 608n``, so the step limit equals the
5 ps print step) the same deck runs through at every corner. Long PWL stimuli with flat segments should
therefore be run without a maximum step larger than the print step.

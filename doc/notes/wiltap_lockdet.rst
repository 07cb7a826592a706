wiltap_lockdet
==============

Lock window
-----------

``wiltap_lockdet`` compares tap 16 with tap 0 in two sense-amplifier flops. The early flop samples
tap 0 on tap 16 delayed by the window delay w, and the late flop samples tap 16 on tap 0 delayed by
w, so ``early`` is set when tap 16 leads by more than about w and ``late`` when it trails by more
than about w. Design review R1 plans about 40 ps each way.

Each clock path discharges its node through a ``res_high_po`` resistor and a copy of five chain
tails on ``vbn``, into a capacitor that switches with the band bits. The node's capacitance follows
the band in the ratio of the stage's own (a fixed 14 fF with 2.0, 2.1 and 4.0 fF on ``band0`` to
``band2``), so the tail copy sees the same current per capacitance as a chain stage, which the loop
holds. The tail share alone narrows the window where the stage swing is large, at ss_hot, because
the tail current there is higher for the same delay. The resistor share alone widens it there,
with the high resistor and cap corners. In series the two hold the window at 37 to 48 ps at the
three corners. At the process-temperature ends they do not: the window reads about 17 and 22 ps at
ff and 125 °C and about 82 ps at ss and -40 °C (pending rows ``lock_window_*_ff_hot`` and
``lock_window_*_ss_cold``).

Each clock node is refilled through a 2 um pfet on its own tap while that tap is low. The tap
converters stretch the taps' high time most at ss and -40 °C, where the taps are low only 420 to
460 ps in the bench below, and there the pfets bring the node to 95 % of vdd about 330 ps after the
tap falls. A node that is not refilled starts its next discharge low and leaves the latch's own
precharge too little time, so the latch repeats its last decision whatever the data (see below).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``ref``, ``fb``
     - in
     - tap 0 and tap 16 from their tap buffers
   * - ``early``, ``late``
     - out
     - window flags to the logic, read before the next tap 0 edge
   * - ``vbn``, ``band0`` to ``band2``
     - in
     - chain bias and band bits for the window delay

The clock paths draw their current only while they discharge. The lock detector takes 187.7 uA from
its own supply in the window bench at tt (clean-clone run at a401fdf), against 148 uA in an
earlier cell with the resistor alone. The ten tail copies add
46 um² of gate on ``vbn``, and the PFD's timer another 18 um², to the chain's 166 um² and the bias's
own 18 um². By gate area the pole of ``vbn`` falls by about a quarter, and the model's bias deck,
which carries the chain and the pump only, does not see these gates yet.

Bench
-----

The window is read by ``lock_window`` (``benches/pfd_bench.py window``, beside the PFD's own
parts, ``doc/notes/wiltap_pfd.rst``) on the chain's bias at the lock point of the run's stage check, in ``benches/lock_window.sp``. Tap 0 and
tap 16 each come from a ``wiltap_d2s`` whose inputs swing from vdd down to ``vbp`` with 150 ps
edges, like a chain stage output. Each converter carries a ``wiltap_tapdummy`` on its true output
and nothing on the other, as in the chain. Tap 0 is loaded by the PFD, a copy of a signature flop's input and 5 fF of
wire, and tap 16 by the PFD and 5 fF, as in ``wiltap_dll``; the lock detector carries its own copy
of the signature flop input on tap 16. Tap 16 runs a period 5 ps longer than tap 0, and after six
periods for the converters' coupling to settle the bench reads ``early`` and ``late`` 50 ps before
each tap 0 edge, from -75 to +75 ps of tap 16 against tap 0. The offset of each read is measured
from the tap buffer edges. ``window_early_ps`` and ``window_late_ps`` are the offsets halfway
between the two reads where each flag changes.

At the low end of the walk ``early`` must read 1 and ``late`` 0, and at the high end the reverse.
An end where that does not hold is widened by 15 reads (75 ps) and the deck runs again as one
walk, at most four times, so the walk can reach -375 to +375 ps at the same 5 ps step. A walk that
still does not cross both edges fails with the flags' changes, and so does one where a flag
changes more than once. Each widening reruns the whole walk rather than adding a second transient,
because a detector that holds its last decision would read a false edge at the seam.
``window_walk_low_ps`` and ``window_walk_high_ps`` give the walk's ends. Where the first walk
crosses both edges nothing is rerun.

``lock_hold`` (``pfd_bench.py hold``) runs the same deck with tap 16 on a pwl source of its own
errors. Tap 16 starts at the band search's 250 ps late error, then takes in turn the error at the
0.9 V preset in the band of lock (from the stage check) and the search's 278 ps early error. Each
start is held four periods, brought into lock at 0 ps over eight periods and held there twelve.
The next start is reached from lock in a drift over eight periods, because a step would cut one of
tap 16's low times by the whole step. The late start comes first, so that the late flop's first
decision is a late one. ``settled_flag_reads`` counts the reads with a flag set over the last
eight periods of each lock, and ``search_start_misses`` the search starts whose last read lacks
the flag of their side. Each read is taken 50 ps before the next tap 0 edge, and a tap 16 edge
more than 10 ps from its planned place fails the bench.

Held decisions at ss and -40 °C
-------------------------------

With 1 um precharge pfets the detector held its decisions at ss, 1.71 V and -40 °C. The window
walk gave no figure there (``early`` 1 and ``late`` 0 at every offset from -75 to +375 ps, and the
reverse when walked the other way), the ``lor`` bench stopped with tap 16 read outside the window
at the last reference edge, and in ``lock_hold`` ``late`` kept the decision of the late start
through every lock (24 reads in lock with ``late`` set) while ``early`` never saw the early start.
The whole DLL on transistors with the logic through d_cosim did not lock there either. In the
``loop_acquire`` deck, rerun in ngspice from its run folder at that point with band 1 (the lock
band of the stage check there) in place of the model's band 0, the taps were high 852 ps and the
loop settled at 3T with tap 16 8.6 ps late, but ``late`` stayed high for most of the run, the logic never set ``lock`` and it
repeated the preset after a rejection. The model locked there, because its window was fitted
with 625 ps pulses. Fitted with the taps' high time at the corner (840 ps at ss and -40 °C) its
walk holds too, so the model sets ``WINDOW_HOLDS`` and never locks (20000 ns against 3 µs).

The cause is the taps' low time. The converters hold both taps high about 793 ps at that point
(the converter's duty row reads 204 ps there, pending), so each is low 422 to 458 ps in the
bench. A 1 um pfet brought the clock node to only 1.16 to 1.25 V of 1.71 V in that time, the
clock inverter's output was low only 176 to 215 ps, and the latch outputs stood at 0.81 to
1.21 V when the next edge clocked the flop, so the latch repeated its last decision. At tt and
-40 °C, where the taps are high 674 ps, the same node reached 1.80 V (the window deck rerun in
ngspice from a run folder at e5de6fc).

The pfets were widened until the node refills within the shortest low time. Figures at ss and
-40 °C in ``lock_hold``, the node read 60 ps before the tap edge and the latch outputs when the
clock rises (development ``signoff sim`` runs on the tree of d913371 with the clock nodes written
out, schematic):

.. list-table:: Clock-node precharge at ss and -40 °C
   :header-rows: 1

   * - pfet width
     - node before the edge
     - tap fall to 95 % of vdd
     - clock low, shortest
     - latch outputs at the clock
     - ``lock_hold``
   * - 1 um
     - 1.16 to 1.25 V
     - never within the low time
     - 176 ps
     - 0.81 to 1.21 V
     - 24 reads in lock, 1 start missed
   * - 1.5 um
     - 1.52 to 1.58 V
     - 411 to 432 ps
     - 308 ps
     - 1.74 V
     - 0, 0
   * - 2 um (cell)
     - 1.66 to 1.68 V
     - 331 ps
     - 368 ps
     - 1.75 V
     - 0, 0
   * - 3 um
     - 1.70 to 1.71 V
     - 234 ps
     - 426 ps
     - 1.75 V
     - 0, 0

At 1.5 um the node is still rising when the tap edge comes, so the window would depend on the
taps' low time. 2 um refills it about 90 ps inside the shortest low time of the bench. A wider pfet
fights the discharge longer at the tap's rising edge and lengthens the window everywhere, by about
5 ps a side for each further micrometre (lock window in the same runs):

.. list-table:: Lock window, early and late side, against the precharge width
   :header-rows: 1

   * - pfet width
     - tt
     - ss_hot
     - ss, -40 °C
     - ff_cold
     - ff, 125 °C
   * - 1 um
     - 37.4 / 42.4 ps
     - 37.4 / 42.3 ps
     - none
     - 37.4 / 37.4 ps
     - 12.4 / 17.4 ps
   * - 2 um (cell)
     - 42.4 / 47.4 ps
     - 42.3 / 47.3 ps
     - 82.4 / 82.4 ps
     - 37.4 / 42.4 ps
     - 17.4 / 22.4 ps
   * - 3 um
     - 47.4 / 47.4 ps
     - 47.2 / 52.2 ps
     - 87.3 / 87.4 ps
     - 42.4 / 42.4 ps
     - 22.4 / 22.4 ps

The 1 um figures are those of the clean-clone run at d676413, and the clean-clone run at a401fdf
reads the 2 um figures again. With 2 um the same ``loop_acquire``
run sets ``lock`` 120 ns after the preset's release and holds it through the 100 ps reference step
to the end of the run, with both flags low, tap 16 9.0 ps late and Vc at 0.769 V (38.3
CPU-minutes, as for the 1 um run). Every ``lock_hold`` row holds at the five points, the model's
lock-time case at ss and -40 °C reads 727.1 ns with a window of 87.5 and 72.5 ps in its own deck
(a lock in band 0 at Vc 0.412 V, below the range its stage delay is fitted over; real-number model
notes, section Failures seen), and ``lor``
there reads 9.07 ns to the pump's stop, 9.31 ns to the lock flag's fall and 0.89 mV of droop
(development ``signoff sim`` runs of ``model`` and ``lor``, schematic, and the same in the
clean-clone run at a401fdf). The window at ss and -40 °C, now read from full nodes, is over its 60 ps, because the
resistor and the restoring inverters do not scale with the stage's C over I; the converters' duty
or a window that tracks the stage (below) is its cure.

A swing-detector window (not in the cell)
-----------------------------------------

On the reworked bias the window of this cell shrinks when hot (27.4 and 32.4 ps early and late at
tt and 125 °C, band 1 at 0.770 V, against 52.5 and 57.5 ps at tt and -40 °C, band 3 at
0.774 V; development ``signoff sim`` of ``pfd_arming`` on the integrated tree at 22b2440,
schematic), because the resistor in series and the restoring inverters' thresholds do not scale
with the stage's C over I. A second design made the window a swing detector's delay instead:

Each input feeds two discharge paths built alike, a data path and a clock path. In each, the
input closes a switch onto five chain tails on ``vbn``, which discharge a node precharged to vdd.
A swing detector follows the node: two stage loads (lvt pfets as in ``wiltap_dcell``) against one
tail copy, so that each load carries half a tail, as the stage loads do at full swing, and the
detector output rises once the node has fallen by vdd less ``vbp``. The data path's node carries
5 fF and feeds the flop's data input. The clock path's node carries 21.5 fF and, on ``band1`` and
``band2``, 6.0 and 5.6 fF more, and clocks the flop. Both paths have the same gates, so their
delays cancel, and the window is the time the tails take to carry the clock path's extra
capacitance through the stage swing. That is C times swing over I, as in the chain stage, whose
delay the loop holds at 234.375 ps.

The 5 fF of the data path are there because the switch shares the tail node's charge with the
discharge node as it closes, which can take a small node through the swing at 125 °C, where the
swing is smallest, before the tail current does. Without them the hot windows came out shorter
against the cold ones (attempts 3 and 5 below).

The band weights are not in the ratio of the stage's (3.9, 4.6 and 8.9 fF on ``band0`` to
``band2``). At tt and ff the window comes out 10 to 15 ps shorter hot than cold, and the lock
bands move with temperature. A linear fit to the runs of the attempts below puts the window
at about 28 to 62 ps over the nine points for weights in the stage's ratio and the best fixed
share, so the weights were fitted to the lock bands instead. ``band0`` is set in the cold lock bands
(band 3 at tt and -40 °C, band 1 at ss and -40 °C, band 7 at ff_cold) and in band 1 at tt and
125 °C, so it carries no weight, and ``band1`` carries more than its share for ff at 125 °C
(band 2). The weights therefore hold the window within 30 to 60 ps at the lock bands of the nine
points, and a band that the loop has not been seen to lock in is not covered by them.

It met 30 to 60 ps on both sides at all nine points, with 2.5 ps of margin at three of them,
but the lock detector drew 441 to 510 uA (476 uA at tt), against about 190 uA for this cell,
because each path's detector carries two tail currents while its input is high. At tt that is
about 0.5 mW more, and the loop bench's transistor run at tt read 14.87 mW with this cell (signoff
sim of ``loop`` at tt on the integrated tree at a8c1b5c, schematic), so the power row of 15 mW
would be missed. The design is therefore not in the cell, and the window rows stand pending where
this cell misses them. Its figures (development ``signoff sim`` of ``pfd_arming`` at 0ae8d4c,
schematic):

.. list-table:: Lock window behind the tap converters
   :header-rows: 1

   * - corner, temperature
     - lock point
     - early side
     - late side
     - lock detector supply
   * - tt, 27 °C
     - band 2, 0.688 V
     - 57.4 ps
     - 57.4 ps
     - 476 uA
   * - tt, -40 °C
     - band 3, 0.774 V
     - 52.4 ps
     - 52.4 ps
     - 497 uA
   * - tt, 125 °C
     - band 1, 0.770 V
     - 37.4 ps
     - 37.4 ps
     - 441 uA
   * - ss_hot (125 °C)
     - band 0, 0.840 V
     - 52.3 ps
     - 57.4 ps
     - 446 uA
   * - ss, -40 °C
     - band 1, 0.784 V
     - 47.4 ps
     - 52.5 ps
     - 491 uA
   * - ff_cold (-40 °C)
     - band 7, 0.755 V
     - 47.4 ps
     - 47.4 ps
     - 510 uA
   * - ff, 125 °C
     - band 2, 0.753 V
     - 32.5 ps
     - 37.5 ps
     - 459 uA

Every point meets 30 to 60 ps on both sides. The margin is small at three of them: 2.5 ps on
the early side at ff and 125 °C, and 2.6 ps on both sides at tt and 27 °C and on the late side at
ss_hot, against the walk's 5 ps steps. The window spreads over 32 to 57 ps because it is shorter
hot than cold at the same process and lock band, and the weights can only trade one lock band
against another.


.. list-table:: Attempts at a window that tracks the stage
   :header-rows: 1

   * - change
     - result
   * - one node on two tails into 14 fF and half the stage's band weights, tripped by two stage
       loads against one tail, data path as before
     - the detector output rose 145 ps after the node crossed the swing at tt and 125 °C, so
       neither flag was set anywhere in the walk
   * - five tails into 4 fF and half weights, four loads against two tails, skewed restoring
       inverters, data path as before
     - clock less data 49.0 ps (tt, -40 °C), 54.9 ps (tt, 125 °C), 66.9 ps (ss, 125 °C) and
       38.4 ps (ff, -40 °C), so the clock path's gates followed the process, and at ss the clock
       fell too late for the flop to precharge
   * - data path as a twin of the clock path, 12.9 fF fixed and 1.5, 6.0 and 5.6 fF weights
     - window 47.4 / 47.4, 32.4 / 32.4, 42.4 / 47.4, 47.4 / 52.5, 42.4 / 42.4 and 27.4 / 27.4 ps
       (early / late at tt -40 and 125 °C, ss 125 and -40 °C, ff -40 and 125 °C), short when hot
   * - switch below the tails
     - the 2 um switch starved the tails, clock less data 96 to 152 ps
   * - 5 fF on the data node and 21 fF fixed on the clock node
     - 62.4 / 62.4, 42.4 / 47.4, 52.3 / 57.4, 52.4 / 52.5, 52.4 / 57.4 and 37.4 / 37.4 ps
   * - 19.5 fF fixed and a 1.0 fF ``band0`` weight
     - 57.4 / 57.4, 37.4 / 37.4, 47.3 / 47.4, 42.4 / 47.5, 47.4 / 52.4 and 32.4 / 32.4 ps
   * - no ``band0`` weight, four loads against two tails in each detector
     - 52.4 / 57.4 (tt, 27 °C), 52.4 / 52.4, 32.4 / 32.4, 47.4 / 47.4, 42.4 / 42.5, 47.4 / 47.4
       and 32.5 / 32.5 ps (development ``signoff sim`` runs at 0fc9049, ``/tmp/h14-pfd2/r1_*``),
       681 uA at tt
   * - two loads against one tail and 21.5 fF fixed (present design)
     - see the results above

Results with the bias before its rework
---------------------------------------

Results of ``signoff sim`` of ``pfd_arming``, the same development runs as in
``doc/notes/wiltap_pfd.rst`` (worktree ``h14-pfd`` at 476ef98 and again at eaca30e, with the same
figures, schematic).

.. list-table:: Lock window behind the tap converters
   :header-rows: 1

   * - corner, temperature
     - lock point
     - early side
     - late side
     - lock detector supply
   * - tt, 27 °C
     - band 3, 0.760 V
     - 47.9 ps
     - 46.3 ps
     - 191 uA
   * - tt, -40 °C
     - band 0, 0.780 V
     - 42.8 ps
     - 45.8 ps
     - 174 uA
   * - ss_hot (125 °C)
     - band 3, 0.839 V
     - 48.0 ps
     - 51.1 ps
     - 195 uA
   * - ff_cold (-40 °C)
     - band 7, 0.707 V
     - 43.1 ps
     - 46.9 ps
     - 194 uA

At tt and 125 °C, ss and -40 °C and ff and 125 °C today's bias has no lock point (design review
G1), so the window has no figure there.

The model bench's own deck of the lock detector alone now drives both inputs from copies of the
tap buffer on the chain's bias at the model's lock point. At tt and -40 °C (band 1 at 0.869 V) it
reads -57.5 to +47.5 ps, and with the kit inverters of the earlier deck -72.5 to +17.5 ps (model
bench, ``signoff sim`` at tt with ``--at temp=-40``, and the deck rerun by hand with the tap buffers,
schematic).

What failed before
------------------

The window delay was an RC of a ``res_high_po`` resistor (0.35 by 6 um) and a 2.2 by 2.2 um MIM
capacitor. The model's deck of the lock detector alone, on kit inverters, read -107.5 to +42.5 ps
at tt, -142.5 to +57.5 ps at ss_hot and -77.5 to +22.5 ps at ff_cold (pending row
``lockdet_window``). Behind the tap converters of the new bench the same cell read -78.3 to
+81.8 ps at tt, so the skew of the earlier deck came from its drivers, and the window was twice
the planned width. It also followed the resistor and cap corners.

Three attempts came before the present delay, each run in ``benches/lock_window.sp`` at tt, ss_hot,
ff_cold and tt at -40 °C (development ngspice runs of the bench deck with the corner's header, in
this worktree, schematic), with scaled variants of each that are not listed:

.. list-table:: Attempts at the window delay
   :header-rows: 1

   * - change
     - window each way, mean of the two sides (tt, ss_hot, ff_cold, tt -40 °C)
   * - resistor shortened to 3.5 um
     - 45, 55, 27.5, 50 ps: ff_cold under 30 ps
   * - tail copy (two tails) into a fixed 8 fF, no resistor
     - 40, 50, 30, 64 ps: tt -40 °C over 60 ps, because its lock band (band 0) has the least
       capacitance in the stage and so the least tail current
   * - tail copy (four tails) into band-switched capacitors, no resistor
     - 30, 10, 35, 34 ps: ss_hot under 30 ps, because the tail current there is higher for the
       same stage delay
   * - the same with a 1.1 um resistor in series and five tails (present design)
     - 47.9 / 46.3, 48.1 / 51.1, 43.1 / 46.8, 42.8 / 45.8 ps early / late in these decks

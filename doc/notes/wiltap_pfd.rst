wiltap_pfd
==========

Timeout from a chain stage
--------------------------

An up or down pulse with no partner is reset after about T/2, so a lone edge pumps at most
625 ps of charge (design review R7). The timer is made of the chain's own delay: ``busy`` (either
capture node set) drives a switched copy of the replica half-cell, whose two sides each pass a whole
stage tail on ``vbn`` into loads like the stage's, so ``launch_p`` and ``launch_n`` swing from vdd
down to ``vbp`` as a chain stage output does. They drive one ``wiltap_dcell`` on the chain's
``vbn``, ``vbp`` and band bits. The loop that holds the chain stage at D = 3T/16 = 234.375 ps
therefore also holds the launch and the stage at their share of the timeout, in every band and at
every process and temperature. Once ``stage_n`` falls toward ``vbp``, an lvt pfet like the stage
loads charges the dynamic ``trip`` node, and ``trip`` pulls both ready nodes low, which lifts the
capture node that was set. ``idle`` clears ``trip`` as soon as both capture nodes are lifted, and
the stage recovers within the next half period.

The launch and the stage take about one D of the timeout (about 250 ps from ``busy`` to the
stage's crossing at tt, in a development deck), and the capture, trip and reset gates the other
400 ps or so. The gates follow the process, so the timeout moves from 534.6 ps at ff and 125 °C to 781.4 ps
at ss and -40 °C rather than staying at 625 ps. Every lone edge of a run of them gives its
own pulse, because the forced reset ends early enough for the ready node to refill before the next
reference edge.

The chain's bias gains three tails on ``vbn`` (the launch and the stage). The PFD in lock draws
396 uA at tt against 250 uA with the previous timer, so the timer adds about 145 uA, 0.26 mW.
``wiltap_pfd`` now takes ``vbn``, ``vbp`` and ``band0`` to ``band2`` as ports.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``ref``, ``fb``
     - in
     - tap 0 and tap 16 from their tap buffers
   * - ``rclk``, ``arm``
     - in
     - tap 1, and the arm from the logic, retimed on tap 1
   * - ``up``, ``upb``, ``dn``, ``dnb``
     - out
     - pump switch drivers
   * - ``vbn``, ``vbp``, ``band0`` to ``band2``
     - in
     - chain bias and band bits for the timer stage

Bench
-----

``pfd_arming`` is a command bench, ``benches/pfd_bench.py``. The stage check of the ``lor`` bench
(``doc/notes/wiltap_lor.rst``) finds the band and Vc of lock at the run's own corner and
temperature, and the PFD decks run on ``wiltap_rbias`` at that Vc with those band bits. Where no
band reaches 234.375 ps the bench prints the reason and the nearest reach and exits with an error,
so every row of the bench fails there.

On that lock point the bench runs three parts in turn: the timeout, the arming walk and the lock
window (``doc/notes/wiltap_lockdet.rst``). Each part prints its figures as it reads them. A part
that fails prints a line that names the part and what failed, the parts after it still run, and
the bench then exits with an error. signoff takes no figure from a command that exits with an
error, not even the figures it printed, so one failed part leaves every row of the bench without a
figure at that point. The parts can be named on the command line (``python3 benches/pfd_bench.py
timeout arming``), and with none named all three run.

``benches/pfd_timeout.sp`` drives the PFD from copies of the tap buffer of ``wiltap_d2s``, with
tap 16 held low, into the pump's switch drivers and the wires of ``wiltap_dll``. It runs 12.5 ns at
a 5 ps maximum step, and the bench reads the up pulse of every reference edge after the arm. The
figure ``timeout_ps`` is the pulse width farthest from 625 ps. A reference edge that gives no pulse
of its own, or a pulse that never ends, is an error.

``benches/pfd_arming.sp`` drives the PFD in the same way with the pump's gates as 12 fF, raises
``arm`` between two tap 1 edges and integrates ``up`` less ``dn`` from the tap 1 edge that
releases the PFD over the next two comparisons. A pairing is correct when the net charge has the
sign of the error and lies within 25 % and 15 ps of twice the error, or of twice the first lone
pulse where the error exceeds it. The rows take the largest early and late errors up to which every
error from zero pairs correctly. An error past half a period gives the same tap 16 edges as one of
the other sign, so the search ends at 625 ps either way and a figure of 625 ps
(``pair_early_at_limit`` or ``pair_late_at_limit`` set) is a bound, not an edge.

The circuit is read once and each start error moves the tap 1 and tap 16 sources with ``alter``.
The error walks out from zero on a 100 ps grid (50, 150 and on to 550 ps, then 625 ps) at a 25 ps
maximum step, to its first wrong pairing or to 625 ps. That point is read again at 5 ps, the walk
continues at 5 ps outward (if it now pairs) or back toward zero (if not) to the edge, and the edge
is bisected once at 5 ps, to 50 ps. The pairing rows' margin is about 300 ps at every point, so
50 ps is a sixth of it, and each bisection left out saves one 5 ps transient of about 2.5
CPU-seconds. A wrong pairing comes from a tap 16 edge that arrives
after the release, which is expected for every error from the edge out to half a period, so the
grid does not step over one. The timer stage costs about 2.6 CPU-seconds a transient, so the grid
is twice the earlier 50 ps. At tt it read 625 ps early and 606.25 ps late, against 625 and
609.4 ps on the 50 ps grid with five halvings, and at ss_hot 587.5 ps early against 589.1 ps
(development runs before the trip was widened).

At the edge the first capture is partial and its net charge depends on the step: at ss_hot and
-528 ps it reads -849 ps at a 2 ps maximum step, -844 ps at 5 ps and -599 ps at 25 ps. Away from
the edge the 25 ps step holds the net charge within 17 ps of a 2 ps step, far inside the
tolerance. The reset width and the dead-zone charges run at a 5 ps maximum step.

The bench's CPU, by ``/usr/bin/time`` on ``signoff sim`` (user and system, divided by the runs of
the call), was 1.95 minutes a run at tt's two temperature ends, 1.90 at ss's and 1.86 at ff's on
the integrated tree before this round (run folders ``/tmp/h14-pfd2/base_*``). With the present
lock detector it is 2.05 a run over the three tt points, 1.94 at ss's ends and 1.99 at ff's
(``/tmp/h14-pfd2/r2_*``), with other runs on the machine's cores. The window walk now covers -75
to +75 ps after six settling periods instead of -85 to +90 ps after ten (48.8 ns from 59 ns), and
the arming walk bisects its edge once (17 or 18 trials from 21). Both cuts are about used up by
the new lock detector, whose window deck costs more than the old one's. The first version of it,
with four loads against two tails in each detector, took about 53 CPU-seconds in that deck
against 36 before, and 2.20 to 2.34 minutes a run in all. A 20 ps
maximum step in the window deck would save about 15 CPU-seconds more a run, but in development
runs of that version it moved the window at ff and -40 °C from 47.4 to 42.4 ps (one read of the
walk), so it is not used. An end of the window walk that has not crossed its edge is widened by
15 periods and the deck runs again, at most four times. At ss and -40 °C, where the walk widens
four times without a crossing, the bench's simulators took 2.78 CPU-minutes (``signoff sim`` at
e5de6fc) against 1.0 at tt.

Results
-------

Results of ``signoff sim`` of ``pfd_arming``, development runs in the ``h14-pfd`` worktree at
0ae8d4c (schematic), one run folder for each corner (``/tmp/h14-pfd2/r2_*``). ss_hot runs at
125 °C and ff_cold at -40 °C, so their own rows and the rows at that temperature end read the same
point.

.. list-table:: PFD on the chain's bias at the lock point
   :header-rows: 1

   * - corner, temperature
     - lock point
     - timeout (first, farthest from 625 ps)
     - early start
     - late start
     - reset pulse
     - net at +5 / -5 ps
     - supply in lock
     - CPU minutes
   * - tt, 27 °C
     - band 2, 0.688 V
     - 606.0, 605.2 ps
     - 625 ps (b)
     - 587.5 ps
     - 180.9 ps
     - 5.9 / -6.3 ps
     - 394 uA
     - 2.15
   * - tt, -40 °C
     - band 3, 0.774 V
     - 624.5, 648.2 ps
     - 625 ps (b)
     - 587.5 ps
     - 182.6 ps
     - 6.2 / -5.9 ps
     - 417 uA
     - 2.04
   * - tt, 125 °C
     - band 1, 0.770 V
     - 633.1, 642.1 ps
     - 625 ps (b)
     - 587.5 ps
     - 181.0 ps
     - 5.4 / -7.1 ps
     - 370 uA
     - 1.88
   * - ss_hot (125 °C)
     - band 0, 0.840 V
     - 704.2, 733.5 ps
     - 587.5 ps
     - 625 ps (b)
     - 230.0 ps
     - 5.2 / -7.4 ps
     - 369 uA
     - 1.94
   * - ss, -40 °C
     - band 1, 0.784 V
     - 776.9, 781.4 ps
     - 550 ps
     - 625 ps (b)
     - 250.2 ps
     - 6.3 / -5.8 ps
     - 397 uA
     - 1.87
   * - ff_cold (-40 °C)
     - band 7, 0.755 V
     - 550.9, 550.6 ps
     - 625 ps (b)
     - 500 ps
     - 140.9 ps
     - 6.3 / -5.8 ps
     - 435 uA
     - 2.01
   * - ff, 125 °C
     - band 2, 0.753 V
     - 534.4, 534.6 ps
     - 625 ps (b)
     - 500 ps
     - 148.1 ps
     - 5.7 / -6.8 ps
     - 376 uA
     - 1.9

The table's figures at ss and -40 °C are also those of ``signoff sim`` of ``pfd_arming`` with
``--corner ss_hot --at temp=-40`` at e5de6fc (schematic), and the runs at e5de6fc at tt, at tt and
-40 and 125 °C and at ff and 125 °C read the figures of the clean-clone run at 0394888 to the last
digit. At ss
and -40 °C the window part fails (``doc/notes/wiltap_lockdet.rst``), so signoff takes none of the
bench's figures there. With the timeout and arming parts alone as a bench of their own, in a copy
of the configuration that is not committed, ``signoff sim`` at the same point read 781.43 ps on
``pfd_timeout_ss_cold`` (missed), 550 ps on ``pfd_pairing_early_ss_cold`` and 625 ps, a bound, on
``pfd_pairing_late_ss_cold`` (both met).

(b) marks a bound at the end of the search. Each lone edge of a run of seven gives its own pulse,
and the width settles within 30 ps over the first four, as the stage starts each pulse a little
less recovered. The CPU minutes are those of the bench's simulators as it prints them, with other
runs on the machine's cores.

Every point meets the pairing rows, and every point but one meets the timeout. At ss and -40 °C
the timeout is 781.4 ps, over the 750 ps limit (row ``pfd_timeout_ss_cold``). The timeouts spread
from 534.6 ps (ff, 125 °C) to 781.4 ps, 247 ps of the 250 ps that the limits allow, because about
400 ps of the timeout is gate delay that follows the process. In a development deck of the timeout
at ss and -40 °C (schematic), the launch takes 154 ps from the capture, the stage 234 ps, the trip
208 ps and the reset and outputs 285 ps, against 78, 214, 139 and 170 ps at ff and 125 °C. The
stage is the only part that the loop holds.

.. list-table:: Attempts at the timeout at ss and -40 °C
   :header-rows: 1

   * - change
     - result (development decks of ``benches/pfd_timeout.sp`` at the lock points above, schematic)
   * - trip pfet and its dummy at 9 um (4.5 um)
     - ff and 125 °C 506.0 ps (534.6 ps), and at ss and -40 °C the second lone edge gives no pulse,
       because the wider gate on ``stage_n`` slows the stage's recovery
   * - trip pfet and its dummy at 6.5 um
     - at ss and -40 °C the seventh lone edge gives no pulse
   * - trip pfet and its dummy at 14 um
     - ff and 125 °C 469.4 ps, under the 500 ps floor, and at ss and -40 °C again no second pulse
   * - timeout pull-downs on the ready nodes at 2.52 um (1.26 um)
     - ff and 125 °C 576.3 ps, longer, because the wider gates load ``trip``, and at ss and -40 °C
       the third lone edge gives no pulse

The model bench's PFD deck now runs its pump and both PFDs on the chain's bias at the model's
own lock point. At tt and -40 °C, where it stopped with too few pulses before, it fits a timeout of
697 ps and a reset pulse of 186 ps (band 1 at 0.869 V, model bench, ``signoff sim`` at tt with
``--at temp=-40`` at 38acf27, schematic). At tt and 125 °C no band reaches the target, so the PFD deck
runs at band 7 and 0.5 V, the nearest end, and fits 564 ps with the 3 um trip of ecb5e72, and the
bench then ends at the loop gain.

What failed before
------------------

The first timeout charged a ``res_high_po`` resistor into a 40 fF ``cap_mim_m3_1`` and detected
the ramp with a skewed inverter. The RC product spread 1.85 to 1 from ss_hot to ff_cold, because
the high resistor and cap corners and the resistor's temperature coefficient all slow ss_hot, and
no RC size met both corners.

The timer that replaced it ramped the capacitor from a minimum-length pfet whose gate sat at vdd/2
on a resistor divider, near its zero temperature coefficient point, sized so that ss_hot and
ff_cold agreed (design review G5). The current of a gate held near threshold grows exponentially
as the threshold falls, so the match held at the two sign-off corners only, where a slow process
meets heat and a fast one meets cold. Elsewhere the timeout read 1.76 ns at tt and -40 °C, 12.2 ns
at ss and -40 °C, 475 ps at tt and 125 °C and 360 ps at ff and 125 °C (``pfd_arming``, development
runs, schematic). At tt and -40 °C a lone up pulse outlasted a period, so every other comparison
was skipped and a lone edge pumped almost three times the charge R7 allows.

Two steps on the way to the present timer did not hold:

- Two chain stages driven from ``busy`` and its complement rail to rail, with the trip pfet
  against a weak sink. A rail-to-rail pair turns its split tail off while the gates cross, so the
  first stage took 250 ps, and the sink held the trip node back for another 140 ps; the timeout
  was 1.12 ns at tt and skipped every other edge.
- One stage behind the launch half-cell, with the trip going through ``timer_ok`` and ``force``.
  At ss_hot the forced reset ended too late for the ready node to refill before the next
  reference edge, so again every other edge was skipped (714 ps at ss_hot). Pulling the ready
  nodes from ``trip`` directly, outside ``force``, ended that.

Outputs behind a buffer
-----------------------

Hanging the output stages behind one small inverter took load off the capture nodes and shortened
the reset loop by 20 ps, but the slower first inverter swallowed the short pulse. The DN output of a
100 ps lead shrank to 13 ps at tt and vanished at ff_cold. The output pass gate and first inverter
therefore hang on the capture nodes directly.

Sweeps in ngspice control
-------------------------

``vector(n)`` returns 0 to n-1, not zeros, so a result vector must be cleared with ``vector(n)*0``.
Vectors made with ``let`` after an analysis belong to that analysis's plot and disappear with
``destroy all``. The arming bench makes every result vector before its first analysis, so the
results live in the constants plot and survive each run's ``destroy``.

wiltap_pfd
==========

Timeout from a plain RC
-----------------------

The first timeout charged a ``res_high_po`` resistor (0.35 by 47 um, about 48 kohm at tt) into a
40 fF ``cap_mim_m3_1`` and detected the ramp with a skewed inverter. The RC product alone is 1.45 ns
at ff_cold and 2.68 ns at ss_hot, a ratio of 1.85, because the high resistor corner, the high cap
corner and the resistor's positive temperature coefficient all slow ss_hot. The detector and the reset
gates are slower at ss_hot as well, so the measured spread over five detector sizes was 1.75 to 1.98.
The limits (800 ps at ss_hot, 450 ps at ff_cold) allow 1.78 at most, and no RC size fits both.

Feeding the same RC through an nfet source follower made the spread worse (2.1 to 2.35), because the
follower loses both headroom and drive at ss_hot.

The timer now ramps the cap from a minimum-length pfet whose gate sits at vdd/2 on a ``res_high_po``
divider. At that bias the pfet is close to its zero temperature coefficient point and its current
(17.6, 18.9 and 22.3 uA/um at tt, ss_hot and ff_cold) barely follows the corner, so the timeout
measured by ``benches/pfd_arming.sp`` spreads only from 552 ps (ff_cold) to 682 ps (ss_hot). The
current depends on the threshold voltage in this region, so a mismatch or process shift outside the
three corners moves the timeout more than it would move an RC.

Outputs behind a buffer
-----------------------

Hanging the output stages behind one small inverter took load off the capture nodes and shortened
the reset loop by 20 ps, but the slower first inverter swallowed the short pulse. The DN output of a
100 ps lead shrank to 13 ps at tt and vanished at ff_cold. The output pass gate and first inverter
therefore hang on the capture nodes directly.

Arming bench
------------

``pfd_arming`` drives the PFD from kit inverters with the reference, tap 1 and tap 16 at a start
error, raises ``arm`` between two tap 1 edges and integrates ``up`` less ``dn`` from the tap 1
edge that releases the PFD over the next two comparisons. A pairing is correct when the net
charge has the sign of the error and lies within 25 % and 15 ps of twice the error, or of twice
the timeout where the error exceeds it. The rows take the largest early and late errors up to
which every error from zero pairs correctly. An error past half a period gives the same tap 16
edges as one of the other sign, so the search ends at 625 ps either way and a figure of 625 ps
(``pair_early_at_limit`` or ``pair_late_at_limit`` set) is a bound, not an edge.

The circuit is read once and each start error moves the tap 1 and tap 16 sources with ``alter``. The
error walks out from zero on a 50 ps grid (25, 75 and on to 625 ps) at a 25 ps maximum step, 50
points a period, to its first wrong pairing or to 625 ps. That point is read again at 5 ps, the walk
continues at 5 ps outward (if it now pairs) or back toward zero (if not) to the edge, and the edge
is bisected five times at 5 ps, to 1.6 ps. A wrong pairing comes from a tap 16 edge that arrives
after the release, which is expected for every error from the edge out to half a period, and 625 ps
lies on the grid, so the coarser grid of this bench (the earlier one used 25 ps) is not expected to
step over a wrong pairing. At every corner and temperature end below it found the same edges as a 25
ps grid.

The fine step is needed at the edge only. There the first capture is partial and its net charge
depends on the step: at ss_hot and -528.1 ps it reads -849 ps at a 2 ps maximum step, -844 ps at 5
ps, -825 ps at 10 ps and -599 ps at 25 ps, which moved the edge by 4 ps. Away from the edge the 25
ps step holds the net charge within 17 ps of a 2 ps step, far inside the tolerance. A figure is
therefore at most 1.6 ps under the edge it stands for, against margins of 240 ps and more to the 278
and 250 ps rows. The timeout run lasts 20 ns at a 10 ps maximum step (within 0.2 ps of 5 ps), long
enough for the 12.2 ns timeout at ss and -40 °C. The reset width and the dead-zone charges run at a
5 ps maximum step, within 0.05 ps of 2 ps.

Results from ``signoff sim`` of ``pfd_arming``, development runs in the ``h-blocks`` worktree
(schematic). ss_hot runs at 125 °C and ff_cold at -40 °C.

==========  ===========  ==========  ========  ===========  =================  ===========
corner      early start  late start  timeout   reset pulse  net at +5 / -5 ps  CPU seconds
==========  ===========  ==========  ========  ===========  =================  ===========
tt          625 ps (b)   625 ps (b)  644 ps    177 ps       5.9 / -6.7 ps      21
ss_hot      529.7 ps     625 ps (b)  683 ps    224 ps       5.1 / -7.9 ps      29
ff_cold     625 ps (b)   551.6 ps    548 ps    139 ps       6.3 / -6.1 ps      29
tt, -40 °C  625 ps (b)   625 ps (b)  1764 ps   179 ps       6.2 / -6.3 ps      19
tt, 125 °C  625 ps (b)   625 ps (b)  475 ps    177 ps       5.4 / -7.5 ps      19
ss, -40 °C  521.9 ps     625 ps (b)  12231 ps  246 ps       6.2 / -6.2 ps      27
ff, 125 °C  625 ps (b)   553.1 ps    360 ps    145 ps       5.7 / -7.2 ps      28
==========  ===========  ==========  ========  ===========  =================  ===========

(b) marks a bound at the end of the search. The earlier bench, which read the circuit again for each
of its 51 errors on a 25 ps grid and ran each at a 2 ps step, read 625, 525 and 625 ps early and
625, 625 and 550 ps late in about 170 CPU-seconds a corner (232 at tt on this machine with its other
cores busy). At tt, the sources moved with ``alter`` in one circuit read give its net charge at
every grid point within 1.3 ps when run at a 10 ps step. The CPU seconds are ``/usr/bin/time`` of
``signoff sim``, 28 to 33 transients a run, with the machine's other cores busy with other runs.
With the 25 ps grid the same search took 28 to 52 CPU-seconds a corner.

At tt and -40 °C an up pulse with no partner stays high for 1.76 ns, against 644 ps at 27 °C and
475 ps at 125 °C (design review G5). At ss and -40 °C it stays high for 12.2 ns, nearly ten
periods, and at ff and 125 °C for 360 ps, so the timer spans 34:1 over the corners and
temperature ends. The pairing is still correct out to at least 521.9 ps early and 551.6 ps late
at every one of them, because the partner of every edge in the search comes within 625 ps, and
the short timeout at ff and 125 °C only caps the charge of the errors beyond it, within the
tolerance. The long timeouts matter for an edge without a partner, which this bench reads only in
its timeout run.

Sweeps in ngspice control
-------------------------

``vector(n)`` returns 0 to n-1, not zeros, so a result vector must be cleared with ``vector(n)*0``.
Vectors made with ``let`` after an analysis belong to that analysis's plot and disappear with
``destroy all``. The arming bench makes every result vector before its first analysis, so the
results live in the constants plot and survive each run's ``destroy``.

Sweep against the loop
======================

What was seen
-------------

In the signoff run at 5f44173 the loop at ss_hot settled in band 0 at Vc = 1.17 V with a stage
delay of 235.2 ps, while the delay-line sweep put band 0 at about 241 ps there. At tt the loop
settled in band 2 at 0.79 V with 235.5 ps against 238.2 ps from the sweep, and the tt sweep
printed ``settle_diff_ps = 6.9``.

Cause
-----

The sweep misread the chain; the loop did not. A development deck cut from ``benches/delay_line.sp``
(schematic, the whole DLL with the cells before the change below) held band 0 at ss_hot at 0.9 V for 20 ns and then
at 1.17 V for 70 ns, and read the stage delay every period:

.. list-table::
   :header-rows: 1

   * - time after the step to 1.17 V
     - 5 ns
     - 10 ns
     - 15 ns
     - 20 ns
     - 40 ns
     - 65 ns
   * - stage delay (ps)
     - 241.3
     - 237.7
     - 236.4
     - 235.9
     - 235.6
     - 235.5

Held long enough, the sweep's own deck gives 235.5 ps at the loop's Vc, 0.3 ps from the loop. Two
things in the old sweep added up to the 6 ps:

- The figure at 1.17 V was read by a straight line between the 0.9 and 1.3 V points of a curve that
  bends (255.4 and 233.6 ps give 240.7 ps at 1.17 V). The tt figure comes the same way from the 0.5
  and 0.9 V points of band 2 (254.9 and 231.9 ps give 238.2 ps at 0.79 V).
- Each point was read 10 ns after a 0.4 V step, while the stage delay still had 2.2 ps of the
  step to go (the bias pole was about 3.4 ns), and a further 0.4 ps came over the next 50 ns.

Fix
---

The sweep reads five points a band, 0.2 V apart, and the bias pole is now about 1.2 ns
(``doc/notes/wiltap_rbias.rst``), so a point of 7 ns is read about 4.4 time constants after its
step.

Comparison with the new chain
-----------------------------

``signoff sim`` of ``loop`` and of ``delay_line`` at each corner (schematic, the same cells). The
loop's figures are the mean Vc and the mean error over the 20 periods before the reference step;
the sweep's stage delay at that Vc is a quadratic through the three nearest points of the band.
The ff_cold loop settled but its window did not pass the lock decision (see ``benches/loop.sp``).

.. list-table::
   :header-rows: 1

   * - corner (band)
     - loop Vc
     - loop error
     - (3T + error)/16
     - sweep at that Vc
     - difference
   * - tt (4)
     - 0.793 V
     - 6.1 ps
     - 234.76 ps
     - 236.04 ps
     - +1.28 ps
   * - ss_hot (4)
     - 0.838 V
     - 2.2 ps
     - 234.51 ps
     - 235.14 ps
     - +0.63 ps
   * - ff_cold (7)
     - 0.702 V
     - 3.2 ps
     - 234.57 ps
     - 234.57 ps
     - -0.01 ps

At tt and ss_hot the sweep still reads slower than the loop, by more than the 1 ps of the review
at tt, and the cause of that part is not found. The band of lock is also the band in which the sweep steps vdd
after every point, so each of its points starts with both the return of vdd and the step of Vc. A
development run of the chain at ss_hot moved the stage by -2.4 ps within 2.5 ns of a 20 mV step
of vdd and by a further -0.8 ps over the next 10 ns, so that recovery leaves the band's reads a few
tenths of a picosecond fast, the other way. The Vc step's residual at tt, where the bias pole was
not measured, and the pump's ripple on vcf in the loop were not looked into. The supply steps
belong after the sweep, each at one Vc of the band of lock, where no stage-delay read follows them.

Cause of the remaining gap
--------------------------

The whole-DLL sweep was run once more at tt (``signoff sim`` of the bench as it stood at af32112,
schematic, 41.7 CPU-minutes) beside the ``delay_line`` bench on the chain alone, which starts every
point from its own operating point (``doc/notes/delay_line_sweep.rst``). The old sweep less the new
bench, point by point (ps):

.. list-table::
   :header-rows: 1

   * - band (sweep direction)
     - 0.5 V
     - 0.7 V
     - 0.9 V
     - 1.1 V
     - 1.3 V
   * - 0 (up)
     - -0.04
     - +1.06
     - +0.98
     - +0.60
     - +0.64
   * - 1 (down)
     - -1.30
     - -0.77
     - -0.71
     - -0.48
     - -0.10
   * - 2 (up)
     - -0.52
     - +0.72
     - +0.88
     - +0.83
     - +0.74
   * - 3 (down)
     - -1.19
     - -0.76
     - -0.67
     - -0.52
     - +0.07
   * - 4 (up)
     - -0.36
     - +0.68
     - +0.76
     - +1.01
     - +0.70
   * - 5 (down)
     - -0.22
     - -0.14
     - +0.09
     - +0.03
     - +0.36
   * - 6 (up)
     - -0.24
     - +0.43
     - +0.96
     - +0.80
     - +0.78
   * - 7 (down)
     - -0.03
     - -0.25
     - -0.08
     - -0.20
     - +0.12

The sign follows the direction in which the old sweep stepped Vc. Even bands were swept up from
0.5 V, so their stage delay was still falling when each point was read, and they read 0.4 to
1.1 ps slow. Odd bands were swept down and read up to 1.3 ps fast. The first point of each band,
read 14 ns after the band switch with no step of Vc before it, is the closest. Bands 0, 2 and 6,
which had no supply steps, show the same pattern as band 4, so the step of Vc and not the step of
vdd left the reads 7 ns after each 0.2 V step about 3 to 5 % short of the step's full change,
more than the 1.2 ns bias pole alone leaves. Band 4,
the band of lock at tt and ss_hot, is swept up, which gave the +1.28 and +0.63 ps, and band 7 at
ff_cold is swept down and gave -0.01 ps. The same pattern narrowed the adjacent preset ratio (1.072
against 1.081 at tt). The loop was right, and the whole-DLL sweep was not.

With the chain alone
--------------------

``signoff sim`` of ``delay_line`` at each corner in this worktree (schematic, the chain alone from
its operating point at each point), against the loop figures of the table above. The sweep's stage
delay at the loop's Vc is the quartic through the band's five points.

.. list-table::
   :header-rows: 1

   * - corner (band)
     - loop Vc
     - (3T + error)/16
     - sweep at that Vc
     - difference
     - whole-DLL sweep (table above)
   * - tt (4)
     - 0.793 V
     - 234.76 ps
     - 235.01 ps
     - +0.26 ps
     - +1.28 ps
   * - ss_hot (4)
     - 0.838 V
     - 234.51 ps
     - 234.81 ps
     - +0.30 ps
     - +0.63 ps
   * - ff_cold (7)
     - 0.702 V
     - 234.57 ps
     - 234.37 ps
     - -0.21 ps
     - -0.01 ps

Review F2 holds at every corner. At tt the whole ``wiltap_chain`` with a tap dummy on every tap,
held 25 ns at 0.79 V from its operating point (development run, schematic), gives 235.25 ps
from the mean of its sixteen tap gaps, about 234.91 ps at 0.793 V, 0.15 ps from the loop. The
whole DLL of the old deck held at 0.793 V in band 4 for 17 ns from its operating point
(development run, schematic) gives 234.85 ps from its tap gaps, 0.09 ps from the loop. The loop
figures are from the signoff run recorded above and were not run again here, because the loop bench
is being split into the specification's two runs.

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

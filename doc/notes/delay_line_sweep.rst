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

The bias network's settling also adds a pole of about 3.4 ns inside the loop; it is not yet
changed.

Lost edges in the slow bands at ss_hot
--------------------------------------

With the settled sweep, ``signoff sim`` of ``delay_line`` at ss_hot (schematic) read bands 0 and 1
in full (band 0 from 233.6 ps at 1.3 V to 267.8 ps at 0.5 V), but 11 of the 24 points lost tap
edges: band 2 at 0.5 V and nearly every point of bands 4 to 7, where the stage delay passes about
300 ps. At 1.71 V and 125 °C the heavily loaded stages no longer switch fully within half a
period, the swing shrinks along the line and the tap converters miss edges. The post script
names every such point and gives no figure. The chain is also about 10 % too slow there overall:
the fastest band reaches the target only near the top of the control range, which is why the
ss_hot loop creeps toward Vc = 1.3 V. Both need a faster stage at ss_hot (more tail current or
less fixed load per stage), which is not done yet.

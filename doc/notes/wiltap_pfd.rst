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

Sweeps in ngspice control
-------------------------

``vector(n)`` returns 0 to n-1, not zeros, so a result vector must be cleared with ``vector(n)*0``.
Vectors made with ``let`` after an analysis belong to that analysis's plot and disappear with
``destroy all``. The arming bench makes every result vector before its first analysis, so the
results live in the constants plot and survive each run's ``destroy``.

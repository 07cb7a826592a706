Control gain at the fast corner
===============================

The control share of ``wiltap_rbias`` turns Vc into tail current through a degenerated lvt nfet,
and its gain is set by the degeneration and the nfet's gm. The resistor is at its lowest and the
gm at its highest at ff_cold (res low, fast devices at -40 C), and the reverse holds at ss_hot. In
dc sweeps of the cell with one stage tail as the load, the tail current rose by 48, 39 and 30 uA
per volt at ff_cold, tt and ss_hot (mean over Vc = 0.5 to 1.3 V), from 40, 43 and 59 uA at
0.5 V. A band therefore spanned about 1.65:1 over Vc at ff_cold against 1.2:1 at ss_hot.

The stage delay at lock is always 234.375 ps and the pump mirrors one tail, so the loop gain
follows the control transconductance and C1 rather than the band. The same excess sets four
figures at ff_cold. The harmonic clearance fails (band 4 runs from 142 ps at 1.3 V to 239 ps at
0.5 V), the loop gain reaches 0.142 in band 7 against half of its 0.256 limit, the transistor loop
rings where the model does not, and band 7 at 0.9 V is 206 ps, which puts the start of the loop
about 440 ps early. The aim was to cut the control gain at ff_cold and keep it at ss_hot, whose
reach margin (20.3 ps against the 15 ps row) leaves little to give.

Status
------

Attempt 3 was never put in the cell. The bias was redesigned for design review G1
(``doc/notes/wiltap_rbias.rst``), and the control share is now a smaller part of the tail current
at ff_cold, because the swing share is largest there. In ``signoff sim`` of ``delay_line`` at
ff_cold with that cell (development run in this worktree, schematic) band 7 runs from 183.4 ps at
1.3 V to 252.8 ps at 0.5 V, the harmonic clearance is 16.8 ps and the slope of the band of lock
is 77 to 95 ps/V. The model bench gives g = 0.0908 to 0.0987 at ff_cold and a gain headroom of
0.0254 (``signoff sim`` of ``model``, development run in this worktree, the model fitted from the
schematic). The transistor loop was not run with the new cell, so the model agreement at ff_cold
is not measured. The sections below record the attempts on the former cell.

Design
------

The kept candidate (attempt 3 below) is not in the tree, where the cell is still as built. It
keeps the fixed and temperature shares and splits the control share in two.

.. list-table::
   :header-rows: 1

   * - share
     - devices
     - behaviour
   * - control
     - ``x2`` on Vc over ``xr2``, now 17 um of ``res_high_po`` instead of 8.5 um
     - a little under 60 % of its former gain at every corner
   * - hot control
     - ``xq1`` on Vc over ``xrq`` (3 um of ``res_xhigh_po``), in series with ``xq2`` and ``xrq2``,
       a copy of the temperature share on the same ptat gate
     - the copy caps the share's current, so it adds gain at 125 C, little at 27 C and none at
       -40 C
   * - fixed, temperature
     - unchanged
     - unchanged

Both control shares feed the mirror ``x3``/``x4`` into the master, and every node of the hot share
is low impedance, so the bias keeps one pole. In the dc sweeps the tail current now rises by 28,
24 and 31 uA/V at ff_cold, tt and ss_hot. Against the 17 um degeneration alone, the hot share adds
1 uA a tail at 0.5 V and 12.7 uA at 1.3 V at ss_hot, under 0.2 uA at ff_cold, and 0.7 to 2.4 uA at
tt, where it clamps above about 0.7 V. That clamp bends the tt curves a little more than before. Band 3 at tt falls 99 ps/V
from 0.5 to 0.7 V and 54 ps/V from 1.1 to 1.3 V, where band 4 as built fell 125 and 81 ps/V.

``res_xhigh_po`` carries a negative temperature coefficient in its model line, but in ngspice its
body is a behavioural resistance and the coefficient has no effect. It read 5.35, 6.30 and
7.20 kohm at ff_cold, tt and ss_hot in a resistor-only deck, against 5.42, 6.38 and 7.49 kohm
for a ``res_high_po`` of about the same value. As simulated, ``xrq`` therefore follows only the
res corner. If the coefficient holds on silicon, ``xrq`` is about 16 % larger at -40 C and 23 %
smaller at 125 C than simulated, which moves the hot share the intended way. None of the kit's
resistor models is larger at ff_cold than at ss_hot, so the corner dependence had to come from a
current.

Measurement
-----------

Every attempt changed ``wiltap_rbias`` alone and was simulated on the schematic in a copy of the
tree (development runs). After a dc sweep, the cell was run through the model bench's stage,
pump, filter and bias decks at each corner by a script outside the tree (three loaded stages read
from tap 1 to tap 3, see the Fitting section of the Real-number model note). These decks give the
stage delay of every band at Vc = 0.5, 0.7, 0.9, 1.1 and 1.3 V, the loop gain g at each band's
lock point and the bias time constant. The reach margin, band overlap, harmonic clearance and
preset ratio are computed from the five-point tables with the rules of the delay-line rows. On the
cell as it stood, the decks gave -13.6 ps of clearance, 34.4 ps of reach margin and g = 0.1417 at
ff_cold, and 21.2 ps of reach margin at ss_hot. ``delay_line`` and the model bench gave -13.9,
34.0, 0.142 and 20.3 ps in the signoff run at 729d624, which is close enough to rank the
attempts. The run folders are ``/tmp/h5/q/NAME_CORNER``, with NAME ``base``, ``r13``, ``c17_4``
and ``p4`` for the cell as built and attempts 1 to 3. The short decks of attempt 3 ran without
junction areas on ``xq1`` and ``xq2``. The dc sweeps, the model bench and the delay-line run of the
kept cell had them.

Attempts
--------

Figures from the short decks (schematic, development runs in a copy of the tree). The span is the
ratio of the slowest to the fastest point of band 4. The slope is the least and the largest over
the four intervals of the band with the most reach margin. The start error is sixteen times the
delay of band 7 at 0.9 V, less 3T, as the search's start error at ff_cold was estimated before.

.. list-table::
   :header-rows: 1

   * - figure
     - as built
     - attempt 1
     - attempt 2
     - attempt 3 (kept)
   * - ff_cold: span of band 4
     - 1.674
     - 1.481
     - 1.416
     - 1.395
   * - ff_cold: slope, least and most
     - 92 and 167 ps/V
     - 84 and 130 ps/V
     - 79 and 112 ps/V
     - 70 and 109 ps/V
   * - ff_cold: largest g
     - 0.1417 (band 7)
     - 0.1057 (band 7)
     - 0.0907 (band 7)
     - 0.0870 (band 7)
   * - ff_cold: harmonic clearance
     - -13.6 ps
     - 6.1 ps
     - 14.4 ps
     - 16.5 ps
   * - ff_cold: reach margin, band overlap
     - 34.4 and 72.4 ps
     - 36.5 and 56.6 ps
     - 37.7 and 48.9 ps
     - 35.7 and 46.3 ps
   * - ff_cold: start error
     - -449 ps
     - -200 ps
     - -83 ps
     - -73 ps
   * - ss_hot: span of band 4
     - 1.212
     - 1.156
     - 1.204
     - 1.220
   * - ss_hot: reach margin, band overlap
     - 21.2 and 21.8 ps
     - 11.4 and 13.1 ps
     - 20.9 and 20.7 ps
     - 22.5 and 23.2 ps
   * - ss_hot: slowest point (band 7, 0.5 V)
     - 298.1 ps
     - 299.4 ps
     - 298.7 ps
     - 298.2 ps
   * - ss_hot: least g
     - 0.0496
     - 0.0355
     - 0.0486
     - 0.0520
   * - tt: span of band 4
     - 1.443
     - not run
     - 1.337
     - 1.277
   * - tt: reach margin, band overlap
     - 38.1 and 56.5 ps
     - not run
     - 32.5 and 44.3 ps
     - 25.3 and 36.2 ps
   * - tt: harmonic clearance
     - 2.9 ps
     - not run
     - 16.2 ps
     - 18.2 ps
   * - tt: least and largest g
     - 0.0791 and 0.0995
     - not run
     - 0.0586 and 0.0788
     - 0.0468 and 0.0637
   * - bias time constant at tt, ss_hot and ff_cold
     - 1.37, 1.63 and 1.08 ns
     - not run, 1.67 and 1.14 ns
     - 4.56, 7.42 and 1.35 ns
     - 1.16, 1.21 and 1.06 ns

The adjacent preset ratio stayed between 1.072 and 1.085 at every corner in every attempt.

Attempt 1, longer degeneration
   ``xr2`` was lengthened from 8.5 to 13 um, which gave 35, 28 and 21 uA/V a tail at ff_cold, tt
   and ss_hot. At ff_cold the clearance was met (6.1 ps) and g fell to 0.106, still over the plan's
   0.1, but at ss_hot the reach margin fell to 11.4 ps and the band overlap to 13.1 ps. A longer
   resistor scales the gain at every corner alike, and ss_hot has no reach to spare. Dropped.

Attempt 2, Vc on the temperature share's gate
   With ``xr2`` at 17 um, a small branch (a degenerated lvt nfet on Vc and a 1:4 pfet mirror)
   injected a current rising about 1 uA/V into the 75-square resistor of the temperature share, so
   that the ptat gate voltage rose with Vc. The temperature share conducts only when hot, so the
   added gain was large at ss_hot and nearly absent at ff_cold. Every row held at the three
   corners, but the injection passes through the 75 kohm node on the gate of ``x9`` and through the
   small mirror, and the bias time constant rose to 4.6 ns at tt and 7.4 ns at ss_hot, over the
   3.4 ns that the loop's three periods of latency allow. Dropped for the slow path.

Attempt 3, control share capped by a copy of the temperature share
   The cell described under Design. It meets every row of the short decks at the three corners,
   keeps the bias time constant near 1.1 ns and has the lowest g at ff_cold. Kept.

Kept cell in the model bench
----------------------------

``signoff sim`` of ``model`` on the copy of the tree with attempt 3 (schematic, development runs,
run folders ``/tmp/h5/model_ff_cold`` and ``/tmp/h5/model_ss_hot``):

.. list-table::
   :header-rows: 1

   * - figure
     - ss_hot
     - ff_cold
   * - ``gain_min``
     - 0.0521
     - 0.0802
   * - ``gain_max``
     - 0.0566
     - 0.0862
   * - ``gain_limit``
     - 0.240
     - 0.258
   * - ``gain_headroom``
     - 0.0634
     - 0.0427
   * - ``lock_time_ns``
     - 587.1
     - 727.1
   * - ``assertion_failures``, ``lor_return_fails``
     - 0 and 0
     - 0 and 0
   * - ``harmonic_direction_fails``
     - 1
     - 2
   * - run time
     - 5.3 min
     - 7.7 min

The gain at ff_cold is now under the plan's 0.1 and under half of the stable limit.

``harmonic_direction_fails`` at ff_cold rose from 1 to 2. The start toward 2T (band 7 scaled by
0.83) does not lock, as before. The start toward 4T (band 7 scaled by 1.26) was rejected twice
and then locked in band 6. Scaled, band 6 reaches 234.375 ps only above Vc = 1.3 V (235.6 ps at
1.3 V in the fit, which the model extends to 1.4 V), and the case counts a lock outside 0.5 to
1.3 V as a failure. With the old span the same band reached the target inside the range. The
narrower band leaves less room for a drift of a quarter of the delay.

Kept cell in the delay-line bench
---------------------------------

``signoff sim`` of ``delay_line`` at ff_cold on the copy of the tree with attempt 3 (schematic,
development run, run folder ``/tmp/h5/dl_ff_cold``, 62.4 minutes) read all 40 points.

.. list-table::
   :header-rows: 1

   * - figure
     - as built (signoff run at 729d624)
     - attempt 3
   * - target margin (band)
     - 34.0 ps (7)
     - 36.4 ps (7)
   * - band overlap
     - 72.2 ps
     - 46.9 ps
   * - harmonic clearance
     - -13.9 ps
     - 16.3 ps
   * - adjacent preset ratio
     - 1.072
     - 1.076
   * - slope of the target band, least and most
     - 91 and 168 ps/V
     - 75 and 107 ps/V
   * - Vc of lock in band 7
     - 0.703 V
     - 0.859 V
   * - supply sensitivity at tap 16
     - 2.18 ps/mV
     - 2.50 ps/mV
   * - tap skew at the point nearest lock
     - 1.5 ps
     - 1.2 ps

Band 4 now runs from 172.6 ps at 1.3 V to 241.1 ps at 0.5 V, and band 7 reads 230.3 ps at 0.9 V,
which puts the start about 65 ps early by the estimate above. The supply sensitivity at ff_cold
rose by 0.3 ps/mV. It is read at the Vc of lock, which moved from 0.70 to 0.86 V, and it stays over
the 1.5 ps/mV budget as before. The delay line was not run at tt or ss_hot with attempt 3.

Effect on the other benches
---------------------------

The band that holds the target with the most margin moves at tt from band 4 to band 3 (25.3 ps
against 20.5 ps for band 4). It stays band 4 at ss_hot and band 7 at ff_cold. The band of lock of
``benches/delay_line.sp`` and the start band of ``benches/loop.sp`` at tt must follow. The start
bands and start Vc of ``benches/lor.sp`` come from development runs with the old bias and must be
found again. The loop and lor benches were not run with attempt 3, so the ringing of the loop at
ff_cold, the model agreement and the power at tt are not measured.

Bias
====

``wiltap_rbias`` turns Vc into the tail current of every stage and sets vbp from a replica
half-cell, so that the loads hold the swing at any current. One pmos mirror (``x3`` into ``x4``,
one to three) feeds the tail master ``x1`` with the sum of two shares:

.. list-table::
   :header-rows: 1

   * - share
     - source
     - per tail (tt, ss_hot, ff_cold)
   * - swing
     - the source-gate voltage of a load-like lvt pfet across a ``res_high_po``, three reference
       currents into the mirror
     - 45.9, 34.1 and 55.7 uA
   * - control
     - Vc on a degenerated lvt nfet (``x2`` over ``xr3``)
     - 33 uA/V at tt, 0 to 28 uA over Vc = 0.5 to 1.3 V

The swing share is read with Vc at 0 V. The table and the other currents below come from
operating points of ``wiltap_rbias`` alone with Vc held by a source and one stage tail as the
load (development runs in this worktree, schematic).

Swing reference
---------------

The reference is a threshold-referenced source built on the stage's own load device. ``xr1`` is
two units of the stage load (lvt pfet, w = 1.5 um, l = 0.35 um). ``xr2`` holds its source-gate
voltage across ``xrr`` and ``xn1`` feeds it the reference current, so the loop settles where
the current through ``xrr`` is vsg(``xr1``) / R, about 15 uA at tt. Three copies (``xnf``) go
into the mirror, which makes the swing share of one tail about three reference currents.

The stage delay is set by the swing and the current, roughly C times the swing over the current. The
swing is the load's vsg at full current, which falls as the threshold of the lvt pfet falls with
temperature. With an ideal current source in place of the bias, band 4 at 60 uA a tail read 227.9,
216.3 and 203.7 ps at tt and -40, 27 and 125 C (development runs in this worktree, a five-stage
section, schematic), so at a fixed current the chain is faster when hot. The swing share follows the
swing and more: it falls from 55.6 to 45.9 and 29.3 uA at tt, from 55.9 to 34.1 uA at ss and from
55.7 to 22.1 uA at ff between -40 and 125 C. The control share hardly moves with temperature. The
tail current at Vc = 0.9 V therefore falls by 35, 29 and 42 % at tt, ss and ff from -40 to 125 C,
and the stage delay at a fixed band and Vc rises with temperature at every process corner, except by
about 1 % in band 7 at ss (table under Results). The slowest point is then ss_hot and the fastest
ff_cold.

No device of the reference sets a current from a fixed gate voltage. The current is vsg over R
in a loop, so it moves with the threshold linearly, not exponentially. ``xr1`` runs at about the
current density of a stage load at full current. ``xr2`` is wide and on its own well, so that its
vsg stays small: at ss, 1.71 V and -40 C the drain of ``xn1`` still sits 0.25 V above vss.

The start-up is the one of the former core. Two long pfets pull ``st`` high while the reference
is off, and ``xst`` then pulls ``rd`` low, which turns ``xr2`` on. Once ``nr`` is up, the wide
lvt ``xnd`` holds ``st`` at vss.

Over process the share follows 1/R, since vsg of the lvt pfet at ss_hot and at ff_cold is nearly
the same (0.58 and 0.59 V at 10 uA in a diode test). ss_hot, with its resistor at the high corner
and hot, thus gets about 0.6 of the current of ff_cold. The bands must cover that spread (see
Limits).

Control share and mirror
------------------------

``x2`` and ``xr3`` are the former control share at a third of its width over 31.5 um of resistor
instead of 8.5 um, since the branch now carries one tail current. The slope at tt fell from 39 to
33 uA/V a tail. The mirror ``x3``/``x4``
carries both shares. It was one to one with three units each, which put six tail currents in the
bias. At one to three the cell draws 317 uA at tt and Vc = 0.9 V, against 425 uA one to one.
``x3`` and ``x4`` have l = 1 um: at l = 0.5 um the tail current rose 0.76 % for 20 mV of vdd at tt
in an operating point, through the channel-length modulation of ``x4`` (its drain sits at vbn,
``x3``'s at its own gate), and at l = 1 um 0.42 %. The mir node carries the gates of four units,
about 0.5 pF by estimate, on about 0.65 mS of ``x3``, a pole near 0.8 ns beside vbn's. The
model bench fits the bias as one time constant (below).

The replica, the master and the decoupling of vbn and vbp are unchanged.

Results
-------

``signoff sim`` of ``delay_line`` at each corner and temperature, development runs in this
worktree (schematic, the chain alone with today's tap converter). The stage delay of bands 0, 4
and 7 at the 0.9 V preset shows the temperature behaviour:

.. list-table::
   :header-rows: 1

   * - process
     - band
     - -40 C
     - corner's own temperature
     - 125 C
   * - tt
     - 0
     - 170.3 ps
     - 181.0 ps (27 C)
     - 207.7 ps
   * - tt
     - 4
     - 241.3 ps
     - 248.3 ps
     - 270.7 ps
   * - tt
     - 7
     - 288.2 ps
     - 291.6 ps
     - 309.6 ps
   * - ss, 1.71 V
     - 0
     - 216.6 ps (stages)
     -
     - 241.3 ps
   * - ss, 1.71 V
     - 4
     - 308.0 ps (stages)
     -
     - 316.0 ps
   * - ss, 1.71 V
     - 7
     - 361.6 ps (stages)
     -
     - 359.3 ps
   * - ff, 1.89 V
     - 0
     - 130.8 ps
     -
     - 181.9 ps
   * - ff, 1.89 V
     - 4
     - 181.5 ps
     -
     - 232.3 ps
   * - ff, 1.89 V
     - 7
     - 216.1 ps
     -
     - 264.6 ps

At ss and -40 C the tap converters give no edges (``d2s_cold_tail``), so those figures are the
stages' own delay, which the bench prints for every point. The delay rises with temperature in every
band at tt and ff, by 22 to 39 % from -40 to 125 C at ff, which stays under the band's span over Vc
at ff and -40 C (1.38 to 1.45:1). At ss it rises in bands 0 to 6 and falls by about 1 % in band 7.
The figures of the rows are in ``doc/notes/delay_line_sweep.rst``. The loop gain from the model
bench at the corners (``signoff sim`` of ``model``, development runs in this worktree, the model
fitted from the schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - least and largest g over the bands that reach 234.375 ps
     - 0.0718 and 0.1008
     - 0.0570 and 0.0605
     - 0.0908 and 0.0987
   * - half the stable limit less the largest g (``gain_headroom``)
     - 0.0170
     - 0.0498
     - 0.0254
   * - bias time constant (``BIAS_TAU_PS``)
     - 1.94 ns
     - 2.52 ns
     - 1.54 ns
   * - lock time
     - 727.1 ns
     - 727.1 ns
     - 727.1 ns

The bias time constant rose from 1.37, 1.63 and 1.08 ns with the former cell, from the longer
mirror and its one-to-three ratio, and it takes part of the headroom at tt. The headroom at
ff_cold, -0.0123 with the former cell, is now met at every corner. ``harmonic_direction_fails``
reads 0, 1 and 1 at tt, ss_hot and ff_cold. In the model's fit only bands 0 and 1 reach the
target at ss_hot and only bands 6 and 7 at ff_cold, so the case's drift toward 4T at ss_hot
(``harmonic_slow``) and toward 2T at ff_cold (``harmonic_fast``) leaves no band in the direction
the start must move.

Limits
------

Three figures of the delay line are not met with this cell:

- At ss_hot band 7 at 0.7 and 0.5 V (373.0 and 386.1 ps a stage) propagates through the stages,
  but today's tap converter gives no edge there, so the run has no row figure. With those two
  points read at the stages the rows' rules give 22.1 ps of reach margin, 36.5 ps of overlap,
  20.1 ps of clearance and a preset ratio of 1.123.
- The harmonic clearance at 125 C is -2.8 ps at tt and -8.7 ps at ff. The swing share falls with
  temperature and the control share does not, so a band spans 1.30 to 1.41:1 over Vc at tt and
  125 C and 1.45 to 1.59:1 at ff and 125 C, against 1.27 to 1.36:1 at tt and -40 C, and a band
  that just reaches 234.375 ps at 1.3 V passes 312.5 ps at 0.5 V.
- At ss band 7 is 0.5 to 1.1 % faster at 125 C than at -40 C (331.6 against 327.8 ps at 1.3 V,
  read at the stages at -40 C), so its delay does not rise with temperature. Bands 0 to 6 rise.

The process spread sets the first. At equal band and Vc ss_hot is 1.5 to 2.0 times slower than
ff_cold (1.53 for band 7 at 0.5 V, 1.95 for band 0 at 1.3 V), because the swing share follows
1/R and R is at its high corner at ss_hot. The reach margin at ff_cold needs band 7 at 0.5 V
above 249.4 ps, and so puts band 7 at ss_hot near 385 ps. A share that grows at the slow corner
without growing with temperature is needed to narrow this, and none was found in the kit: every
resistor is at its high corner at ss_hot, the threshold of ss at 125 C is close to that of ff at
-40 C, and mobility moves with temperature the same way as with process.

Each attempt was a development run in this worktree on the schematic, either ``signoff sim`` of
``delay_line`` or, where marked, the delay-line section of five stages with its own reads:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - bit weights 5.5, 4.1 and 7.9 fF, 12 um of control degeneration under three units of
       ``x2``, the mirror one to one at l = 0.5 um
     - ss_hot loses one point (band 7 at 0.5 V, 375.9 ps), ff_cold reach margin 3.2 ps,
       clearance 9.4 ps at ff and 125 C
   * - 2
     - 10.5 um of control degeneration, the mirror at l = 1 um, bit weights 4.5, 5.0 and 7.9 fF
     - ss_hot loses two points, ff_cold reach margin 17.7 ps, clearance -9.7 ps at ff and 125 C
       and 1.6 ps at tt and 125 C
   * - 3
     - bit 2 as an lvt nfet gate of 1 by 1 um in place of its MIM (sections of five stages)
     - ss_hot over ff_cold in band 7 at 0.5 V 1.50 against 1.51, and band 0 at ss_hot and 1.3 V
       6 % slower, from the gate's load with the switch open
   * - 4
     - the control share as a degenerated lvt nfet pair on Vc and an nfet diode's voltage, its
       tail 2.5 reference currents, so that it scales with the swing share (sections)
     - the span of the current over Vc between 1.50 and 1.67 at every corner and temperature,
       but the delay of band 0 at 1.3 V rose 75 % from -40 to 125 C at ff
   * - 5
     - attempt 4 with ``xr1`` of one 0.9 um unit, so that the swing share falls less (sections)
     - ff_cold band 7 at 0.5 V 246.4 ps (reach margin about 12 ps), band 7 at ss 11 % faster at
       125 C than at -40 C
   * - 6
     - ``x2`` 1 to 12 um wide (operating points)
     - the span of the current at ff and 125 C stays 1.36 to 1.38 times that at ff and -40 C

The cell keeps attempt 2's control share, scaled to one unit of ``x2``, with the bit weights of
``doc/notes/wiltap_dcell.rst`` and the one-to-three mirror.

Power
-----

The tail currents of the chain and the bias at tt, read from a deck of the delay-line section
(five stages) with the stages, the bias and the rest on separate supplies, each point from its
operating point (development runs in this worktree, schematic). The chain's figure is eighteen
stages.

.. list-table::
   :header-rows: 1

   * - cell, band and Vc
     - chain
     - bias
     - sum
   * - former, band 4 at 0.802 V (lock point of its delay-line run)
     - 3.378 mW
     - 0.504 mW
     - 3.882 mW
   * - former, band 6 at 0.965 V (its loop's lock at tt, README)
     - 3.784 mW
     - 0.585 mW
     - 4.370 mW
   * - new, band 3 at 0.900 V (lock point of its delay-line run)
     - 3.650 mW
     - 0.570 mW
     - 4.219 mW
   * - new, band 3 at 0.933 V (the model's lock point at tt)
     - 3.719 mW
     - 0.580 mW
     - 4.299 mW

Where the loop locks decides the comparison. The former loop locked in band 6, and the model
puts the new one in band 3 (band 4's preset of 252 ps in the model's fit reads long), which gives
0.07 mW less. Against the former delay-line lock point the new cell draws 0.34 mW more, because
its heavier bands need more current for the same delay. The one-to-three mirror took 0.19 mW out
of the bias. A master of two tail units instead of three would take out another 0.12 mW, but it
lengthens the bias pole, which already takes part of the gain headroom at tt, and it is not in the
cell.

What failed in the old bias
---------------------------

The former cell took a fixed share from a self-biased 1:8 core over a ``res_high_po`` (14 core
currents into the master through the pmos gate ``pb``), a temperature share and the control
share. The temperature share was a degenerated nfet whose gate sat on a ptat voltage near its
threshold, so its current grew exponentially with temperature: under 1 uA a tail at -40 C and
about 16 uA at 125 C. It was sized so that ss_hot (slow and hot) and ff_cold (fast and cold)
landed on the same bands, which cancelled process against temperature. At every other point it
reversed the delay's temperature coefficient: band 4 at 0.9 V read 269, 225 and 163 ps at tt and
-40, 27 and 125 C, the slowest band reached only 207 ps at tt and 125 C and 137 ps at ff and 125 C,
and a slow die at -40 C was slower than any band could correct. The cure is a bias whose current
falls with temperature at every corner, so that ss_hot and ff_cold stay the extremes.

The same cell's control share had its highest gain at ff_cold (res low, fast devices, cold), so
a band spanned 1.6:1 over Vc there and the harmonic clearance failed at ff_cold
(``doc/notes/fast_corner_gain.rst``). With the swing share the control share is a smaller part of
the current at ff_cold, and band 4 spans 1.41:1 there against 1.67:1 before.

A fast step of vdd reached the stages through the core's gate ``pb``, which followed it by only
18.4 mV of 20 mV and was restored by one 8 uA diode over tens of nanoseconds
(``doc/notes/supply_sensitivity.rst``). The swing reference has no such node: ``xrr`` and ``xr1``
both hang from vdd, so its current follows the step at once.

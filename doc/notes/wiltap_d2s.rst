wiltap_d2s
==========

Design
------

The converter turns one differential tap of the chain into CMOS levels. An nfet pair (``xm1`` on
``inn``, ``xm2`` on ``inp``) with a resistor tail drives a pfet mirror whose output ``o`` is
joined to the diode node ``a1`` by a 27 kohm resistor. The mirror copies the diode current onto
``o``, and the currents at both nodes then leave the diode about half the tail current whatever
the input, so ``a1`` stays near the diode's bias and never turns off. The resistor carries half the
difference of the pair currents, and ``o`` crosses ``a1`` where the two sides carry equal
current, which is the differential crossing of the tap. ``o`` swings about half a volt either
side of ``a1`` (about 0.9 V at tt).

One slicer inverter, sized for its switching-point spread, reads ``o``. A gain inverter drives
the ``outp`` inverter, and ``outn`` is an inverter on ``outp``, so both outputs come from the
same decision. The tap buffer (``buf``) is two inverters after ``outp``, as before.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``inp``, ``inn``
     - in
     - differential tap of a chain stage
   * - ``outp``
     - out
     - tap in phase with ``inp``, to the mux legs and enable flops (tap dummy)
   * - ``outn``
     - out
     - complement of ``outp``; nothing in the DLL reads it, so it carries no wire
   * - ``buf``
     - out
     - tap buffer, 40 fF design load (PFD, lock detector, sense flops, divider)
   * - ``vdd``, ``vss``
     - supply
     -

Results
-------

Every figure below is from the ``d2s_duty`` bench (converter on a chain stage, ``benches/d2s_duty.sp``
with ``benches/d2s_section.spice``), schematic, development ``signoff sim`` runs in this worktree.
The bench prints the duty error (``duty_err_ps``, the larger magnitude of the high-time errors of
``outp`` and ``buf`` against the differential input), the mean delay of the rising edge of
``outp`` from the rising differential crossing (``edge_delay_ps``), the slower median 20-80 %
transition of each output and the converter's own supply current (``converter_ua``).

.. list-table::
   :header-rows: 1

   * - point
     - duty error (ps)
     - edge delay (ps)
     - outp / outn / buf edges (ps)
     - current (uA)
   * - tt, 27 C
     - 5.3
     - 280.6
     - 50.5 / 44.9 / 57.6
     - 198.3
   * - tt, -40 C
     - 52.2
     - 267.7
     - 49.1 / 45.2 / 58.0
     - 191.6
   * - tt, 125 C
     - 45.1
     - 309.0
     - 53.5 / 46.1 / 59.5
     - 211.3
   * - ss_hot (125 C)
     - 11.1
     - 369.1
     - 62.3 / 55.1 / 70.0
     - 186.3
   * - ss, 1.71 V, -40 C
     - 216.6
     - 350.6
     - 60.8 / 56.8 / 73.6
     - 171.0
   * - ff_cold (-40 C)
     - 5.2
     - 213.7
     - 42.5 / 38.8 / 47.5
     - 217.9
   * - ff, 1.89 V, 125 C
     - 65.2
     - 266.0
     - 48.2 / 41.2 / 52.1
     - 248.4

Over the ten fixed-seed mismatch samples at tt the rising-edge delay spreads 6.10 ps rms (271.7
to 291.5 ps) and the duty error reaches 31.1 ps at the worst sample (1.9 to 31.1 ps). In this
deck the converter gives output edges at all nine points. The duty error holds 15 ps at the three
sign-off corners but not at either end of the temperature range, and the spread, the worst sample
and the current miss their limits (see Open limits).

Four-leg tap load
-----------------

Since the strobe takes its falling edge from a second pair of muxes (``wiltap_sbuf`` note), every
tap carries four disabled mux legs and four enable-flop clocks, and ``wiltap_tapdummy`` copies
them. With the converter above, the extra 5 um of gate moved ``outp``'s edge at ss_hot from 63.4
to 76.1 ps, over the 65 ps of its row. The ``outp`` inverter is now 4.9/2.1 um, 1.4 times its
former size, and the slicer pfet 3.3 um instead of 3.2 um, which centres the duty of ``outp``
and ``buf`` over the three corners again with the faster ``outp`` edge. At tt the converter then
draws 199.8 uA against 193.9 uA with the new load and the former inverter, about 0.1 mW more
over the seventeen taps.

Development ``signoff sim`` runs of ``d2s_duty`` in this worktree (schematic):

.. list-table::
   :header-rows: 1

   * - point
     - duty error (ps)
     - outp / outn / buf edges (ps)
     - current (uA)
   * - tt
     - 9.4
     - 50.9 / 16.6 / 57.5
     - 199.8
   * - tt, -40 C / 125 C
     - 54.9 / 54.7
     - 49.1 / 54.6 (outp)
     - 193.0 / 217.0
   * - ss_hot
     - 12.7
     - 63.5 / 20.8 / 70.1
     - 188.6
   * - ss, 1.71 V, -40 C
     - 208.4
     - 59.9 (outp)
     - 173.2
   * - ff_cold
     - 13.1
     - 41.4 / 14.9 / 47.4
     - 219.2
   * - ff, 1.89 V, 125 C
     - 103.5
     - 49.1 (outp)
     - 269.2

Over the ten fixed-seed samples at tt the duty error runs from 1.9 to 26.8 ps and the rising-edge
delay spreads 8.73 ps rms. With the new load and the former sizes the same bench read 2.7 and
14.5 ps of duty error at tt and ss_hot, 30.1 ps at the worst sample and 63.4 ps of ``outp`` edge
at tt. An ``outp`` inverter of 4.7/2.0 um left the ss_hot edge at 64.6 ps, too close to its row.

Input load
----------

The chain stage sees the pair's gates and their overlap. At 1 GHz and a 1.40 V common mode, a
small-signal deck of one converter draws the current of 7.6 fF on ``inp`` and 6.6 fF on ``inn``,
against 6.8 fF on each input for the previous converter (gate and neutralisation capacitors). The
difference between the inputs is the Miller load of ``xm2``, whose drain ``o`` carries the gain.

In the ``d2s_duty`` deck at tt (band 2, Vc = 0.9 V) the converter adds this to the delay of the
stage it reads, from the stage's input crossing to its output crossing:

.. list-table::
   :header-rows: 1

   * - converter
     - with (rising / falling, ps)
     - without (rising / falling, ps)
     - added (rising / falling, ps)
   * - previous
     - 202.7 / 202.8
     - 153.5 / 153.6
     - 49.2 / 49.3
   * - present
     - 199.9 / 201.3
     - 154.1 / 149.8
     - 45.8 / 51.5

The load is the same on average, but the stage's falling crossing now comes 1.4 ps later than its
rising one, against 0.1 ps before. A 1 fF gate capacitor on ``inn`` that evens out the inputs
(7.6 and 7.7 fF) left 1.8 ps, so the difference does not come from the input capacitance alone,
and the capacitor is not fitted.

Chain
-----

With the present converter on every tap, the ``delay_line`` bench (chain alone, schematic,
development ``signoff sim`` runs in this worktree, with the bias of this tree) reads band 4 at
0.9 V as 264.9 ps at tt and -40 C and 158.6 ps at tt and 125 C, against 269.2 and 162.8 ps with
the previous converter, so the stages run 1.6 to 2.6 % faster. Band 7 at 0.5 V reaches 205.2 ps at
tt and 125 C (about 208 ps before). At ss, 1.71 V and -40 C the taps now give edges at 31 of the
40 points, against none before. The nine left are at Vc = 0.5 V in bands 1, 3 and 4 and at 0.5
and 0.7 V in bands 5 to 7 (stage delays of 341 to 397 ps), where the stages swing least and the
converter gives no edge. At ss_hot the bench reads every point.

Current
-------

At tt the converter draws 198.3 uA in the ``d2s_duty`` deck, against 203.5 uA for the previous
converter in the same deck. A deck with each group on its own supply reads:

.. list-table::
   :header-rows: 1

   * - group
     - current at tt (uA)
   * - pair, mirror and resistors
     - 42.8
   * - slicer
     - 9.6
   * - gain inverter
     - 11.2
   * - ``outp`` inverter
     - 31.9
   * - ``outn`` inverter
     - 14.9
   * - tap buffer
     - 88.0

The tap buffer and the two output inverters, which charge about 62 fF of load at 800 MHz between
them, take two thirds of the current.

Nothing in the DLL reads ``outn``, but the chain and the benches had carried the 8 fF wire
estimate of a net between blocks on it. A net with no receiver has no wire, so the estimate is
gone from ``wiltap_chain``, the delay section, the lock-window deck and the converter's own
deck. In the ``d2s_duty`` deck at tt the converter then draws 186.2 uA instead of 198.2 uA
(development run on the integrated tree, schematic), about 0.37 mW over the seventeen taps,
which the power row at tt needed once the PFD's timer had added 0.26 mW.

Mismatch
--------

A probe deck of 40 instances each at tt reads these spreads from the kit's mismatch model:

=====================================================  ===========
device                                                 sigma
=====================================================  ===========
nfet w=1 l=0.15, gate-source voltage at 10 uA          17 to 23 mV
nfet w=3 l=0.3, gate-source voltage at 10 uA           4.0 to 5.0 mV
nfet w=2 l=0.5, gate-source voltage at 10 uA           4.0 mV
pfet w=1 l=0.15, source-gate voltage at 10 uA          9.5 to 12.5 mV
inverter 0.84/0.42 l=0.15, switching point             30 to 31 mV
inverter 0.84/0.42 l=0.3, switching point              12 to 15 mV
inverter 2.52/0.84 l=0.15, switching point             13 mV
=====================================================  ===========

A 10 mV offset placed in turn at one gate of an earlier sizing moved the rising edge of ``outp``
and its duty as follows, so the mirror and the slicer, not the input pair, set the spread:

.. list-table::
   :header-rows: 1

   * - offset at
     - edge (ps)
     - duty (ps)
   * - input pair
     - -3.3
     - +5.8
   * - mirror output pfet
     - -3.8
     - +10.1
   * - slicer
     - +3.6
     - -6.8
   * - gain inverter
     - -0.9
     - +1.6
   * - ``outp`` inverter
     - +0.7
     - -1.4

Both follow from the slope of ``o`` at the slicer, about 3 to 6 mV/ps. The pair's output can only
move as fast as the tap crosses the pair's linear range (about ±0.25 V at 3.6 mV/ps), and the
devices on ``o`` add up to an estimated 15 fF, so a larger swing or tail current gave little.

Open limits
-----------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - best figure
   * - ``d2s_edge_spread``
     - 3 ps rms
     - 4.83 ps (tail at 55 uA, 202 uA in all); 6.10 ps as built
   * - ``d2s_duty_mismatch``
     - 15 ps at the worst of ten
     - 31.1 ps
   * - ``d2s_duty_temperature``
     - 15 ps
     - 216.6 ps at ss, -40 C; 45.1 to 65.2 ps at the other ends
   * - converter current
     - 120 uA at tt
     - 198.3 uA

Attempts, each over the ten samples at tt unless a point is named:

- An nfet pair on three pfet and nfet mirrors giving a rail-to-rail output (symmetric OTA, output
  mirrors 3:1): 37.2 ps rms of delay spread, 136 ps at the worst sample. The mirrors turn off
  between crossings and each edge waits on a subthreshold tail, whose current follows the mismatch
  exponentially.
- A cascoded resistor-loaded pair, ac coupled to two slicers biased from a replica: 26.3 ps rms,
  142 ps at the worst sample. Its slicer inputs move at only 2 to 4 mV/ps, so the slicers' 30 mV
  offsets still dominate.
- The present mirror load with a minimum slicer: 7.1 ps rms, 52.6 ps at the worst sample. A slicer
  of 2.52/0.84 gave 5.65 ps and 42.1 ps, a tail of 55 uA with a 31 kohm resistor 4.83 ps and
  57.4 ps at 202 uA, and the pair at w=2 l=0.5 (for the input load) 5.86 ps and 35.5 ps.
- For the temperature ends: an nfet current-source tail from a resistor and diode moved ss at
  -40 C to 225 ps and ff at 125 C to 199 ps. A slicer with a long weak nfet, whose switching point
  follows the mirror diode within 54 mV from -40 to 125 C in a dc deck, gave 118 to 265 ps over tt
  and its temperature ends and no edges at ss and -40 C, because its falling edge became slow. Trimming the slicer ratio or the mirror width moves all
  points together (ss at -40 C from 153 to 318 ps).

The duty drift with temperature comes from ``a1`` moving against the slicer's switching point:
``a1`` follows the pfet threshold (0.79, 0.90 and 1.07 V at -40, 27 and 125 C for the diode at
20 uA), the slicer's switching point only half as much.

What failed in the previous converter
-------------------------------------

The previous converter coupled each side of the pair through a capacitor onto its own minimum
inverter, restored to the switching point of a replica inverter. Each slicer decided one side
against that threshold, about 46 mV rms away from its own, on an input moving at 1 to 2 mV/ps, so
each edge moved about 35 ps rms and the duty error reached 167 ps at the worst of ten samples.
The pair's tail was biased from the same replica node, 0.82 V at ss, 1.71 V and -40 C, which left
the pair 0.18 V of swing, and no output edge followed. The replica and the ac-coupled inverters sat
at their switching points and drew most of the 117 uA that the converter took with its inputs
still. The present converter keeps the decision on one node driven by the difference of the pair
currents, has no replica, and its resistor tail keeps the pair switching at ss and -40 C.

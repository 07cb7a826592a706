Supply sensitivity of the delay line
====================================

What was seen
-------------

The row ``wiltap:spec:supply_sensitivity`` takes the change of the delay from the reference to tap
16 for a 20 mV step of vdd, read 6 ns into the step, at the Vc of lock in the band of lock. Its
limit is 1.5 ps/mV. ``signoff sim`` of ``delay_line`` at 729d624 (schematic) gave 3.09, 3.24 and
2.18 ps/mV at tt, ss_hot and ff_cold. Operating points of ``wiltap_rbias`` at vdd and vdd + 20 mV
put the tail current only 0.5 to 0.6 % higher, which does not account for the stages' share of the
figure.

Deck
----

The figures below come from development runs on the schematic, in a copy of the tree, with the
project's ``[spice]`` options, at tt unless a corner is named. None of them is a signoff run.

The deck holds ``wiltap_inbuf``, ``wiltap_rbias``, seven ``wiltap_dcell`` stages (the last only
loads the sixth), a ``wiltap_d2s`` converter and a ``wiltap_tapdummy`` on taps 0 to 5, and the
wire loads of ``wiltap_chain``. Band 4 is selected and Vc is held at 0.808 V, where the stage is
233 ps. The stages, the bias, the input buffer and the tap converters each have a supply of their
own. The chosen supplies step by 20 mV at 10 ns (0.1 ns ramp). The wavefront launched by the
reference edge at 15.23 ns is read, which puts the taps 5.2 to 7 ns into the step, and the same
wavefront of an unstepped run of the same deck is the reference. The figure for tap 16 is the change
of the delay from the reference to tap 0 plus sixteen times the change of the mean gap from tap 1
to tap 5, divided by 20 mV. With every block stepped it gives 2.78 ps/mV, against 3.09 ps/mV from
the full chain in the bench.

Cause
-----

The step response of the bias is two to three times its static response. Six nanoseconds into
the step vbn is 2.3 mV higher and vdd - vbp 3.6 mV higher, against 0.8 and 1.5 mV in operating
points of ``wiltap_rbias`` at 1.80 and 1.82 V. The stage is 2.5 ps faster, against 1.2 ps when the
deck is started from the operating point at each supply.

The cause is the gate node ``pb`` of the core's pmos mirror. It carries the gates of the fourteen
fixed-share mirrors and of the temperature-share mirror (about 1.6 pF, estimated from the gate
area), which are referred to vdd, and also the drain of the eight-finger core nfet and the mirror
overlaps to vbn, which are referred to vss. A fast step of vdd divides across the two, so ``pb``
followed the 20 mV step by only 18.4 mV, and every core mirror conducted with 1.6 mV more gate
drive. The single 8 uA diode of the core restores the node over tens of nanoseconds (1.2 mV of the
error was left 19 ns after the step), so the fixed share, two thirds of the tail current, stays
high through the whole read. The replica then sets a larger vdd - vbp for the larger current, and
the stages follow both.

The blocks were separated in the same deck:

.. list-table::
   :header-rows: 1

   * - case
     - stage gap change
     - reference to tap 0 change
     - tap 16
   * - every block stepped
     - -2.53 ps
     - -15.06 ps
     - 2.78 ps/mV
   * - stages and bias stepped
     - -2.57 ps
     - -3.15 ps
     - 2.22 ps/mV
   * - tap converters stepped
     - +0.08 ps
     - -10.79 ps
     - 0.47 ps/mV
   * - input buffer stepped
     - -0.04 ps
     - -1.16 ps
     - 0.09 ps/mV
   * - every block stepped, vbn held
     - -0.32 ps
     - -12.40 ps
     - 0.87 ps/mV
   * - every block stepped, vdd - vbp held
     - -1.75 ps
     - -14.37 ps
     - 2.11 ps/mV
   * - every block stepped, vbn and vdd - vbp held
     - -0.26 ps
     - -12.36 ps
     - 0.82 ps/mV
   * - every block stepped, ``pb`` tied to vdd by an ideal 100 pF
     - -0.91 ps
     - -13.10 ps
     - 1.38 ps/mV

A held bias means an ideal source at the value of the unstepped run, which is 0.8917 V for vbn
and 0.7951 V under vdd for vbp. Such a case is compared with an unstepped run that holds the same
node.

The bias accounts for about 39 ps of the 56 ps, and ``pb`` for about 28 ps of that. The rest of
the bias share is the static rise of the tail current through channel-length modulation. In
operating points at 1.80 and 1.82 V the master current rose 0.81 uA, of which 0.39 uA came from
the control mirror (its output sits 0.91 V under vdd, its diode 0.54 V) and most of the rest from
the fixed and temperature shares. The tap converters are the largest share outside the bias, at
10.8 ps. Their tail is biased from ``vm``, an inverter threshold that follows vdd, and their
slicers and output inverters are CMOS on vdd. The stages themselves, with both bias nodes held,
give 0.26 ps a stage.

Attempts
--------

Every attempt changes ``wiltap_rbias`` only and was measured in the deck above, every block
stepped, against an unstepped run of the same attempt.

.. list-table::
   :header-rows: 1

   * - attempt
     - change in ``wiltap_rbias``
     - stage, unstepped
     - tap 16
   * - none
     - cell at 729d624
     - 233.1 ps
     - 2.78 ps/mV
   * - 1
     - ``cap_mim_m3_1`` from ``pb`` to vdd, 32 by 32 um, m = 2 (about 4 pF)
     - 233.1 ps
     - 1.80 ps/mV
   * - 2
     - the fixed-share and temperature-share mirrors (``xp3``, ``xp4``) take their gate from ``pf``,
       fed from ``pb`` through a 0.35 by 60 um ``res_high_po`` and held to vdd by a 20 by 20 um
       ``cap_mim_m3_1``
     - 233.1 ps
     - 1.59 ps/mV
   * - 3
     - attempt 1, and the control mirror cascoded (``x3c``, ``x4c``, the size of ``x3``, gates on vbp)
     - 240.0 ps
     - 1.53 ps/mV
   * - 4
     - attempt 2, and the same cascodes
     - 240.0 ps
     - 1.31 ps/mV
   * - 5
     - attempt 4, with the output side of the control mirror (``x4``, ``x4c``) 14.2 um wide
     - 232.2 ps
     - 1.31 ps/mV

Attempt 1 removes about two thirds of what the ideal 100 pF removed. Attempt 2 moves the share
mirrors' gates off ``pb`` onto ``pf``, whose capacitance is nearly all to vdd, and the resistor
passes little of the core's error to ``pf`` within the read. The resistor's body terminal is on
vdd, so it must be drawn over an n-well tied to vdd. The cascodes hold both sides of the control
mirror at the same drain voltage, about 0.2 V under vdd, which removes its channel-length
modulation. They also remove the 1.18 gain that the uncascoded mirror had from
its output sitting lower than its diode, so the stage slowed 3 % to 240 ps at 0.808 V. Attempt 5
restores that gain by width.

``signoff sim`` of ``delay_line`` at tt with attempt 5, in the copy of the tree (schematic, 43
minutes of wall time), against the run at 729d624:

.. list-table::
   :header-rows: 1

   * - figure
     - attempt 5
     - 729d624
   * - supply sensitivity at tap 16
     - 2.09 ps/mV
     - 3.09 ps/mV
   * - target margin (band)
     - 39.4 ps (5)
     - 35.8 ps (4)
   * - band overlap
     - 64.2 ps
     - 56.0 ps
   * - harmonic clearance
     - 3.3 ps
     - 6.4 ps
   * - adjacent preset ratio
     - 1.070
     - 1.072
   * - slope of the target band, least and most
     - 92 and 131 ps/V
     - 81 and 118 ps/V
   * - Vc of lock in band 4
     - 0.803 V
     - 0.808 V
   * - tap skew at the point nearest lock
     - 2.9 ps
     - 1.6 ps
   * - ``settle_diff_ps``
     - 6.0 ps
     - 2.4 to 5.7 ps over the three corners

The row is not met. The bench gives 2.09 ps/mV where the deck gives 1.31 ps/mV. The chain-alone
delay-line bench later showed two parts of such a difference (the delay-line sweep note): the old
sweep read each point before it had settled from its step of Vc, and a read before and after the
supply step from rest carries the tap 0 converter's own drift, about 0.13 ps/mV at tt and 0.5 ps/mV
at ss_hot, which the bench now takes out with a twin run without the step. It is not the step of
Vc that precedes each point in the bench. The
deck with Vc stepped from 0.7 to 0.9 V 7 ns before the supply step, read before and at the end of
the step in one run as the bench reads it, gave 1.37 ps/mV with attempt 5 and 2.79 ps/mV with the
cell at 729d624. The deck has seven stages on vbn and vbp where the chain has eighteen, and its
tap 0 carries a tap dummy in place of the loop's loads. The other rows of the bench still pass at
tt, with less harmonic clearance.

The same deck at ss_hot (band 4, Vc at 0.853 V) gave 3.21 ps/mV with the cell at 729d624 and 1.86
ps/mV with attempt 5, whose stage there is 227.2 ps against 234.0 ps. The wider output side of
the control mirror restores the stage delay at tt but leaves the stage about 3 % faster at ss_hot.
At ff_cold (band 7, Vc at 0.703 V) the deck gave 2.35 ps/mV with the cell at 729d624 and 1.02
ps/mV with attempt 5, whose stage there is 237.6 ps against 234.2 ps.

Attempt 6, the swing-referenced bias
------------------------------------

The bias redesigned for design review G1 (``doc/notes/wiltap_rbias.rst``) has no core gate
``pb``. Its fixed share is the vsg of a load-like pfet across a ``res_high_po``, both hung from
vdd, and it reaches the master through the same pmos mirror as the control share, a diode node
of one tail current. That mirror was also lengthened from l = 0.5 um to 1 um, which cut the rise
of the tail current in an operating point from 0.76 % to 0.42 % for 20 mV at tt.

``signoff sim`` of ``delay_line`` with this cell (development runs in this worktree, schematic,
the chain alone with its twin supply runs):

.. list-table::
   :header-rows: 1

   * - run
     - band and Vc of lock
     - tap 16
   * - tt
     - 3 at 0.900 V
     - 1.47 ps/mV
   * - tt, -40 C
     - 4 at 0.980 V
     - 2.16 ps/mV
   * - tt, 125 C
     - 1 at 0.781 V
     - 1.31 ps/mV
   * - ff_cold
     - 7 at 0.707 V
     - 1.25 ps/mV
   * - ff, 125 C
     - 3 at 0.800 V
     - 1.26 ps/mV
   * - ss_hot
     - no figure
     - not run

The row is met at tt and ff_cold, at both ends of ff and at the hot end of tt. The cold end of tt
is the worst point measured. At ss_hot the run reads no figure, because two points of band 7 lose
their tap edges (``doc/notes/delay_line_sweep.rst``) and the bench then runs no supply step, and
at ss and -40 C no tap converter gives edges. The row itself runs at the corners only, and a
figure at ss_hot needs a tap converter that reads band 7 there.

Open points
-----------

The tap converters (about 0.5 ps/mV) and the stages themselves (about 0.2 ps/mV over sixteen
stages) are left as they are, so no change to the bias alone can bring the figure below about
0.8 ps/mV at tt in the deck. The resistor in attempt 5 gives ``pf`` a time constant of about
130 ns (61 kohm and about 2.2 pF, estimated), which lengthens the start-up of the fixed share.
The start-up, the loop and the ``delay_line`` bench at ss_hot and ff_cold were not run with this
bias.

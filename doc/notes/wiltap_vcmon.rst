wiltap_vcmon
============

Two comparators flag Vc below 0.5 V (``vc_low``) and above 1.3 V (``vc_high``). Each is a
five-transistor pair with a second stage at the load's current density and an inverter. The
low one has an lvt pmos pair for its input near 0.47 V, the high one an lvt nmos pair for its
input near 1.3 to 1.45 V. Both sweeps of the ``vcmon_trip`` bench (Vc up and down) read no
hysteresis.

Thresholds
----------

``vc_high`` must trip between 1.3 V and vdd - 0.4 V. At ss_hot (1.71 V) that window is 10 mV
wide, so the reference is a plain fraction of vdd with no other reference to spread it: 29 of
38 equal ``res_high_po`` units, 1.305 V at ss_hot. Equal units keep the end resistance of the
resistors out of the ratio. A single long resistor in place of the 29 lower units put the tap at
1.267 V at ss_hot in a development deck.

``vc_low`` must trip between 0.45 and 0.5 V at every corner. A fraction of vdd alone would need
0.2639 of vdd within 0.07 %, since vdd moves by 10 % between ss_hot and ff_cold. The tap is a
weighted sum of vdd and the node below a pfet diode from vdd, which rises from ff_cold to ss_hot
while vdd falls. The three weighting resistors were chosen on a grid of development decks for the
smallest spread over the three corners.

Trip points from ``signoff sim`` of ``vcmon_trip`` at each corner on this tree (schematic):

========  ===========  ============  ==================
corner    vc_low (V)   vc_high (V)   vdd - vc_high (V)
========  ===========  ============  ==================
tt        0.4703       1.3733        0.4267
ss_hot    0.4693       1.3048        0.4053
ff_cold   0.4853       1.4423        0.4478
========  ===========  ============  ==================

The high trip at ss_hot has 4.8 mV of margin to 1.3 V and 5.3 mV to the headroom limit. The
comparators' systematic offset is under 0.5 mV. Mismatch is not simulated for this block, and
the pair offset of a sample can exceed 5 mV, so the ss_hot window is not held over mismatch.

First version
-------------

The first version tapped one 18-unit divider at 5/18 and 13/18 of vdd, which puts ``vc_high`` at
1.235 V at ss_hot, under the 1.3 V top of the control range (review of the first landing, F7). A
loop locked near 1.25 V there would read out of range at every start. The fix is the split
reference above.

At the process-temperature extremes
-----------------------------------

The weighted low reference holds only where the corners pair the supply with temperature. The
diode drop is set mostly by temperature, so at ss_hot a low vdd comes with a small drop and at
ff_cold a high vdd with a large one, and the two terms cancel. At ss at -40 °C (1.71 V, large
drop) and at ff at 125 °C (1.89 V, small drop) they add, and the low trip leaves its window.
The high trip, a plain fraction of vdd, holds at both.

Trip points from ``signoff sim`` of ``vcmon_trip`` at e775117 (schematic):

=============  ===========  ============  ==================
point          vc_low (V)   vc_high (V)   vdd - vc_high (V)
=============  ===========  ============  ==================
ss at -40 °C   0.4043       1.3048        0.4053
ff at 125 °C   0.5480       1.4422        0.4478
=============  ===========  ============  ==================

The same figures were read before the bias rework, since the monitor has its own bias. A cure
needs a low reference that is flat in temperature as well as supply (a reference from a
PTAT and a CTAT term, or a fraction of a regulated supply), and is not built. The rows
``vcmon_low_trip_ss_cold`` and ``vcmon_low_trip_ff_hot`` stand pending with these figures.

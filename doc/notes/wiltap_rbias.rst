Bias
====

``wiltap_rbias`` turns Vc into the tail current of every stage and sets vbp from a replica
half-cell, so that the loads hold the swing at any current. The tail master is fed by three
shares, each mirrored into it by a pmos:

.. list-table::
   :header-rows: 1

   * - share
     - source
     - per tail at Vc = 0.9 V (tt, ss_hot, ff_cold)
   * - fixed
     - self-biased core (1:8 nfet pair over a ``res_high_po``), 14 core currents
     - 36.6, 39.0, 36.9 uA
   * - temperature
     - one core current into a resistor gives a gate voltage near Vt on a degenerated nfet
     - about 2.5, 16 and 0.2 uA at 0.5 V
   * - control
     - Vc on a degenerated lvt nfet
     - the rest, about 16, 13 and 19 uA

The table comes from operating points of ``wiltap_rbias`` alone with Vc held by a source (the
development version with a 10.2 um control degeneration; the cell in the tree uses 8.5 um, which
adds about 2 uA a tail at 0.9 V). The figures of the chain are in
``doc/notes/delay_line_sweep.rst``.

Fixed share from a reference
----------------------------

The first cut took the fixed share through a 67-square ``res_high_po`` from vdd to the master.
That share followed vdd, and it was 32 uA at ss_hot against 50 uA at ff_cold (res high against
low, and vdd), so one band moved 1.88:1 between those corners. The share now comes from a
self-biased core that does not see vdd except through the channel-length modulation of its
l = 2 mirror. In operating points of a development version of the cell the replica's tail
current moved 2.5 % for 100 mV of vdd at tt (the tails' own channel-length modulation included),
where the resistor share gave about
2 ps per mV at tap 16 in the review's check.

The core has a zero-current state. Two long pfets in series pull a start-up node high while the
core is off, and an nfet from pb to nb then starts it. Once nb is up (0.56 to 0.63 V over the
corners) a wide lvt nfet holds the node at vss, and the start-up nfet carries under 1 fA. A
standard nfet there left 0.8 uA flowing into the core at tt, which moved the core current by
about a quarter; a single l = 20 pfet pull-up stops the run at ss with a model parameter error.

Supply sensitivity
------------------

The delay-line bench steps vdd by 20 mV at every point of the band of lock. Tap 16 moves 3.09,
3.24 and 2.18 ps per mV earlier at tt, ss_hot and ff_cold at the Vc of lock (``signoff sim`` of
``delay_line``, schematic), over the budget of 1.5 ps/mV. At ss_hot and 0.9 V the sixteen stages
gave -44.3 ps of the -64 ps and the path from the reference to tap 0 (input buffer, stage 0 and
tap converter) -19.8 ps. The tail current alone moves 0.7 % for the step in an operating point of
this cell, which accounts for about a third of the stages' share. A development run of the chain
with the tap converters and the tap loads on a supply of their own still moved the stage 1.4 %,
so at first the rest was put down to the delay cell. The fixed share no longer follows vdd in an
operating point, but the figure is not met.

A fast step reaches the stages mostly through the core's mirror gate ``pb``. It follows a 20 mV
step by only 18.4 mV, because part of its capacitance is referred to vss, and the core restores it
over tens of nanoseconds, so the fixed share stays high through the read. The cause, the shares
of the other blocks and five attempts are in ``doc/notes/supply_sensitivity.rst``. The best of
them, a low-passed gate for the share mirrors and a cascoded control mirror, gave 2.09 ps/mV at tt
in a development run and is not in the cell.

Temperature share
-----------------

With the fixed share held, a band at ss_hot was still about 1.4 times slower than at ff_cold at
nearly equal current (band 0 at 0.9 V: 202.9 ps at 59.5 uA a tail against 142.6 ps at 61 uA, in
chain runs with the core alone), from the slow pair at 125 C and the MIM loads at cap high. The core alone cannot
correct it, because its current follows 1/R and the resistor corner goes the same way as the
devices. The temperature share applies a voltage proportional to absolute temperature, taken
from one core current over 75 squares and so independent of the resistor corner, to the gate of a
degenerated nfet near its threshold. It conducts about 16 uA a tail at ss_hot and almost nothing
at ff_cold, which brings the same band at Vc = 0.5 V within about 10 % of each other at the two
corners in the chain runs.

Bias pole and decoupling
------------------------

The tail gates of the 18 stages, the replica and the master (about 1.2 pF) are the decoupling of
vbn; no capacitor is added. The pole is set by the gm of the master, which is three tail copies
carrying three tail currents. In a development run of the chain alone at ss_hot (band 0, Vc held
by a source and stepped from 1.3 to 1.1 V) the stage delay reached 65 % of the step after 2.5 ns,
92 % after 5 ns and 99 % after 7.5 ns, a time constant of about 1.2 ns. With a 0.4 pF MIM on vbn,
a 0.3 pF MIM from vbp to vdd and a 4.5:1 control mirror the same step took about 2.8 ns, because
the control mirror's gate node added a second pole; the mirror is now one to one with three times
the branch current. The 1.2 ns pole sits well inside the budget of about 3.4 ns that the loop's
three periods of latency allow.

vbp has no added capacitor either: the replica's diodes hold it with the gates of the 36 loads
(about 0.2 pF) at well under 1 ns, and a capacitor to vss there would make vbp lag a supply step.

The pump keeps its local mirror (``xpb_*``): without it vbn would carry the 1.6 pF of down-source
gates and their switching kicks, and the pole would be about twice as long. The 45 um2 gate that
the pump hung on vbn (``xvbn_cap``) is removed. It had covered a lost edge at the slowest tt point
of the first sweep, which was a settling failure of the sweep itself
(``doc/notes/sweep_against_loop.rst``), and it lengthened the pole.

Pump current
------------

The pump mirrors one tail current, so its current now follows the new shares: about 1.6 times
the first cut's at ss_hot and 0.9 times at ff_cold, at equal Vc. The loop gain therefore rises at
ss_hot, where the tuning slope is smallest, and the slope at ff_cold is 1.7 to 2 times the first
cut's, so the gain there rises too.

In ``signoff sim`` of ``loop`` with this bias (schematic, the pump of the same tree) the loop
settled at tt and ss_hot with 6.1 and 2.2 ps of error and locked. At ff_cold, about 440 ps early
at the start, the error rang to +65 ps before it settled near 3 ps, and with 80 periods before
the step the window was not yet steady. Power at tt was 14.41 mW against the 15 mW row.

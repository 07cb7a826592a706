Delay cell
==========

Each ``wiltap_dcell`` is two symmetric-load halves in series, and the first half has a split tail
with a source network. The notes below record why the plain one-pair stage was dropped and what
the kit did to the loads and the band capacitors. All figures are from schematic runs of chains
driven at 800 MHz.

One pair per stage
------------------

A stage of one pair has one pole, so at D = 3T/16 it must give 67.5 degrees of phase at the
reference. At that phase its gain at dc is about 2.6 times its gain at 800 MHz, and a duty error or
a differential offset grows from stage to stage. In a nine-stage chain at D = 190 ps a 10 ps duty
error at the input had grown to 156 ps at the last tap, and above about 220 ps the taps lost their
crossings after six stages. The delay of a one-pole stage also approaches T/4 = 312.5 ps only
asymptotically, so near 234 ps it hardly follows the current: a 36% larger tail current shortened
D by 7%.

Each cell is therefore two halves of about 34 degrees each. The delay then follows the tail current
and the band load nearly in proportion, and the taps keep most of the static swing.

Duty errors
-----------

Two plain halves still amplified a duty error by 1.1 to 1.3 a cell, which is 4 to 60 over 16 cells.
The first half now has a tail split in two with a MIM capacitor and a ``res_high_po`` resistor
between the sources. The capacitor passes the differential current at 800 MHz, and at dc the
resistor degenerates the pair, so the differential gain of the cell at dc is below one and a duty
error decays along the chain. A 10 ps duty error at the input of the chain is gone after four
cells.

The network also stores charge, and the chain must settle after a start. With 100 fF and 50 kohm
the duty error travelled along the chain as a slow ripple and needed 20 to 30 ns, longest at
ss_hot, and delays read before that were wrong by up to 100 ps. With 53 fF and 25 kohm the chain
settled within 10 ns at every corner in a development run. The cell in the tree is the first cut
taken into the first closed loop and still has 100 fF and 50 kohm, so its benches let the
reference run 25 ns before the loop is armed.

Loads
-----

The threshold of ``pfet_01v8`` rises steeply with length. At 110 uA through a pair of replica
diodes the low level fell from 0.93 V at L = 0.15 um to 0.70 V at L = 0.25 um, so loads of the
standard pfet at twice the minimum length cannot hold the swing. The loads are
``pfet_01v8_lvt`` at L = 0.35 um, the shortest length of that device.

Band capacitors
---------------

The smallest ``cap_mim_m3_1`` of the layout generator is 2 um square, about 9.2 fF, which moves the
delay of a cell by 40 to 70 ps depending on the node. The band capacitors are therefore drawn
under 2 um, which the MIM width rule (capm.1, 1 um) allows. The delay is not additive in the band
loads, and per femtofarad a capacitor on the middle nodes moved the delay about 2.5 times as much
as one on the tap nodes in the first cut's ff_cold sweep, so the weights are set from the
simulated delays and not from their sum.

The first cut's weights (3.4 fF on the tap nodes for band bit 0, 4.2 and 10.1 fF on the middle
nodes for bits 1 and 2) added 7.3, 23.3 and 59.5 ps at ff_cold and 0.9 V, so bit 0 was too light,
bit 2 too heavy, and the step from band 3 to band 4 (1.18) was over the 1.15 of design review R3.
The second cut (3.6, 2.7 and 5.1 fF) was sized for the bias with a temperature share, which
pulled ss_hot and ff_cold together.

The swing-referenced bias (``doc/notes/wiltap_rbias.rst``) leaves the process spread in the
chain, so the bands must span more. The cell now has 1.25 um (bit 0, tap nodes), 1.36 um and
1.95 um squares (bits 1 and 2, middle nodes), about 3.9, 4.6 and 8.9 fF at tt. At tt and 0.9 V
they add 16.0, 36.8 and 67.3 ps to band 0's 181.0 ps, close to 1:2:4, so adjacent presets differ by
3.5 to 10.5 % (``signoff sim`` of ``delay_line`` at tt, development run in this worktree,
schematic). A bit 2 of 1.83 um added no more than bits 0 and 1 together, and band 3 then read
312.35 ps against 311.40 ps for band 4 at ss_hot, out of code order. Small MIM squares move more
over the corners than large ones: a 1 um square is 2.65 fF at tt, 3.46 fF at ss_hot and 1.98 fF
at ff_cold.

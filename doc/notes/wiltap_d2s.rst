wiltap_d2s
==========

Inputs on pfet gates
--------------------

A latch with its pfets gated by the tap and cross-coupled nfets needs no bias current, but the
kit's ``pfet_01v8`` at w=1, l=0.15 has a threshold near 0.75 V (higher at ff_cold). With the tap low
at 1.1 V the pfet sees 0.6 to 0.8 V and carries 2.7 uA/um at ss_hot against 290 uA/um in the
nfet that holds the node, so the latch never flips. The taps go on nfet gates instead.

The floor of an nfet pair
-------------------------

A source-coupled pair on the taps cannot pull its drains below the tail node, and the tail follows
the higher input at about 0.8 to 0.9 V. Its outputs therefore never reach a CMOS switching point, and
the signal is level shifted through a capacitor onto inverters biased at their own switching point.

Slicing each side alone
-----------------------

The first working version coupled each tap straight onto its own slicer inverter. With ideal
complementary ramps the duty stayed within 5 ps, but a stand-in of two symmetric-load stages drove it
to 42 ps at tt. The rising and falling tap edges have different shapes, so the two tap signals cross
10 to 24 ps away from the moment each one passes its own mean, and a slicer that compares one side
with a fixed threshold inherits that offset on both edges. The taps now go through a differential
pair first, and only its outputs are sliced single-ended.

Common mode bump at the pair outputs
------------------------------------

The tail node of the pair drops by about half the tap swing at every crossing. The charge for that
drop is drawn through the pair from both outputs, which bump together at the crossing, and the
single-ended slicers turn the bump into 10 to 30 ps of duty error that moves with the tap shape. A
resistor tail made this worse, because the tail current then follows the crossing level. A long
current-source tail and a 2 fF capacitor from each input to each pair output cancel most of it.
Stand-in and ramp results then agree within about 3 ps at tt and within 10 ps at ss_hot and
ff_cold. Capacitors from the inputs to the tail node instead made the error larger.

Threshold of a dc coupled slicer
--------------------------------

A version with current-source loads and a resistive common mode tap, which held the pair outputs at
the switching point of a replica of the tail and loads, put them within 15 mV of the slicer
threshold. The slicer gain turned that residue into a duty spread of about 20 ps between ss_hot
and ff_cold, so the slicers are ac coupled and restored to a replica of the slicer itself.

Mismatch
--------

The slicers and their replica are minimum-size devices on a 0.4 V swing. Ten fixed-seed samples of
the kit's mismatch model at tt (lo 0.95 V, 140 ps edges) give 11 ps rms on the delay to outp and
34 ps rms on its duty. Meeting the strobe spacing and duty rows over mismatch needs larger slicer
and replica devices or a larger slicer swing, at a cost in current that this version does not have.

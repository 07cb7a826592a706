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

The ``d2s_duty`` bench drives the converter from a chain stage (inbuf, a driver stage, the stage
under test and the next stage as its load, each tap with its own converter, wire and
``wiltap_tapdummy``) and reads the high time of ``outp`` and ``buf`` against the zero crossings of
the differential tap, so the stage's own duty error is not charged to the converter. Without
mismatch the converter adds 4.7 ps at tt, 10.1 ps at ss_hot and 5.3 ps at ff_cold. Over ten
fixed-seed samples of the kit's mismatch model at tt it adds 4.5 to 167 ps, 70 ps rms on
``outp``, against 15 ps at the worst sample (``signoff sim`` of the bench on this tree,
schematic). This version does not meet that, and the row stays open. An earlier stand-in driven
by ramps had given 34 ps rms.

A probe deck of 40 instances each at tt reads these spreads from the kit's mismatch model:

=============================================  ==================
device                                         sigma
=============================================  ==================
nfet w=1 l=0.15, gate-source voltage at 14 uA  18.4 mV
inverter 0.84/0.42 l=0.15, switching point     33 mV
inverter 1.68/0.84 l=0.3, switching point      6.8 mV
nfet w=4 l=0.6, gate-source voltage at 14 uA   2.8 mV
=============================================  ==================

The slicers and their replica are minimum inverters, so the slicer and replica differ by about
46 mV rms, while the slicer input moves by only 1 to 2 mV/ps at its crossing. The input pair
alone (about 26 mV rms) would add about 9 ps rms at the 0.36 ps/mV measured below, because the
tap difference crosses zero at only 3.3 mV/ps at tt. Offsets of 10 mV placed in turn at each
input of a development version (input pair w=4 l=0.3, slicers 1.68/0.84 l=0.3) moved the duty by
0.36 ps/mV at the input pair, 0.96 ps/mV at a slicer, 0.17 ps/mV at the gain stage and
0.13 ps/mV at the output stage. Meeting 15 ps at the worst of ten samples therefore needs a larger
input pair, which adds load to every tap, and a slicer input several times faster than now, which
costs current.

These development versions were tried in decks of the same bench with ten fixed seeds, and none
is kept:

- an input pair at w=4 l=0.3, a second resistor-loaded pair and slicers at 1.68/0.84 l=0.3: 17 to
  112 ps, 231 uA a converter;
- a self-biased complementary amplifier on the two slicer inputs in place of the slicers: 4 to
  145 ps of duty error without mismatch over four sizings, 480 to 570 ps of delay, and its two
  inputs swinging unequally (0.24 V against 0.39 V); its mismatch was not run;
- a weak cross-coupled pair on the slicer outputs: 1.3 ps/mV at the slicer and 56 ps of duty
  error without mismatch, or a pair that held the outputs when it was as strong as the slicers;
- slicers at l=0.3 in the present circuit: 57 ps without mismatch, and no output edges in five of
  six samples.

The converter draws 203 uA at tt: 28 uA in the pair, 11 uA in the replica, 16 uA in the slicers,
15 uA in the gain stage, 44 uA in the output stages and 87 uA in the tap buffer with its 40 fF. With
17 converters, each 10 uA more costs 0.3 mW of the 15 mW at tt.

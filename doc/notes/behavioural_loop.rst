Behavioural loop
================

``benches/behavioural/loop_behav.sp`` closes wiltap's loop with behavioural blocks, to fix the
sign, the pairing and the gain before the transistor loop. Each of the 17 stages (stage 0 and the
16 between tap 0 and tap 16) is a ramp whose slope sets the delay D = D0 + Kd (Vc - 0.9 V), with
Kd = -75 ps/V and D0 = 234.375 ps plus a sixteenth of the start error. The PFD compares tap 0
(ref) with tap 16 (fb), resets about 100 ps after both are high or when one side has been high for
T/2, and is held in reset until the arm is retimed on tap 1's rising edge (150 ps clock to
output). The pump (500 uA) drives C1 = 10 pF, and R2 = 2 kohm with C2 = 1 pF feeds the chain. Vc
is preset to 0.9 V and released at 20 ns, the step of the time axis is 1 ps, and a phase step of
the reference is applied after 200 periods.

The deck runs three cases in one ``ngspice -b`` call (about 6 minutes) and writes
``loop_behav_early.txt``, ``loop_behav_late.txt`` and ``loop_behav_outside.txt`` into the working
directory. The figures below are read by::

   python3 benches/loopmeasure.py loop_behav_early.txt --names tap0,tap16,vcf \
       --signature-ok 1 --vc vcf --step 251.2e-9 --gain 20e-9 250e-9

Results
-------

The error is the one ``loopmeasure.py`` reports, each tap 16 edge against the tap 0 edge 3T
before it less 3T, so it is the chain's delay error. Settling uses the default band of 2 ps.

.. list-table::
   :header-rows: 1

   * - Case
     - First PFD pulse
     - Periods to 2 ps
     - Decay per period
     - Static error
     - Vc locked
     - Settling after the step
   * - start -250 ps, step +100 ps
     - DN, 352 ps
     - 75
     - 0.0659
     - 0.02 ps
     - 0.692 V
     - 48.7 ns (39 periods)
   * - start +250 ps, step -100 ps
     - UP, 354 ps
     - 75
     - 0.0659
     - 0.02 ps
     - 1.109 V
     - 48.6 ns (39 periods)
   * - start +450 ps, no step
     - DN, 622 ps (timeout)
     - 85
     - 0.0659
     - 0.00 ps
     - 1.276 V
     -

Sign. A late tap 16 gives UP, UP raises Vc and shortens the delay, and every case locks at 3T.

Pairing. The PFD leaves reset D + 157 ps after a tap 0 edge (tap 1, the retiming flop and the
bridges). By that release time the first comparison pairs tap 16 edge k with tap 0 edge k + 3 for
start errors from -625 ps (below that, tap 16 is nearer its 2T partner) to about +415 ps, and the
runs at -250, +250 and +450 ps agree with it. Outside that window the first pulse has the wrong
sign, but the T/2 timeout cuts it at 622 ps and the next pair is right. The +450 ps start lost
about one period to it and locked at 3T.

Gain. The prediction ``g = 16 |Kd| Icp / C1`` is 0.06. In the long run C2 takes its share of the
charge, so the correction is 0.0545 a period, but it reaches tap 16 one to three periods late,
which makes an error decay faster than g. A discrete model with that latency (each stage's delay
taken at its own time, C1 with R2 and C2) predicts a decay of 0.0654 a period, against 0.0659
measured from every start.

Phase step. A step of +100 ps is seen by the PFD as -100 ps for the three periods whose edges are
already in the chain. The correction made in those periods leaves the chain 14.5 ps off, which
then decays at the loop's rate. It is within 5 ps of its final value 32.2 ns after the step and
within 2 ps after 48.6 ns, for either sign of the step.

Modelling traps
---------------

The first PFD was built from XSPICE flops behind ``adc_bridge``. A bridge sees a crossing only at
the next time point, so UP and DN widths are quantized to the time step and the loop has a dead
zone of one step. With a 1 ps step the loop stopped at -0.8 ps or +0.8 ps, whichever side it came
from. The PFD states are now analog nodes, and only the arm goes through a flop, after which the
static error is 0.02 ps.

Analog states with 2 ps time constants react to the tails of soft thresholds. A reset that cleared
once UP fell below 0.05 left UP resting at 0.035, which cut the net pump current by 3.5%, and a
50 mV wide timeout threshold fired at 560 ps instead of 625 ps. The reset is now a latch that clears
only when UP and DN are both below 0.05, the states have a weak bistable term, and the ramp
thresholds are 10 mV wide.

With a 5 ps step the linear interpolation of tap crossings is off by up to 0.3 ps, so the deck
keeps 1 ps.
Random jitter estimate
======================

ngspice has no periodic noise analysis, and its devices are silent in transient. The ``rj``
bench therefore estimates the random jitter of the worst tap and of the strobe from two
simulated parts: the noise of every device, from ``.noise`` at the bias points that the device
passes through in a transition, and the delay sensitivity of every node, from small charge kicks
in a transient. Its figures are estimates and are never given as a simulated random jitter. The
bench is ``benches/rj_bench.py``, and its measurement code is ``benches/rj_measure.py``. It holds
the stretch row ``random_jitter`` (worst tap, 4 ps rms), whose budget is 0.8 ps rms a stage over
15 stages and 1.5 ps in the strobe path, 3.4 ps in all.

Lock point and loop
-------------------

A stage check at the run's own corner and temperature picks the band and Vc of lock, with the
``lor`` bench's code (``doc/notes/wiltap_lor.rst``). The loop gain g = 16 Kd Icp / C1 is taken
there from the stage check's slope at lock, the pump current at Vc (the model bench's pump deck)
and C1 (its filter deck). The loop is modelled as ``e[n+1] = e[n] - g e[n-3]`` once a period, the
PFD seeing tap 16 three periods late. Its tracking H(f) is the share of tap 16's delay noise that
the correction takes out, and the loop bandwidth is where ``|H|`` falls by 3 dB.

Sensitivities
-------------

Both kick decks are built on the delay-line bench's loaded five-stage section at the lock point
(the input buffer, the replica bias, stages 0 to 4 and the converters of taps 0 to 3).

.. list-table:: Kick decks
   :header-rows: 1

   * - deck
     - kicked
     - read
   * - section, 10 ps maximum step
     - stage 1 (``midn``, ``midp``, ``outp``, ``outn``, ``srca``, ``srcb``, ``tail``, 8 kicks a
       node) and, in periods of their own, tap 0's converter (``tail``, ``a1``, ``o``, ``x``,
       ``y``, ``outp``, 6 kicks a node over one 600 ps window)
     - rising and falling crossings of taps 1, 2 and 3 (depths 0, 1 and 2), tap 0's rising
       crossing
   * - strobe, 20 ps maximum step
     - mux A (the leg of tap 0 through its tree to ``out``), the rise interpolator and the strobe
       buffer's set path, 15 nodes, 3 or 4 kicks a node
     - the strobe's rising crossing

The strobe deck carries the strobe path's leaves as they stand at code 0: muxes A and B on
leg 0 of tap 0 with that tap's four enable flops, and muxes C and D on leg 8, which tap 3 feeds
in place of tap 8 (703 ps after tap 0 rather than 625 ps). Their interpolators, the buffer and
the 100 fF capture load follow, with the extracted mux, interpolator and buffer. The enables of
legs 0 and 8 come from logic drivers, and taps 1 and 2 carry neither converter nor dummy.
Nothing on that tap 3 side is in the rising edge.

A kick is a trapezoid of current (2 ps ramps, 6 ps flat) of known charge into one node of a
copy of the cell, 0.1 fC on the stage, the converter, the mux and the interpolator, and 0.15 fC
on the buffer (1 fC on the strobe node). Each period carries one kick a deck. Each deck runs
first as a short kick-free run, whose last settling period sets the kick times. Then one ngspice
session runs the kick-free twin, with every kick source at zero, and the kicked run, the
sources given their charges by ``alter``. The two runs share their breakpoints, which took the
crossings' numerical scatter from 0.1 ps rms to 0.001 ps. A kick's sensitivity is its shift of
the following crossing against the twin, in seconds a coulomb.

The stage's sources and tails keep part of a shift for the next periods. A lone kick on ``outp``
followed by two quiet periods gives that memory at each depth (at tap 3 at tt, -0.14 and -0.04 of
the shift reach the next two rising edges, and +0.10 and +0.02 the falling ones), and the main
series is read with the earlier kicks' memory taken out. The stage's kicks sample the half
cycle before its output crossing evenly (four points 156 ps apart) and densely before its half
circuit's crossing (four points, 50 ps apart), since its sources' and tails' peaks are about
80 ps wide. The other half cycle is the mirror image: a kick on ``midn`` after the falling edge
acts as one on ``midp`` before the rising edge, with the rising and falling edges traded.

A shift of one edge does not stay on that edge down the chain. From the second stage on, the
sum of the rising and falling shifts holds (within 5% at tt), and their difference decays by
the duty share read between taps 2 and 3 (0.77 a stage at tt). A stage's sensitivity at a tap
d stages on is therefore read directly for d up to 2, and beyond that it is the common part plus
the difference times the duty share to the power d - 2. The white part uses the kicked period's
shift. The slow part (flicker and the loop) uses the shift summed over the kicked period and the
next two.

The strobe path takes a lone kick a block (mux ``out``, interpolator ``out``, buffer
``set_pulse_b``) at twice the charge, at the window point nearest the node's crossing, followed
by two quiet periods, for each block's memory and linearity. Tap 0's converter takes one on
``o``. For these blocks the memory scales the kicked period's sensitivity, by the root of one
plus the squared shares for white noise and by one plus the shares for slow noise. Linearity is
checked everywhere with two kick sizes, and the bench prints the worst difference.

Device noise
------------

Every device with a channel node among the kicked nodes is copied, at each of its sample
times, into one noise deck. Each terminal is held at its voltage from the kick-free twin, and
its drain (or first) terminal current is summed into the output by a unity transresistance. A
copy's share of the output noise is therefore its own short-circuit current noise, and ngspice
gives it by generator: the flicker part is the ``1overf`` generators, and the white part is the
rest, taken as its median over 100 kHz to 1 GHz. The configuration's ``[spice]`` options set KLU
for every run, and KLU refuses ``.noise`` ("Noise simulation is not (yet) supported with 'option
KLU'"). Both noise decks therefore add ``.options sparse`` after the header, print ngspice's
option table and fail unless it names the Sparse 1.3 solver. The bench prints the solver of each.

A device between two nodes takes the difference of their sensitivities. A stack node (the mux's
legs and tree, the buffer's set stack and keepers) takes the node its stack drives, so that every
device of the stack counts with that node's whole sensitivity, an upper bound. Mux B, on the
same tap as mux A at an even code, counts as a copy of it, and the interpolator's ``half_b`` as a
copy of ``half_a``. The band switches reach the stage's nodes only through their band
capacitors, whose reactance over the edges is many times the switch's resistance, so they are
left out.

The replica bias modulates every stage at once. Two current steps into vbn and vbp in the
section deck give the stage delay against each, and a ``.noise`` run of the whole chain with
the pump on vbn at its operating point at lock carries, through a noiseless output, the delay
change of one stage from the noise that every ``wiltap_rbias`` device puts on vbn and vbp. The
sensitivities, taken back through the bias, give the stage delay against Vc 7 to 18% above the
stage check's slope (111 against 94 ps/V at tt). That is a check on them, and the bias share
carries that uncertainty.

Sums
----

For a device of white current noise S(t) (A²/Hz, one-sided) at the bias of time t and
sensitivity h(t), one edge's delay variance is the integral of h(t)² S(t) / 2 over the cycle,
flat in its PSD to half the reference rate (2σ²/f_ref). Its flicker noise is taken as one slow
process whose strength follows the bias, so its delay PSD is ``(∫ h(t) √S_f(t, f) dt)²``. The
tests hold both against analytic cases, a charging ramp among them.

Stage k reaches tap i (taken against tap 0, at its converter's output) at depth i - k. The loop
takes H times tap 16's noise off the chain and spreads it as equal stage delays, so tap i loses
i/16 of it. Every stage's devices are taken as stage 1's, uncorrelated from stage to stage, and
the tap's PSD is the sum over stages 1 to 16 of ``|s(i - k) [k ≤ i] - (i/16) H s(16 - k)|²`` with
s each stage device's sensitivity at those depths. The bias is common to all stages, each of which
switches a stage delay after the last, so tap i sees ``|A_i - (i/16) H A_16|²`` times one stage's
bias PSD, with ``A_i`` the sum of ``exp(-jωkD)`` over k = 1 to i. Tap i's converter adds its own
PSD, uncorrected. The strobe path (mux A and B, interpolator, buffer) adds the same PSD to every
tap.

Jitter is the rms of the PSD from the loop bandwidth to half the reference rate (400 MHz).
Below the bandwidth, tap 16 and the bias are tracked. The middle taps keep part of the stages'
slow noise (tap 8 four stages' worth), which stands as a slow wander of the tap spacing and is
not counted as jitter. The worst tap is the one with the largest rms through the strobe path.
``stage_rj_ps`` is one stage as a tap 8 stages on sees it, without the loop, and
``strobe_rj_ps`` is the tap converter and the strobe path. The bench writes the PSDs by device
group at the worst tap and at the strobe to ``phase_noise.csv`` in its run folder (columns
``point``, ``group``, ``offset_hz``, ``psd_s2_per_hz`` and ``phase_noise_dbc_hz``).

Figures
-------

Development runs of ``signoff sim signoff/wiltap.toml rj`` at b8bc3fb, with the mux,
interpolator and buffer extracted and every other block from its schematic. All figures are
estimates, in ps rms from the loop bandwidth to 400 MHz, and the worst tap is tap 15 at every
point.

.. list-table::
   :header-rows: 1

   * - point
     - band, Vc
     - loop bandwidth
     - ``tap_rj_ps``
     - ``stage_rj_ps``
     - ``strobe_rj_ps``
     - bias share
     - stages without the bias
     - CPU
   * - tt
     - 2, 0.687 V
     - 11.4 MHz
     - 5.92
     - 0.48
     - 0.73
     - 5.46
     - 2.15
     - 4.7 min
   * - ss_hot
     - 0, 0.841 V
     - 7.5 MHz
     - 5.47
     - 0.57
     - 1.14
     - 4.66
     - 2.62
     - 4.7 min
   * - ff_cold
     - 7, 0.755 V
     - 24.5 MHz
     - 5.69
     - 0.42
     - 0.52
     - 5.34
     - 1.87
     - 4.9 min
   * - ff, 125 C
     - 2, 0.753 V
     - 16.4 MHz
     - 6.42
     - 0.73
     - 1.11
     - 5.32
     - 3.39
     - 4.9 min
   * - ss, -40 C
     - 1, 0.784 V
     - 7.3 MHz
     - no figure
     -
     -
     -
     -
     - 4.5 min

The worst tap misses the 4 ps stretch row at every point, and the replica bias sets it. Without
the bias, the stages' input pairs, loads and tails give 1.9 to 3.4 ps at tap 15, within the
budget's 3.1 ps except at ff 125 C, and one stage (0.42 to 0.73 ps) is within its 0.8 ps. The
strobe path (0.52 to 1.14 ps) is within its 1.5 ps. The bias share comes mostly from the swing
reference, whose 15 uA branch sets about three quarters of every tail's current
(``doc/notes/wiltap_rbias.rst``). At tt ``xnr`` gives 4.4 ps at tap 15, ``xnf`` 2.1, ``xn1`` 1.2
and ``xrr`` 1.1. Its noise moves all stages together above the loop bandwidth and below the bias
network's pole near 60 MHz, so it grows with the tap index and not with its root. The plot
``doc/plots/phase_noise_tt.png`` (``doc/plots/phase_noise.py`` from the tt run's
``phase_noise.csv``) shows the phase noise by device group at tap 15 and at the strobe.

At ss -40 C the bench stops without a figure. The lone kicks on mux A's and the interpolator's
outputs moved the next strobe rise 4.2 and 3.5 times as far as their own, so the strobe path's
sensitivities can not be read there. The cause was not traced further. The taps are high for
858 ps and low for 392 ps at that point in the kick-free run. The stage and the converter read
normally (linearity 0.7 and 2.3%).

Left out
--------

- The input buffer and stage 0, which every tap and the strobe share before tap 0, the loop's
  own reference point.
- The pump's and the filter's noise (R2, 1.5 kohm, adds about 0.08 ps at tap 15 by hand), and
  the PFD's and lock detector's loads on vbn and vbp, which would lower the bias network's
  bandwidth and so its share.
- The falling strobe edge, the band switches, the converter's tap buffer and ``outn``, and the
  tap noise that converters put back on their stage through their input pairs.
- The spread of a stage's memory beyond the next two periods, and of its duty decay beyond
  what taps 2 and 3 show.

Cost
----

The bench took 4.5 to 4.9 CPU-minutes a point on this machine (AMD EPYC, ``bench_cpu_min``,
ngspice and the script together). At tt the stage check and the pump and filter decks took about
0.3 minute, the section deck 1.5 (120 periods twice, after a pre-run of 9), the strobe deck 2.8
(70 periods twice, after a pre-run of 7) and the two noise decks 0.1. The first short runs at tt
(10 periods from the operating point) put the section deck at 0.4 CPU-seconds and the strobe
deck at 2 CPU-seconds a simulated nanosecond at 5 ps steps. A noise deck of 700 device copies
ran in 4.5 s and held about 1 GB.

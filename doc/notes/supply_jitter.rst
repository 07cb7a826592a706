Supply-ripple jitter
====================

The ``psij`` bench runs the whole DLL on transistors in lock with a sinusoidal ripple on its
supply and reads how far the strobe's rising edges move against a clean reference. It is a
command bench, ``benches/psij_bench.py``, with its deck ``benches/psij.sp`` and its edge and
interval code in ``benches/psij_measure.py``. It gives the figure of the stretch row
``supply_jitter`` (at most 20 ps peak to peak for 10 mV of ripple at 37 MHz) and the ratio that the
architecture's budget holds to at most 1.5 ps/mV from reference to strobe.

Stimulus
--------

"10 mV of ripple" is taken as 10 mV amplitude, 20 mV peak to peak, the stricter of the two
readings. The ripple is a sine source on the supply of ``wiltap_dll``, which feeds every analog
block of the IP: the input buffer, the replica bias, the chain with its tap converters, PFD,
pump, filter, lock detector, Vc monitor, sense flops, divider, one-shot and the whole strobe path.

.. list-table:: Drive and load
   :header-rows: 1

   * - net
     - source
   * - ``vdd`` of ``wiltap_dll``
     - the corner's supply (1.8, 1.71 or 1.89 V) plus 10 mV amplitude at 37 MHz from time zero
   * - ``vddl``
     - the corner's supply, clean; it feeds only the kit buffers that stand in for the logic's
       output drivers
   * - ``ref_in``
     - clean 800 MHz pulse through 50 ohm, 60 ps edges, first edge at 0.2 ns
   * - ``band[2:0]``, ``pfd_arm``, ``preset_en``
     - DC sources through ``sky130_fd_sc_hd__buf_2``: the band of lock, PFD armed, preset off
   * - ``pump_en``
     - low, then high at 12.7 ns (period 10), through ``sky130_fd_sc_hd__buf_2``
   * - ``sela[15:0]``, ``selb[15:0]``, ``strobe_en``
     - code 26 from the start (``sela15`` and ``selb15`` high), the gate opened at period 7,
       through ``sky130_fd_sc_hd__buf_2``
   * - ``strobe``
     - 100 fF capture load

The control lines are static. In lock the logic only holds its state, and the d_cosim wrapper's
locked start deposits code 0, which would read tap 0 alone. Code 26 selects phase 13 on muxes A
and B, which is tap 15, the tap farthest down the chain, and its fall comes from tap 7 through
muxes C and D. Only this code is read, because another code needs a run of its own. The logic's
inputs (``sig[8:0]``, ``early``, ``late``, ``vc_low``, ``vc_high``, ``lor``) are left unloaded,
as the d_cosim bridges leave them in the loop deck. The mux, interpolator and strobe buffer are
simulated as extracted (capacitance only), every other block from its schematic.

Start
-----

The start follows the ``lor`` bench (``doc/notes/wiltap_lor.rst``). A stage check at the run's
own corner and temperature picks the band and the lock Vc, and the deck holds ``vc`` and ``vcf``
there with ``.ic`` through the operating point. ``lor`` reads high at the operating point, so
the pump and the preset stay off until the reference has cleared it, and ``pump_en`` turns the
pump on ten periods in, once the chain gives clean edges. The loop then settles for 40 periods
(50 ns) before the window opens. Because the ripple runs from time zero, the loop's response to
it is steady by then.

The stage check's Vc lies within 4 mV of the loop's mean Vc in the window (687.4 against 686.6 mV
at tt, 841.3 against 845.4 mV at ss_hot). At ss_hot the loop's own error (tap 16 against tap 0
three periods before) averages -6.8 ps over the first ripple period after the pump's turn-on,
-11.7 ps over the second and -12.5 and -12.1 ps over the next two, the static phase error there.
At tt it reads -0.2, +2.0, +2.1 and +2.3 ps.

Measurement
-----------

Every rising crossing of half the nominal supply is taken on ``ref_in``, on the strobe and on
taps 0, 15 and 16. The window holds exactly three ripple periods (81.08 ns) from period 50. Each
edge inside it is paired with its own reference edge and its time less that edge's is the time
interval error. The mean offset is the circular mean over the period, so any delay from reference
to edge is read without a wrap, and it is removed. Every edge must pair with the reference edge
one period after the previous one's, within a quarter period of its place, or the bench fails.
``jitter_pp_ps`` is the peak-to-peak of the strobe's error. ``tap15_pp_ps``, ``tap16_pp_ps`` and
``tap0_pp_ps`` are the same for the taps, and ``path_pp_ps`` reads the strobe against tap 15, the
strobe path's own share.

The ripple amplitude is read back from ``vdd`` with a least-squares fit of a mean, a straight line
and a 37 MHz sine over the window, and ``jitter_ps_per_mv`` is the peak-to-peak jitter over twice
that amplitude. The same fit of tap 16's error shows that the loop has settled: its straight-line
drift across the window (``tap16_drift_ps``) must be at most a tenth of its ripple term's
peak-to-peak (``tap16_ripple_pp_ps``). Otherwise the bench prints the rest and exits with an
error, and gives no jitter figure.

The jitter of this noiseless transient is deterministic jitter from the ripple alone and is not
random jitter.

Results
-------

.. list-table:: ``psij`` bench, ``signoff sim`` at 4cb9333 (schematic, with the drawn mux,
   interpolator and strobe buffer extracted), three runs at a time on this machine
   :header-rows: 1

   * - figure
     - tt, 27 °C
     - ss_hot, 125 °C
     - ff_cold, -40 °C
   * - band and Vc of the stage check
     - 2, 0.6874 V
     - 0, 0.8413 V
     - 7, 0.7547 V
   * - ripple read back
     - 10.00 mV
     - 10.00 mV
     - 10.00 mV
   * - strobe, ``jitter_pp_ps``
     - 55.5 ps
     - 61.0 ps
     - 50.8 ps
   * - ``jitter_ps_per_mv``
     - 2.78 ps/mV
     - 3.05 ps/mV
     - 2.54 ps/mV
   * - tap 15
     - 34.4 ps
     - 33.7 ps
     - 34.9 ps
   * - tap 16
     - 37.1 ps
     - 35.5 ps
     - 36.4 ps
   * - tap 0
     - 7.0 ps
     - 7.0 ps
     - 5.5 ps
   * - strobe against tap 15
     - 22.1 ps
     - 27.4 ps
     - 16.0 ps
   * - tap 16 drift, against its ripple term
     - 0.14 ps, 36.9 ps
     - 0.48 ps, 35.3 ps
     - -0.12 ps, 35.1 ps
   * - Vc peak to peak in the window
     - 7.1 mV
     - 6.0 mV
     - 9.3 mV
   * - loop error, tap 16 against tap 0
     - +2.1 ps
     - -12.3 ps
     - +0.2 ps
   * - CPU time of the bench
     - 9.0 min
     - 8.6 min
     - 14.0 min

The row is missed at every corner, by about three times, and so is the budget of 1.5 ps/mV. The
chain carries most of it. Tap 16 moves 35 to 37 ps peak to peak, 1.8 ps/mV, against the 0.90 to
1.21 ps/mV of the ``supply_sensitivity`` row, which reads a 20 mV step 6 ns after it. The
loop, whose bandwidth lies well under 37 MHz, does not take it out: its Vc swings 6 to 9 mV peak to
peak at the ripple frequency. The strobe path adds 16 to 27 ps, nearly in phase with the
chain's share, because the muxes, the interpolator and the strobe buffer are CMOS gates on the
rippled supply. No change to the design was tried.

Temperature ends
----------------

In ``signoff sim`` at 4cb9333 at ff and 125 °C (``--at temp=125`` at ff_cold, band 2 from
0.7532 V) the strobe moves 39.3 ps peak to peak, 1.97 ps/mV, with tap 15 at 27.7 ps, tap 16 at
29.2 ps, tap 0 at 4.3 ps and the strobe against tap 15 at 12.6 ps. Tap 16 drifts -0.03 ps across
the window against a ripple term of 29.0 ps. The loop settles there with tap 16 40.8 ps early
against tap 0, which was not looked into without the ripple. The run took 9.7 CPU-minutes.

In ``signoff sim`` at a11e599 at ss and -40 °C (``--at temp=-40`` at ss_hot, band 1 from
0.7839 V) the bench gives no figure. The strobe loses pulses once in every ripple period, six
pulses lost and thirteen rising edges out of place from 13 ns on, each while the supply lies
between 1.700 and 1.709 V, the lower half of its swing. Taps 0, 15 and 16 keep every edge. The
read fails at the first of them inside the window (61 rising edges in 64.9 periods, an edge
361 ps from its place at 105.4 ns). The same deck without the ripple, run by hand from the signoff
run's folder with ``ripple`` set to 0, kept every strobe pulse. There the loop error still moved
from +22.0 to +29.6 ps over the second to fifth ripple periods after the pump's turn-on, slower
than at the corners. The bench saves no node inside the strobe path, so which block drops the
pulses was not read. At ss -40 °C the strobe buffer's pulse generators are known to re-arm slowly
after short input lows (``doc/notes/strobe_layout.rst``), which makes them the first suspect. The
signoff run took 9.4 CPU-minutes and the run without the ripple 9.2.

Cost
----

The deck holds about 3,900 devices and 2.8 GB. Without d_cosim and with the selects static it
costs about 3.6 CPU-seconds a simulated nanosecond at tt, 144 ns in all, and the stage check 0.2
CPU-minutes. ff_cold costs most, at 14.0 CPU-minutes by ``time``, against the budget of about 15
minutes a corner.

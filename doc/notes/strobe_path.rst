strobe_path bench
=================

The ``strobe_path`` bench holds the drawn part of the strobe path alone: the four
``wiltap_mux16`` (a to d), the two ``wiltap_interp`` and ``wiltap_sbuf``, with the wire loads
of ``wiltap_strobe_path`` on the mux and interpolator outputs and the 100 fF capture load on the
strobe. The leg retiming flops are left out. It gives the row ``path_spacing_error`` of the
strobe path's own configuration, whose limit of 9 ps is the share of the drawn path (interpolator
midpoint 5 ps and mux leg skew 4 ps) in the 16 to 62 ps strobe spacing.

Stimulus
--------

Each of the 16 tap inputs is driven by a copy of the ``outp`` inverter of ``wiltap_d2s``, so the
path sees the converter's own source impedance, and carries the 6 fF tap wire of ``wiltap_dll``.
The converter's other loads (tap buffer, ``outn`` inverter, the loop's users) are not part of
the path and are left out. The gate of each inverter copy is driven like the converter's gain
node ``y``, whose 20-80 % edges were read on the ``d2s_duty`` deck's converter with the 4.9/2.1 um
``outp`` inverter and the four-leg tap load:

.. list-table::
   :header-rows: 1

   * - corner
     - ``y`` rise (ps)
     - ``y`` fall (ps)
   * - tt
     - 65
     - 55
   * - ss_hot
     - 77
     - 78
   * - ff_cold
     - 59
     - 42

The deck picks the row from the supply, as ``d2s_duty`` does, so the temperature ends at tt use
the tt edges. Each source is a tanh of a sine of the 800 MHz period with those 20-80 % times,
its rising and falling halves shaped apart, at exactly half duty. Tap i sits at phase 3i mod 16,
so phase p is on tap 11p mod 16 and the phases are 78.125 ps apart. Because the sources have no
duty error and no phase error, every spacing and duty error the bench reads is the path's.

The leg enables are ideal levels from the bench, one leg a mux. Mux a takes phase c div 2, mux b
phase (c + 1) div 2 mod 16, and leg i of c and d takes the enable of leg i xor 8 of a and b, the
phase half a period later. ``strobe_en`` is held high, so the gate is open for every code.

Code walk
---------

One transient walks the codes from 0 to 31 in order, starting from the operating point with
code 0 set. Each code is held three periods and a 32nd of a period (3789 ps), so the switch into
code c lands 918 ps plus c 32nds of a period after a tap 0 edge. That is within 20 ps of the
middle of the span in which both the old and the new tap of the moving mux are low, which is
where the leg retiming flops would place the change, so no leg switches while its tap is high
and no pulse is cut. Muxes c and d switch half a period later, inside their own taps' low span.
The first switch comes three periods after the first tap edge, because the strobe buffer opens
only once ``strobe_en`` has passed its enable flop and its gate flop from the operating point;
with the enable flop the extracted buffer's first pulse came 4.5 ns into the run at ss_hot, too
late for three rises in code 0's read when the first switch came one period in.

The first strobe rise after a switch is still not the settled one. The leg just disabled has
its stack node discharged from its last enabled cycle, and at that leg's next tap rise the node
charges through the leg, from about 0 to 1.0 V at ss_hot, while the leg node dips 67 mV into the
first gate of the tree (codes 0 to 2 alone at ss_hot, before the converter resize). At later tap rises the node starts near 0.8 V and the leg node does not
move. The first rise of a code comes 0.3 to 0.8 ps late at tt and ff and 1.2 to 1.7 ps late at
ss, so the post script reads each code on its third rise and requires the second to agree
with it within 0.5 ps. A first version held each code two periods and read the second rise
against the first, and at ss_hot every code but 0 failed that check by 1.4 to 1.5 ps.

Figures
-------

The post script (``benches/strobe_path_post.py``) reads the strobe's mid-supply crossings. Each
code's read window starts a period after its switch and must hold exactly three rises. A new
code's first strobe rise comes 1.43 periods after its switch at tt and 1.79 periods at ss_hot on
the extracted path, so a window that started half a period after the switch held a rise of the
old code at ss_hot. Each read is taken against the
falling edge of tap 0's source (tap 0 rising) modulo the period, and each step from one code to
the next, the step from code 31 back to code 0 included, is taken within half a period either
side. The figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``spacing_error_ps``
     - largest magnitude of a step less 39.0625 ps over the 32 steps (the row's figure)
   * - ``spacing_worst_code``
     - code from which that step starts
   * - ``spacing_min_ps``, ``spacing_max_ps``
     - shortest and longest step
   * - ``duty_error_ps``
     - largest magnitude over the codes of the strobe's high time less 625 ps
   * - ``duty_shift_min_ps``, ``duty_shift_max_ps``
     - the same high time less 625 ps, with its sign, lowest and highest
   * - ``first_rise_lag_ps``
     - largest lateness of a code's first rise against its settled read
   * - ``code0_phase_ps``
     - delay of code 0's strobe rise after tap 0's source, modulo the period

The script fails when a file or a line of the log is missing, a line of the waveform does not
parse, the run stops before the last read, a code has other than three rises in its window, its
last two rises differ by more than 0.5 ps, or a read has no falling edge within a period.

``wiltap_sbuf`` sets the strobe on the rising edge of the a and b interpolator output and resets
it on the rising edge of the c and d output, so the duty figure compares the two halves of the
path, each on its rising edge.

Results
-------

Development ``signoff sim`` runs of ``signoff/wiltap_strobe.toml`` at 84fdaed with
``--schematic``, on the schematics of the three cells with the set-reset strobe buffer and the
resized converter copy, one run at a time. CPU is ngspice's time for the run, one thread.

.. list-table::
   :header-rows: 1

   * - point
     - spacing error (ps)
     - steps (ps)
     - duty error (ps)
     - high time less 625 ps (ps)
     - first rise lag (ps)
     - CPU (s)
   * - tt, 27 °C
     - 1.58
     - 37.49 to 40.64
     - 2.42
     - 2.23 to 2.42
     - 0.80
     - 378
   * - ss_hot
     - 1.31
     - 37.76 to 40.37
     - 1.35
     - -1.35 to -1.15
     - 1.70
     - 343
   * - ff_cold
     - 0.59
     - 38.48 to 39.65
     - 4.18
     - -4.18 to -4.13
     - 0.32
     - 380
   * - tt, -40 °C
     - 2.79
     - 36.27 to 41.85
     - 2.42
     - 1.92 to 2.42
     - 0.53
     - 717 for both ends
   * - tt, 125 °C
     - 0.19
     - 38.88 to 39.25
     - 2.22
     - 2.05 to 2.22
     - 0.81
     - 
   * - ss, -40 °C
     - 3.08
     - 36.00 to 42.14
     - 2.67
     - 2.46 to 2.67
     - 1.16
     - 370
   * - ff, 125 °C
     - 0.84
     - 38.22 to 39.90
     - 0.32
     - -0.32 to -0.25
     - 0.64
     - 346

Every spacing error is the interpolator's midpoint. The steps from an even code, which feeds both
interpolator inputs the same phase, to the odd code after it are short and the steps into the
next even code long, so an odd code's strobe sits early by half their difference: 1.51 ps at tt,
1.23 ps at ss_hot, 0.58 ps at ff_cold, 2.73 and 0.16 ps at tt -40 and 125 °C and 2.98 ps at ss
-40 °C. At ff 125 °C it sits 0.83 ps late. Two steps together cover a whole phase to within
0.35 ps at every point, so the mux legs add little. The row holds with its narrowest margin,
5.9 ps, at ss and -40 °C.

The duty error compares the c and d half of the path with the a and b half, and with no duty
error in the sources it is the path's own. It stays within 4.2 ps at every point.

The same bench on the earlier cells (the strobe falling on the a and b output, the converter's
former outp inverter, 62bc34b and adc6024) read spacing errors of 0.37 to 3.32 ps, also the
midpoint, and duty errors of 3.58 to 28.04 ps, the largest at ss and -40 °C.

Run time
--------

The deck started as 32 transients, one a code from its own operating point, with trapezoid
pulse sources on the inverter copies. The 64 corners a period of those sources held the time
step near 2 ps throughout, and the two-mux path took 522 CPU-seconds at tt. The tanh sources have
no corners, and in one transient the step follows the 5 ps limit: 178 CPU-seconds, and 97 with a
10 ps limit, which moved every spacing by at most 0.21 ps against the 5 ps run. A 20 ps limit
halved the time points again but put 1.36 ps between the first two rises of code 1 with the
four muxes, so the deck keeps 10 ps. With four muxes, the set-reset buffer and three periods a code (124 ns)
a run takes 343 to 380 CPU-seconds while other simulations share the machine.

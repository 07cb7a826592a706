Real-number model
=================

The real-number model ``wiltap_model`` (``model/``) stands for ``wiltap_dll`` in Icarus, with the
same ports and one module a block. Times are in ps (timescale ``1ps/1fs``), voltages in V and
currents in uA. The fitter (``model/fit.py``) measures every block at the corner in short decks of
its own, writes the fitted values as ``defparam`` lines (``fit.svh`` in the run folder), and runs the
model alone or with the logic. Nothing is kept between runs, so each bench measures what it fits.

Blocks
------

Every parameter below is a ``parameter real`` of ``wiltap_model``. Parameters marked fitted are
overwritten from the corner's decks; the others keep their defaults.

.. list-table::
   :header-rows: 1

   * - module
     - behaviour
     - parameters
   * - ``wiltap_model_chain``
     - 18 stages and 17 tap converters. Each stage passes both edges of its input on after
       D(band, Vb) = BAND\ *k* + SLOPE\ *k*·(Vb - 0.9) + CURV\ *k*·(Vb - 0.9)², evaluated when the
       edge reaches it, with Vb clamped to 0.4 to 1.4 V. Tap *k* rises ``TAP``\ *k*\ ``_EDGE_PS``
       after its stage rises and falls ``TAP_DUTY_PS`` later than that after its stage falls.
     - ``BAND0_PS`` to ``BAND7_PS``, ``SLOPE0_PS_PER_V`` to ``SLOPE7_PS_PER_V``,
       ``CURV0_PS_PER_V2`` to ``CURV7_PS_PER_V2``, ``D2S_EDGE_PS``, ``TAP_DUTY_PS`` (all fitted);
       ``TAP0_EDGE_PS`` to ``TAP16_EDGE_PS``, each ``D2S_EDGE_PS`` unless set
   * - ``wiltap_model_bias``
     - Vb follows vcf through one pole: Vb += (vcf - Vb)·(1 - exp(-h/τ)) every step h.
     - ``BIAS_TAU_PS`` (fitted), ``STEP_PS``
   * - ``wiltap_model_pfd``
     - Held in reset until ``pfd_arm`` is seen on a rising edge of tap 1. Tap 0 sets UP and tap
       16 sets DN. With both set, both clear ``PFD_RESET_PS`` later, DN a further
       ``PFD_DN_EXTRA_PS`` later. A side set alone clears after ``PFD_TIMEOUT_PS``. Each reset
       hands the two pulse widths to the pump.
     - ``PFD_RESET_PS``, ``PFD_DN_EXTRA_PS``, ``PFD_TIMEOUT_PS`` (fitted)
   * - ``wiltap_model_cp``
     - One charge a comparison, Q = Iup(Vc)·t_up - Idn(Vc)·t_dn, when ``pump_en`` is high and
       ``lor`` low. Iup and Idn are linear between nine points at Vc = 0.1, 0.3, ..., 1.7 V.
     - ``UP0_UA`` to ``UP8_UA``, ``DN0_UA`` to ``DN8_UA`` (fitted)
   * - ``wiltap_model_lpf``
     - Q lands on C1 at once. Every step, R2 moves charge from C1 to C2, and the preset divider
       (Thevenin ``PRESET_V`` behind ``PRESET_KOHM``) pulls Vc while ``preset_en`` is high and
       ``lor`` low. ``LEAK_NA`` drains C1.
     - ``C1_PF``, ``R2_KOHM``, ``C2_PF``, ``PRESET_V``, ``PRESET_KOHM`` (fitted), ``LEAK_NA``,
       ``VC_START_V``
   * - ``wiltap_model_lockdet``
     - ``late`` is tap 16 low ``WINDOW_LATE_PS`` after a tap 0 rise; ``early`` is tap 0 low
       ``WINDOW_EARLY_PS`` after a tap 16 rise. With ``WINDOW_HOLDS`` set each flag keeps its
       first decision.
     - ``WINDOW_EARLY_PS``, ``WINDOW_LATE_PS``, ``WINDOW_HOLDS`` (fitted)
   * - ``wiltap_model_vcmon``
     - ``vc_low`` below ``VC_LOW_TRIP_V``, ``vc_high`` above ``VC_HIGH_TRIP_V``, read every step.
     - both fitted
   * - ``wiltap_model_sigflops``
     - Bits 0 to 7 take taps 0, 2, ..., 14 and bit 8 takes tap 9, each as it stands
       ``SIG_SAMPLE_PS`` after a tap 11 rise (negative for a point before the rise), and show it
       ``SIG_CLK_Q_PS`` after the rise.
     - ``SIG_SAMPLE_PS``, ``SIG_CLK_Q_PS`` (fitted)
   * - ``wiltap_model_div8``
     - ``clk_div8`` toggles on every fourth reference rise.
     - ``DIV_PS``
   * - ``wiltap_model_lor``
     - ``lor`` is high from power-up, rises ``LOR_TIMEOUT_PS`` after the last reference rise and
       falls ``LOR_FALL_PS`` after the next one.
     - ``LOR_TIMEOUT_PS``, ``LOR_FALL_PS`` (fitted)
   * - ``wiltap_model_strobe``
     - Each leg enable is retimed on its own tap's falling edge; each mux is the OR of its enabled
       taps; the blend crosses at the mean of the two mux edges plus ``INTERP_PS``; the gate takes
       ``strobe_en`` on the blend's falling edge.
     - ``MUX_PS``, ``INTERP_PS``, ``SBUF_PS``

``tap16_error_ps`` is the last tap 16 rise less 3T less the nearest tap 0 rise, as
``benches/loopmeasure.py`` reads the transistor run. The chain also holds ``delay_scale``
(1 by default), which a testbench may set to stand in for a drift of every delay.

Fitting
-------

The decks are written into the run folder and run one at a time, each with the corner's header
and cells. Each block drives or is loaded by the next stage of the loop.

.. list-table::
   :header-rows: 1

   * - deck
     - what it measures
     - fit
   * - ``stage``
     - the delay-line bench's loaded section (``benches/delay_section.spice``: inbuf, rbias and
       five stages with their tap converters, tap loads and wires), one run a band from
       the operating point at Vc = 0.5 V, then Vc stepped to 0.7, 0.9, 1.1 and 1.3 V; the mean gap
       from tap 1 to tap 3 of one wavefront at each Vc, and the high time of taps 1 to 3 in the
       wavefronts after the steps (printed)
     - least-squares quadratic in Vc - 0.9 V a band
   * - ``d2s``
     - the ``d2s_duty`` bench's section (``benches/d2s_section.spice``: inbuf, rbias, a driver
       stage, the stage read and its load stage, each tap with its converter, tap dummy and
       wires) at Vc = vdd/2 in the band the search leaves at the corner, read from 14 to 26.5 ns
     - ``D2S_EDGE_PS``, the mean rising-edge delay of ``outp`` from the differential crossing;
       ``TAP_DUTY_PS``, the high time of ``outp`` less half a period
   * - ``sigflops``
     - ``wiltap_sigflops`` with clock and data from copies of the tap buffer of ``wiltap_d2s``, one
       data edge a period and bit, rising and falling in turn, walking from about 100 ps before
       to 100 ps after the clock in steps of 5.6 ps over the nine bits
     - ``SIG_SAMPLE_PS``, the mean of the rising and falling edges' offsets halfway between the
       last edge caught and the first missed; ``SIG_CLK_Q_PS``, the median delay from clock to
       q
   * - ``pump``
     - DC sweep of Vc over the nine table points from 0.1 to 1.7 V with the pump's bias from rbias
       at the same Vc, one pump held up and one held down
     - currents at the table points
   * - ``preset``
     - DC sweep of Vc from 0.1 to 1.7 V into the pump with ``preset_en`` high and ``pump_en``
       low, biased from rbias at the same Vc
     - the Vc where the current crosses zero, and the chord resistance over the sweep
   * - ``pfd``
     - a PFD fed tap 0 and tap 16 at once, and one fed tap 0 alone, each driving a pump
     - UP width, DN less UP width, lone UP width
   * - ``lockdet``
     - tap 16 walking past tap 0 by 5 ps a period from -250 to +150 ps, both taps high for half
       a period plus the ``d2s`` deck's ``TAP_DUTY_PS``, because the detector's clock nodes
       precharge while their tap is low
     - the offsets halfway between the reads where ``early`` and ``late`` change;
       ``WINDOW_HOLDS`` where neither flag changes over the walk
   * - ``vcmon``
     - DC sweep of Vc from 0.2 to 1.7 V
     - first crossings of vdd/2
   * - ``lor``
     - the reference stopped for 104 ns, then restarted
     - last rise to ``lor`` rise; restart rise to ``lor`` fall
   * - ``filter``
     - admittances of ``wiltap_lpf`` at 100 MHz with vcf held and free
     - C1, R2 and C2
   * - ``bias``
     - small-signal response of vbn to vcf with the whole chain and the pump's gate on vbn
     - time constant from the -3 dB frequency

The stage's source network and the converters' coupling settle from the operating point over
about 10 ns, because the operating point has the chain at rest, and in under 2.5 ns after a step
of Vc, because their mean under a 50% clock does not move with Vc. Each band's run therefore
starts from the operating point at 0.5 V and reads that point in the ninth period, and steps Vc
every six periods after that, reading the wavefront that leaves tap 1 four to five periods after
each step.

The bias of the G1 rework settles more slowly after a step of Vc (the model's bias fit gives a
time constant of 1.9, 2.5 and 1.5 ns at tt, ss_hot and ff_cold, against about 1.2 ns before),
and with the old steps of four periods and reads after two the deck read the stepped points of
band 0 at ss_hot 6.1 to 6.5 ps long at 0.7 and 0.9 V against the delay-line bench (development
runs of ``model`` and ``delay_line`` at ss_hot on the integrated tree, schematic). The loop bench's
start, aimed 40 ps late from that fit, then landed 68 ps early. Stepped every six periods and read
after four, the same points read within 1.1 ps of the delay-line bench. Against runs of 25 ns from each point's own operating point (schematic, tt, bands 0
and 7, development runs in ``/tmp/logic/exp``), the model bench's run at tt (run folder
``/tmp/logic/final_tt``) read the stepped points 0.3 to 1.0 ps long, and the first point 1.3 ps
(band 0) and 3.6 ps (band 7) long. The earlier deck, one run of 10.5 ns from
the operating point at each of the 40 points, read 0.8 to 3.6 ps long, and cost 38.8 s of CPU a
band against 24.0 s, run back to back at tt on a loaded machine. Stepped down from 1.3 V instead,
the same decks read 0.1 to 1.7 ps short, so the steps go up, like the settling from the first
point.

The stage deck and the ``lor`` bench's stage check once built their own copy of the five-stage
section, and the check rewrote the stage deck's Vc source with a pattern. Both now instantiate the
delay-line bench's ``benches/delay_section.spice``, which adds the wires of the bias lines and
stage 0's drive and the reference copy's one-shot input to the old copy. In the ``lor`` bench's
check at tt and -40 °C the same bands and Vc read 231.51 to 286.66 ps against 231.32 to 286.64 ps
with the old copy, 0.02 to 0.36 ps apart (``signoff sim`` development run, schematic, run folder
``/tmp/runs/lor_tt``, against the clean-clone run at 4ef9b55).

The dc decks run with the default sparse solver. Under the compatibility mode that the runs'
ngspice start-up selects (``ngbehavior=hsa``), KLU, the ``[spice]`` option of the configuration,
fails every point of a dc sweep and falls back on gmin stepping. The pump's sweep took 31 s with
it and 7.7 s without, with the same currents within 0.002 uA (tt, development runs). The pump is
now swept at the nine table points only, and the lock window's walk takes 5 ps steps.

Run back to back at tt on the same machine, seven to eight other simulations running, the model
bench took 365.7 s of user time with the decks of af32112 and 246.6 s with these (development
runs, run folders ``/tmp/logic/ab_old_tt`` and ``/tmp/logic/ab_new_tt``), 67%. The stage deck
went from 241 to 175 s, the pump from 47 to 4 s and the lock window from 34 to 18 s, and the sense
flop deck added 14 s. The pfd deck has since been cut from 12 to 9 ns (four pulses of each kind
after it settles, which read the same widths within 0.4 ps) and the bias deck's ac sweep from 40
to 20 points a decade (the same pole within 0.05%).

Delays that cancel, duty and sampling point
-------------------------------------------

The input buffer's delay (``INBUF_PS``, 120 ps) and the converter's (``D2S_PS``, 90 ps) were
constants that no deck fitted, and both are gone from the model. Every comparison in the loop
takes both of its sides after the input buffer and a converter: the PFD and the lock window compare
tap 0 with tap 16, the sense flops take clock and data from taps, and the strobe muxes choose
among taps. The two delays only moved every tap by the same 210 ps against ``ref_in`` and
``clk_div8``, and the logic reads the taps' flops and flags through synchronisers, whose sampling
phase the model does not describe. With both removed, the model bench at tt read the lock time it
read before (657.1 ns, run folders ``/tmp/logic/base_tt`` and ``/tmp/logic/final_tt``).

``D2S_EDGE_PS`` and ``TAP_DUTY_PS`` are fitted from the converter's own deck, the ``d2s_duty``
bench's chain stage (``benches/d2s_section.spice``) in the band the search leaves at the corner.
``D2S_EDGE_PS`` is the mean delay of the rising edge of ``outp`` from the rising differential
crossing of its tap. The deck's reference is a 50% clock, so the high time of ``outp`` less half a
period is the duty error of input buffer, stages and converter together, which the model puts on
the converter as ``TAP_DUTY_PS``. The offset moves every tap by the same amount, so it leaves the
loop's comparisons alone. It is given a tap at a time (``TAP0_EDGE_PS`` to ``TAP16_EDGE_PS``) so
that the strobe model can carry the converters' spread, 6.1 ps rms over the ten samples of the
``d2s_duty`` bench at tt (``doc/notes/wiltap_d2s.rst``). Icarus takes no array parameters, so the
offsets are seventeen parameters. At tt the deck reads 280.6 ps and 9.9 ps, and the lock time
stays 657.1 ns (model bench at tt, development ``signoff sim`` run in this worktree, schematic).

``SIG_APERTURE_PS`` (40 ps) described a flop whose data had to settle 20 ps before the clock. The
sigflops deck shows ``wiltap_sigflops`` sampling after its clock edge: at tt a rising data edge
9.2 ps after the tap 11 rise is still caught, and a falling one 2.8 ps after it, because the
tail's precharge and gate capacitance delay the sampling to centre the aperture. An aperture
before the clock cannot describe that, so the parameter became ``SIG_SAMPLE_PS``, the instant
after the clock edge at which each bit reads its tap, fitted with ``SIG_CLK_Q_PS`` from the same
deck. The figures at the three corners are in the table of Figures.

Loop gain
---------

The gain a period of band *k* is g = 16·Kd·Icp/C1, with Kd the magnitude of the fitted slope at the
Vc where the band's fit equals 234.375 ps and Icp the mean of the up and down currents there. Bands
with no such Vc from 0.5 to 1.3 V are left out. The largest stable gain comes from
e[n+1] = e[n] - g·y[n-3], where y is e through the bias pole and the R2-C2 pole
(τ = R2·C1·C2/(C1 + C2)), each sampled once a period; the bench finds it by bisection on the roots
of the characteristic polynomial. Without poles this gives 2·sin(π/14) = 0.445, the figure of the
architecture's budget. The bench prints ``gain_min``, ``gain_max``, ``gain_limit`` and
``gain_headroom`` (half the limit less ``gain_max``).

Model bench
-----------

``model/tb_model_logic.sv`` runs the model with ``wiltap_ctrl`` at its default parameters from
reset. After ``rst_n`` is released and the logic's synchroniser lets go, CTRL.enable is written.
Between accesses the register port reads APPLIED. Two assertions run in every case:

- while ``lock`` is high, every tap 16 edge lies within 30 ps of its 3T target, and the line's
  delay (16 stage delays at the present bias) lies within T/2 of 3T, so a lock on 2T or 4T fails
  even though its edges line up with tap 0;
- the selects change at most one leg a logic cycle, each mux holds one or two legs of neighbouring
  phases, and the decoded code moves one step at a time the short way toward CODE.

.. list-table::
   :header-rows: 1

   * - case
     - sequence
     - figures
   * - ``lock_time``
     - one reference pulse is dropped 20 ns after the first preset release; then CODE is set to
       20 and to 5, 4 us each
     - ``lock_time_ns`` (release of ``rst_n`` to ``lock``), ``rejected_starts`` (RESTARTS)
   * - ``lor_return``
     - locked, the reference stops for 10 us and returns. ``lock`` must be low 20 ns after the
       stop, stay low until ``preset_en`` rises (step 3 or 2), and set again within 20 us.
     - ``lor_return_fails``
   * - ``harmonic_fast``, ``harmonic_slow``
     - locked, the reference stops for 10 us, during which ``delay_scale`` moves the kept band's
       preset delay to 190 ps (toward 2T) or 290 ps (toward 4T). The start after the return must
       be rejected at least once and end locked in a band whose scaled range holds 234.375 ps.
     - ``harmonic_direction_fails`` (sum of both)

The bench ``model_lor`` runs only the lor deck and the ``lor_return`` case, with the one-shot
fitted at the corner and every other block at the model's defaults (the band table of the logic
bench, which locks in band 3), and prints ``lor_return_fails`` for the row
``lor_return_oneshot_fails``. It costs about 7 CPU-seconds a corner, so the planted one-shot fault
is run on it rather than on the whole model bench.

The loop bench runs the model with the logic from reset (run a), then ``benches/loop.sp`` from a
locked start in the band that run (a) leaves, with the logic through d_cosim (runs b and c). The
model then runs the transistors' sequence from their measured start error
(``model/tb_reference.sv``), and ``agreement_pct`` compares the settling times after the 100 ps
step, each read against its own lock point with a 5 ps band. Its rules and lengths are in the note
on the first closed loop on transistors.

Figures
-------

Model bench, development runs ``signoff sim signoff/wiltap.toml model --corner CORNER`` of this
tree on the schematic at each corner's own temperature (run folders ``/tmp/logic/final_tt``,
``/tmp/logic/final_ss_hot`` and ``/tmp/logic/final_ff_cold``). The CPU time is the user time of the
command on a machine that ran seven to eight other simulations at once.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - ``lock_time_ns``
     - 657.1
     - 587.1
     - 727.1
   * - ``rejected_starts``
     - 0
     - 0
     - 0
   * - ``assertion_failures``
     - 0
     - 0
     - 0
   * - ``lor_return_fails``
     - 0
     - 0
     - 0
   * - ``harmonic_direction_fails``
     - 0
     - 0
     - 1
   * - ``gain_min``
     - 0.0805
     - 0.0502
     - 0.1278
   * - ``gain_max``
     - 0.0993
     - 0.0554
     - 0.1406
   * - ``gain_limit``
     - 0.244
     - 0.233
     - 0.256
   * - ``gain_headroom``
     - 0.0229
     - 0.0610
     - -0.0124
   * - ``TAP_DUTY_PS``
     - 3.0
     - 5.8
     - 3.8
   * - ``SIG_SAMPLE_PS`` (rising, falling)
     - 6.0 (9.2, 2.8)
     - 12.7 (10.7, 14.7)
     - 0.8 (1.3, 0.4)
   * - ``SIG_CLK_Q_PS``
     - 243.9
     - 324.1
     - 161.3
   * - CPU time, minutes
     - 3.8
     - 3.5
     - 4.3

At ss_hot the start toward 4T now ends locked in band 1, whose scaled delay at 1.3 V reads
234.2 ps, 0.2 ps inside the target, where the earlier stage deck read 234.6 ps and the case
failed. The row is met there by that margin only. At ff_cold the start toward 2T still cannot
move up from band 7 (see Failures seen).

The planted fault ``circuit_model_lor_resistor`` draws the one-shot's timing resistor 444 um long
instead of 74 um. On a patched copy of this tree the ``model_lor`` bench fitted timeouts of 40.3,
53.2 and 29.9 ns at tt, ss_hot and ff_cold, the lock flag was still up 20 ns after the reference
stopped, and ``lor_return_fails`` read 1 at every corner (development runs, run folders
``/tmp/logic/fault_tt``, ``/tmp/logic/fault_ss_hot`` and ``/tmp/logic/fault_ff_cold``, 7 to 8
CPU-seconds each). On the clean tree it read 0 at every corner (``/tmp/logic/final_lor_tt``,
``/tmp/logic/final_lor_ss_hot``, ``/tmp/logic/final_lor_ff_cold``).

Failures seen
-------------

Unless a run is named, the figures below come from the model fitted to the schematic in the
model bench's runs ``/tmp/h3/tt_final``, ``/tmp/h3/ss_hot_final`` and ``/tmp/h3/ff_cold_final``,
made with the earlier stage deck of one run a point, and the development runs reused the fitted
parameters of those runs in Icarus alone.

Preset divider left at a guessed value
   The drifted starts of the S3 cases were rejected as intended, but at tt neither ended in lock
   (``harmonic_direction_fails`` 2, run folder ``/tmp/h3/tt0``). Each start stalled on a rail,
   toward 2T at Vc = 1.34 V in band 6 and 1.62 V in band 7, and the 100 ns preset that follows a
   rejection brought Vc back only to 1.13 to 1.25 V. The model's ``PRESET_KOHM`` was 6.75 kohm, a
   value set by hand and never fitted, which with C1 gives a time constant of 67 ns. The start in
   band 7 therefore began at a stage delay of about 184 ps instead of the preset's 202 ps, 810 ps
   early, and the PFD took it toward 2T again. Toward 4T each band stalled at 4T with clear flags
   at Vc = 0.52 to 0.73 V, the preset lifted Vc only part of the way back, and the eighth rejection
   raised cal_fail in band 3.

   The circuit's divider measures 1.38 kohm at tt (chord from 0.1 to 1.7 V, about 2 kohm near the
   middle and 1.3 kohm near the rails, where the switches are stiffer), so a rail returns to the
   preset well inside the step. The fitter now measures the preset in a deck of its own and sets
   ``PRESET_V`` and ``PRESET_KOHM`` from it: 0.888 V and 1.38 kohm at tt, 0.847 V and 1.65 kohm
   at ss_hot, 0.926 V and 1.14 kohm at ff_cold. At tt the start toward 2T was then rejected
   twice in band 6 and locked in band 7 at Vc = 0.56 V, 525 ps early at its start, and the start
   toward 4T was rejected twice in each of bands 6 and 5 and locked in band 4 at 1.19 V. The
   earlier reading of this failure, a band 7 start outside the PFD's pairing range, was wrong. In
   the model the -446 to +384 ps of that range bound only the first comparison after the release,
   and after it the timeout (646 ps at tt) pairs the nearest edges.

Drifted start toward 4T at ss_hot locks 33 ps late
   With kept band 4 drifted to 290 ps, the logic moved down through bands 3 and 2, each time the
   way the signature or, on target, the Vc flag pointed, and locked in band 1 at Vc = 1.263 V with
   tap 16 32.8 ps late. At that Vc the fitted down current is 1.048 times the up current, which
   with the PFD's 215 ps reset and 21 ps of DN skew settles the loop about 32 ps late. The window
   (late edge 56 ps at ss_hot) and the Vc monitor (1.304 V) accept that, so the lock assertion
   failed 12 times. Before the preset was fitted this start ended in cal_fail without a lock, and
   the assertion had nothing to check.

   None of the attempts below met the row. The first is the run of the figures table, and the
   others are development runs.

   .. list-table::
      :header-rows: 1

      * - attempt
        - result
      * - fitted preset, as above
        - locked in band 1 at 1.263 V, 32.8 ps late, ``harmonic_direction_fails`` 1
      * - pump table at seventeen points 0.1 V apart, so that it follows the up current's droop
          above 1.2 V
        - locked in band 1 at 1.264 V, 31.9 ps late
      * - drift to 280 ps instead of 290 ps
        - locked in band 2 at 1.255 V, 32.3 ps late
      * - drift to 300 ps
        - eighth rejection in band 1, where Vc stalls at 1.38 V, and cal_fail

   The direction of every move was right. What remains is the loop's static phase error near the
   top of the Vc range at ss_hot, together with a late window wider than the 30 ps of the lock
   row, and neither lies in the model or the logic. The pump table keeps nine points.

   With the stepped stage deck (run folder ``/tmp/logic/final_ss_hot``) the same start locked in
   band 1 and the case passed, by the 0.2 ps margin given in Figures.

DN skew of the pfd deck comes from its own loads
   The pfd deck drives tap 0 of the paired PFD and the reference of the lone PFD from one driver,
   and tap 16 from another, so the reference edge arrives 11.3 ps after the tap 16 edge at tt and
   ``PFD_DN_EXTRA_PS`` reads 20.8 ps (21.3 ps at ss_hot). With the lone PFD on a driver of its
   own, the two edges coincide and the skew reads -0.1 ps at tt and 1.3 ps at ss_hot, close to the
   2.1 and 3.0 ps that the pump offset bench's structure gives ("Static phase error budget",
   section Budget as found). The reset width becomes 178.7 ps at tt and 224.3 ps at ss_hot. The
   figures table above still comes from the deck with the shared driver.

   In development runs of the model bench on a copy of the tree with that deck (``signoff sim``,
   run folders ``/tmp/h3/pfdfix_tt``, ``/tmp/h3/pfdfix_ss_hot`` and ``/tmp/h3/pfdfix_ff_cold``),
   the start toward 4T at ss_hot locked in band 1 at Vc = 1.288 V with tap 16 13.9 ps late, so
   ``assertion_failures`` read 0, but band 1 reaches only 234.6 ps at 1.3 V and
   ``harmonic_direction_fails`` still read 1. At tt and ff_cold every figure stayed as in the
   table. In the loop bench's model sequence at tt in band 4 (development runs), the settled error
   moved from 16.0 ps late to 4.6 ps early, against 6.1 ps late on transistors, because the pump's
   own offset at equal inputs (zero charge 8.1 ps late at 0.9 V on transistors) is not in the
   model, and the settling time after the step went from 27.9 to 28.0 ns. At ss_hot the
   zero-charge offset worked out from the fitted currents and widths comes within about 4 ps of
   the transistors' at 0.9 and 1.3 V with the balanced deck, against 25 ps at 1.3 V with the
   shared driver.

Drifted start toward 2T at ff_cold cannot move up
   At ff_cold the search keeps band 7, the slowest band. Drifted to 190 ps, it starts 710 ps
   early, is rejected twice toward 2T, and the move up would leave the bands, so cal_fail rises as
   the logic requires. Band 7 would reach 234.375 ps at about 0.58 V, but a start from the preset
   at 0.926 V cannot get there. A part at 125 °C cannot get slower by drift, nor one at -40 °C
   faster, so both starts that remain unmet stand for a drift past their corner's own end of the
   temperature range.

A missing reference edge does not reject a start
   The lock-time case drops one reference pulse during acquisition, and the logic locked without a
   rejection at every corner. The hole passes tap 0 and, three periods later, tap 16. Each time
   the PFD's timeout ends the lone pulse, and the next comparison pairs the nearest edges again,
   so the two lone pumps nearly cancel. The hole also costs one tap 11 sample and corrupts the two
   signature words sampled just before it (bits 0 and 2), which the logic can read once but never
   four times.
   The transistor PFD ends a lone pulse the same way, its timer forcing both ready nodes low and
   letting them go, so the hole meets no mechanism that the model lacks. That was read from the
   netlist, not simulated. The attempts below were development runs at the corner named.

   .. list-table::
      :header-rows: 1

      * - stimulus
        - result
      * - one pulse dropped 20 ns after the first preset release (the case as it stands), tt
        - ``rejected_starts`` 0, lock 657.1 ns after reset
      * - one pulse dropped at fourteen other places from the release through the check reads,
          earlier runs with the model's default parameters
        - ``rejected_starts`` 0 at every place
      * - the pulse whose tap 16 edge meets the PFD's first comparisons dropped while its tap 0
          edge passes before the arming, ff_cold, where the start is 499 ps early and the timeout
          548 ps
        - one lone up pulse, the error peaks at 510 ps early, 38 ps inside the timeout, and the
          start locks (``rejected_starts`` 0, 726.6 ns)
      * - one pulse dropped at each of eight places one period apart from the first check read, tt
        - the bad signature word is read once and the four equal reads start again, lock 30 ns
          later (686.6 to 687.4 ns, or 656.9 ns at one place), ``rejected_starts`` 0
      * - four pulses in a row dropped, a gap of 6.25 ns and the longest under the one-shot's
          7.09 ns, tt
        - ``rejected_starts`` 0, 661.1 ns
      * - five pulses in a row dropped, tt
        - ``lor`` rises, the sequencer restarts through step 3 without counting a rejection,
          ``rejected_starts`` 0, 822.1 ns

   Two more disturbances were tried with the stepped stage deck's fits (development runs of
   ``model/tb_model_logic.sv`` with ``-DCASE_LOCK_TIME -DFIT -DDISTURB=1`` or ``2`` and
   ``SKIP_AT_PS`` for the time after the first preset release, on the fits of
   ``/tmp/logic/m2_tt`` and ``/tmp/logic/m2_ff_cold``, which differ from the final runs' only in
   the pfd widths, by under 0.4 ps, run folders under ``/tmp/logic/lt``).

   .. list-table::
      :header-rows: 1

      * - stimulus
        - result
      * - one low half of the reference held half a period longer, so that the reference jumps
          by T/2, at 0, 1.25, 2.5, 3.75, 5, 7.5, 10 and 20 ns after the release (tt), at the same
          places and 0.625 and 1.875 ns (ff_cold, where the start is about 500 ps early), and at
          150, 290, 305, 315, 325 and 335 ns (tt)
        - ``rejected_starts`` 0 at every place. Near the release the jump moves the error by
          T/2 for three periods and the PFD's timeout pairs the nearest edges again, so the lock
          time moves by under 1 ns. During the check reads the window flags show for one or two
          reads, and the four equal reads start again, lock 30 to 50 ns later.
      * - one extra pulse of T/8 in the middle of a low half, at 20, 150, 290, 305, 315, 325 and
          335 ns (tt) and at 20, 290, 305 and 315 ns (ff_cold)
        - ``rejected_starts`` 0 at every place; the extra edge at tap 0 and, three periods later,
          at tap 16 pump in opposite directions, and during the check reads it costs 30 to 40 ns
          of lock time

   A rejected start from reset therefore needs another cause than a lone disturbance of the
   reference, and the row ``lock_time_case`` stays open.

Lock time at ss -40 °C read from a lock outside the fitted range
   The model bench's lock-time case reads 727.1 ns at ss -40 °C (row ``lock_time_ss_cold``,
   clean-clone run at a401fdf), and the datasheet's control sequence section gave that figure as
   the lock time there. At that point the model's search ends in band 0 and holds lock at
   Vc 0.412 V (model fitted to the schematic, its acquisition from reset in a development
   ``signoff sim`` of ``loop_acquire`` at ss -40 °C).
   The stage delay is fitted from 0.5 to 1.3 V only, so that lock stands on a delay extrapolated
   below the fit, and ``vc_low``, which trips at 0.404 V there (row ``vcmon_low_trip_ss_cold``),
   does not reject it. The taps are high 840 ps there, over the 795 ps up to which the search's
   on-target read holds (design review H2), so band 1 at the preset is not read on target.

   The datasheet now gives no lock time at ss -40 °C and says why, and the pending row
   ``model_acquire_ss_cold_band0`` keeps the acquisition there open. The closed loop on
   transistors at that point was run by hand in band 1 from the preset's release (note on the
   lock detector), not from reset through the band search, so no lock time from reset at
   ss -40 °C has been measured here on transistors either.

Loop bench run twice
   The first version of the loop command read the band and the preset release back with ``.meas``
   lines in the netlist. In batch mode ngspice then ran the whole transient a second time after the
   control section, so the loop bench at tt took 33 minutes for the first pass and was stopped
   23 minutes into the second (run folder ``/tmp/model/loop_tt``). The probes now sit in a
   control section of their own after the deck's, which runs once. The same run also showed that
   the model's reference step raced the reference generator and was lost, so the step is now made
   inside the generator.

From the first pass of that run (schematic, tt, band 4), ``benches/loop_post.py`` gave
``locked`` 1, ``phase_error_ps`` 12.74, ``settle_ns`` 27.82 and ``power_mw`` 14.36, and the model
fitted in the same run settled in 27.95 ns, so ``agreement_pct`` is 0.47. These model figures
were computed from the run's files with the corrected step, not by the command in one pass.

In the clean-clone signoff run at 729d624 the loop command ran in one pass at every corner. The
transistors settled in 26.6, 32.6 and 33.1 ns after the step at tt, ss_hot and ff_cold, and the
model fitted in the same runs in 27.3, 32.0 and 21.5 ns, so ``agreement_pct`` read 2.5, 1.7 and
35. At ff_cold the transistors ring after the step at the highest loop gain of the three corners,
and the model settles without the ringing.

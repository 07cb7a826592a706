Design review
=============

The plan was reviewed before design work against the requirements alone. Each finding below was
worked by hand from the plan's numbers and the kit's model files, and names the fix taken into the
plan and the bench or run that must show it. The status column says whether that part is built in
the current tree or comes with a later part. A finding marked built has its fix in the circuits;
its covering run is the one named, and the README's results table says which of those runs are
met.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The lock check read only signature bits 1, 2, 5 and 6, which read on target from 208 to
       268 ps. A start paired toward 2T or 4T stalls at the end of the control range and sets lock
       with tap 16 off by up to 443 ps.
     - serious
     - Lock needs the loop's own phase in a window (``wiltap_lockdet``, about 40 ps each side), Vc
       inside 0.5 to 1.3 V (``wiltap_vcmon``) and the on-target signature, for four reads.
     - ``loop``: the ``locked`` figure needs the window, the Vc range and the signature. ``model``:
       planted harmonic starts.
     - built (lockdet, vcmon, ``loop``); model pending
   * - R2
     - The eight odd multipliers give D and T/2 - D the same bits, so a stall at 5T/16 reads like
       lock, and band 4 can preset near 390 ps at ss_hot.
     - serious
     - A ninth sense flop samples tap 9 on tap 11. On target is exactly 227.3 to 250 ps.
     - ``delay_line`` prints each band's preset delay. ``logic``: band 4 at 385 ps must not lock.
     - built (sigflops); logic pending
   * - R3
     - Keeping the highest band read short kept a band that tops out at 229.6 ps, and the loop
       rails.
     - serious
     - Adjacent bands' preset delays differ by at most a factor 1.15 at every corner.
     - ``delay_line`` prints the worst adjacent ratio. ``logic``: a 205/255 ps band table.
     - band weights built; the settled sweep (``delay_line`` in the signoff run at 5f44173,
       schematic) gives 1.14 at tt but 1.18 at ff_cold, and no figure at ss_hot, so not yet
       held; logic pending
   * - R4
     - A rejection stepped the band the way the harmonic pulled, into a band that cannot reach the
       target.
     - serious
     - The first rejection repeats the start in the same band. Only a second moves the band, the
       way the stall points.
     - ``model`` lock-time case with starts toward 4T and 2T.
     - pending (logic, model)
   * - R5
     - ``pfd_arm`` retimed on tap 0's falling edge left reset up to 570 ps late at ss_hot. At
       D = 229 ps (error -86 ps) tap 16 arrived before the release and was paired a period late.
     - serious
     - ``pfd_arm`` is retimed on tap 1's rising edge, which pairs start errors from -446 to +384 ps.
     - ``pfd_arming`` at every corner (rows ``pfd_pairing_early`` and ``pfd_pairing_late``);
       ``loop`` at ss_hot from -300 ps.
     - built (pfd, ``pfd_arming``)
   * - R6
     - ``lor`` put the sequencer into reset, which holds Vc at the 0.9 V preset and moves a loop
       locked at 0.62 V by 280 mV within the droop window.
     - serious
     - ``lor`` turns the pump and the preset off inside ``wiltap_cp`` and clears the lock flag.
       Preset and code 0 belong to ``rst_n`` alone.
     - ``lor`` at -40 and 125 °C, locked away from 0.9 V. ``logic``: preset off while ``lor``.
     - built (cp gating, lor); ``lor`` bench and logic pending
   * - R7
     - After the last reference edge, tap 16 delivers three unpartnered edges and the pump runs
       until ``lor``, 138 to 275 mV on C1.
     - serious
     - The PFD also resets when UP or DN has been high for about T/2. R2·C2 is at most 2 ns.
     - ``pfd_arming`` prints the timeout. ``lor`` prints the Vc change before the pump is off.
     - built (pfd timeout, lpf); ``lor`` bench pending
   * - R8
     - Tap 11 clocked all sense flops, so its extra 40 to 80 fF made phase 1 tens of ps late and
       bent the strobe spacing to 54 and 24 ps.
     - serious
     - Every tap's converter sees exactly the same load. Every other user hangs on the tap buffer,
       with dummies where a tap has none.
     - ``delay_line`` prints the largest tap-to-tap skew at lock. ``strobe`` holds every tap load.
     - built (d2s, chain loads); 1.3 ps at tt and 1.0 ps at ff_cold in the settled sweep
       (signoff run at 5f44173, schematic); ``strobe`` bench pending
   * - R9
     - The spacing budget left out the static phase error. At 17 ps it moves code spacings to 67.9
       and 13.4 ps, and a strobe bench at exact lock hides it.
     - serious
     - Static phase error target 10 ps. The strobe bench searches Vc to 16D - 3T = ±10 ps.
     - ``strobe`` at both offsets at every corner.
     - pending (``strobe`` bench); the loop settles at 18.4, 12.6 and 13.6 ps at tt, ss_hot and
       ff_cold (signoff run at 5f44173, schematic), over the 10 ps target (second review S2)
   * - R10
     - ``rst_n`` jumped the selects to code 0 in one step, which shrinks the strobe low time to 78 ps
       from code 14.
     - serious
     - Restarts keep the code. ``rst_n`` closes the glitch-free gate in ``wiltap_sbuf`` at once, and
       the selects take code 0 two logic cycles later.
     - ``strobe`` with reset asserted at codes 4 to 14.
     - built (sbuf gate); logic and ``strobe`` bench pending
   * - R11
     - At a gain of 0.01 a period the loop bench needs about 920 periods, 20 to 40 minutes a corner.
     - serious
     - Loop gain g at least 0.03 at every corner and band. The strobe bench changes a leg every
       two periods.
     - ``loop`` run time at tt, recorded in the README.
     - run time open: from the preset start the ``loop`` bench took 27.7, 33.1 and 28.7 minutes
       at tt, ss_hot and ff_cold in the signoff run at 5f44173, over 30 minutes at ss_hot
       (``signoff/pending``, row ``loop_runtime``). Gain open: a fit of the decay after the step in
       that run gives 0.052 to 0.069 a period at tt, 0.053 to 0.066 at ss_hot and 0.062 to 0.108
       at ff_cold, in the band each corner starts in; ff_cold passes the 0.1 of the budget, well
       inside the 0.44 of stability, and the other bands are not measured (row ``loop_gain``)
   * - R12
     - Make-before-break steps one logic cycle apart could put a drop and the next add in one strobe
       cycle, 497 ps.
     - minor
     - Each logic cycle changes at most one leg, so 625 - 39 - 50 = 536 ps.
     - ``strobe`` pulse width at every corner.
     - pending (logic, ``strobe`` bench)

Loop stability up to g = 0.1 against 0.445 with three periods of latency, the loss-of-reference
timeout spread, switch leakage on C1 at 125 °C, C1's area and the power sum were worked through
and hold.

Second review
-------------

A second reading of the plan and the specification found the cases below; nothing was simulated
for them, because each concerns a part that is not built yet. The rule each part must follow, and
the case it must run, are written out in ``doc/rules_for_later_parts.rst``; each case stands in
``signoff/pending`` under the key given in the status column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - ``lor`` falls at the first returning reference edge, before ``clk_div8`` has restarted, so
       the logic's synchroniser can miss it; the sequencer stays in the locked step with a drooped
       Vc and the lock flag low for good (or back at once, if decoded from the state).
     - serious
     - ``lor`` sets a flop asynchronously that holds the pump and the lock flag off; only entry to
       step 3 or step 2 clears it.
     - ``model``: the reference stops for 10 us after lock and returns.
     - pending (logic, model), ``case_lor_return``
   * - S2
     - The strobe bench judges spacing at ±10 ps of phase error while the loop row allows 30 ps;
       at 25 ps the largest spacing is about 65.7 ps against 62 ps, and pump mismatch is left out.
     - serious
     - The offset the strobe bench applies must cover the loop's settled error plus the pump and
       tap-path mismatch estimate at that corner, held by a project row on ``loop``.
     - ``strobe`` with that row, at every corner.
     - pending (``strobe`` bench), ``case_strobe_offset``
   * - S3
     - After a start toward 2T from a wrong preset delay, "late or Vc high: down" moves to a faster
       band, which locks at 2T with the window and Vc flags clear, and the start ends in cal_fail.
     - serious
     - The band moves by the signature: short moves up, long moves down; the flags decide only
       when the signature reads on target.
     - ``model``: rejected starts from wrong preset delays toward 2T and 4T.
     - pending (logic, model), ``case_harmonic_direction``
   * - S4
     - cal_fail counts rejections since reset, so drift that forces a band change now and then
       raises it on a working part at the fourth change.
     - serious
     - A cal_fail counter of its own, cleared with the per-band retry count whenever lock is set;
       RESTARTS stays a status total.
     - ``logic``: rejections spread over several lock cycles do not raise cal_fail.
     - pending (logic), ``case_reject_counter``

Review of the first landing
---------------------------

The landed circuits, benches and the signoff run at 658ca86 were read against the specification
and the plan, and each case below was worked from the netlists' sizes and that run's figures. The
repairs belong to the next stage of the design (the logic, the model and the block repairs); until
each is made it stands in ``signoff/pending`` under the key in the status column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - At ss_hot the fastest band reaches 234.375 ps only at Vc = 1.3 V (0.8 ps of margin) and 11
       of 24 sweep points lose tap edges. One band moves 1.88:1 from ff_cold to ss_hot while the
       eight bands span 1.64:1.
     - serious
     - A faster stage or bias at ss_hot. Every band propagates at every Vc and corner, and a band
       holds the target with 15 ps each side; adjacent presets within 1.15.
     - ``delay_line`` at every corner, every point read.
     - pending, rows ``stage_delay_reach``, ``band_overlap``, ``harmonic_clearance``
   * - F2
     - At ss_hot the loop locks in band 0 at Vc = 1.17 V where the sweep puts the stage at about
       241 ps against 235.2 ps in the loop. One bench misrepresents the chain.
     - serious
     - Find the cause. The sweep's stage delay at the loop's settled Vc lies within 1 ps of
       (3T + error)/16 at every corner.
     - ``delay_line`` and ``loop`` at every corner, compared in a note.
     - pending, ``review_sweep_against_loop``
   * - F3
     - Three Vc points a band hide a flat top, and the loop gain is unmeasured outside the band
       each corner starts in.
     - serious
     - Five points a band, the smallest and largest slope printed for the band that holds the
       target; the model computes the gain in every band.
     - ``delay_line``, ``model``.
     - pending, ``review_sweep_points``, ``loop_gain``
   * - F4
     - The loop settles 12.5 to 18.2 ps late, and at 18.2 ps the spacing budget sums to 63.3 ps.
     - serious
     - Static phase error 10 ps or less at every corner; the strobe bench applies the measured
       error.
     - ``loop`` at every corner; ``strobe``.
     - pending, ``review_phase_error_target``
   * - F5
     - The pump isolates its down sources from vbn and then hangs a 45 um2 gate on vbn that the
       chain depends on, so a pump edit can break the delay line.
     - moderate
     - Size the bias lines' decoupling in ``wiltap_rbias`` from the bias pole; keep or drop the
       pump's mirror on evidence.
     - ``delay_line``, ``loop``.
     - pending, ``review_bias_decoupling``
   * - F6
     - The strobe gate latch in ``wiltap_sbuf`` is still open for 30 to 80 ps after the input
       rises, so at one or two codes an opening or closing cuts a pulse.
     - serious
     - Retime ``strobe_en`` with a negative-edge flop clocked by the interpolator output.
     - A ``wiltap_sbuf`` bench walking the enable across the input's rising edge in 5 ps steps;
       ``strobe`` with reset at codes 4 to 14.
     - pending, ``review_strobe_gate``
   * - F7
     - The Vc monitor trips at 5/18 and 13/18 of the supply, 1.235 V at ss_hot, under the 1.3 V
       top of the control range.
     - serious
     - ``vc_low`` between 0.45 and 0.5 V and ``vc_high`` between 1.3 V and vdd - 0.4 V at every
       corner.
     - A dc sweep of ``wiltap_vcmon`` alone, as a project row.
     - pending, ``review_vcmon_trips``
   * - F8
     - Signature bits 4 and 7 sample taps 78 ps from their falling edges, and the converters'
       duty mismatch is 34 ps rms, so about one part in eight is rejected at every start.
     - serious
     - The lock read leaves out bits 4 and 7; the tap converter's duty mismatch comes down to
       15 ps at the worst of ten samples.
     - ``wiltap_d2s`` over ten samples; ``logic`` with bits 4 and 7 flipped at lock.
     - pending, ``review_tap_duty``, ``logic``
   * - F9
     - The three tap-16 edges after the reference stops move Vc by 75 to 93 mV at the 500 uA
       pump, not the 19 mV of the plan.
     - moderate
     - The ``lor`` bench prints the kick.
     - ``lor``.
     - pending, ``bench_lor``
   * - F10
     - After a long stop the first tap pulses are 400 to 500 ps and pass an open strobe gate.
     - moderate
     - ``lor`` closes the strobe gate, which opens again at relock.
     - ``logic``; ``lor`` from a stop and a return.
     - pending, ``logic``, ``bench_lor``
   * - F11
     - The whole CI took 35.8 minutes on eight cores and 188 CPU-minutes, and the benches still
       to come would take it past 120 minutes on a smaller machine.
     - moderate
     - Record each bench's CPU minutes at each corner; keep the whole run under 60 minutes on
       eight cores.
     - README table of run times.
     - run times recorded in the README for the benches built
   * - F12
     - The tail current and vbp follow vdd, about 2 ps per mV of supply at tap 16 at tt, over the
       1.5 ps/mV that the supply-jitter budget allows.
     - serious
     - Supply rejection in the bias, shown as the stage delay's sensitivity to supply in the
       locked band at every corner.
     - ``delay_line`` prints ps/mV at tap 16; ``psij``.
     - pending, ``review_supply_rejection``

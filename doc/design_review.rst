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
     - built (lockdet, vcmon, the lock read of wiltap_ctrl); signoff run at 729d624: model
       assertions 0 at every corner, logic bench passes; the lock window measured alone is wider
       than planned (pending lockdet_window)
   * - R2
     - The eight odd multipliers give D and T/2 - D the same bits, so a stall at 5T/16 reads like
       lock, and band 4 can preset near 390 ps at ss_hot.
     - serious
     - A ninth sense flop samples tap 9 on tap 11. On target is exactly 227.3 to 250 ps.
     - ``delay_line`` prints each band's preset delay. ``logic``: band 4 at 385 ps must not lock.
     - built (sigflops bit 8, the nine-bit decode); logic case band4_385 passes (signoff run at
       729d624)
   * - R3
     - Keeping the highest band read short kept a band that tops out at 229.6 ps, and the loop
       rails.
     - serious
     - Adjacent bands' preset delays differ by at most a factor 1.15 at every corner.
     - ``delay_line`` prints the worst adjacent ratio. ``logic``: a 205/255 ps band table.
     - built; preset ratio 1.072, 1.074 and 1.072 at tt, ss_hot and ff_cold (delay_line, signoff run
       at 729d624, schematic); logic case presets_205_255 passes
   * - R4
     - A rejection stepped the band the way the harmonic pulled, into a band that cannot reach the
       target.
     - serious
     - The first rejection repeats the start in the same band. Only a second moves the band, the
       way the stall points.
     - ``model`` lock-time case with starts toward 4T and 2T.
     - built (one retry in the band, then a move by the signature); logic cases toward_2t and
       toward_4t pass and the model's drifted starts fail once at every corner (clean-clone signoff
       run at 0394888: logic_bench 0, harmonic_direction_fails 1 at tt and ff_cold, 2 at ss_hot;
       wiltap:spec:harmonic_direction_fails)
   * - R5
     - ``pfd_arm`` retimed on tap 0's falling edge left reset up to 570 ps late at ss_hot. At
       D = 229 ps (error -86 ps) tap 16 arrived before the release and was paired a period late.
     - serious
     - ``pfd_arm`` is retimed on tap 1's rising edge, which pairs start errors from -446 to +384 ps.
     - ``pfd_arming`` at every corner (rows ``pfd_pairing_early`` and ``pfd_pairing_late``);
       ``loop`` at ss_hot from -300 ps.
     - built; pfd_pairing_early and pfd_pairing_late met at every corner, and the loop at ff_cold
       pairs from a start about 440 ps early (signoff run at 729d624)
   * - R6
     - ``lor`` put the sequencer into reset, which holds Vc at the 0.9 V preset and moves a loop
       locked at 0.62 V by 280 mV within the droop window.
     - serious
     - ``lor`` turns the pump and the preset off inside ``wiltap_cp`` and clears the lock flag.
       Preset and code 0 belong to ``rst_n`` alone.
     - ``lor`` at -40 and 125 °C, locked away from 0.9 V. ``logic``: preset off while ``lor``.
     - built (pump and preset gating, the logic's lor flop); lor met at tt -40 °C, ss 125 °C and
       ff -40 °C from the bench's own start at 0.71 to 0.84 V, no figure at tt 125 °C, ss -40 °C and
       ff 125 °C, where no band reaches the target (signoff run at b26e6de, pending lor rows, G1);
       logic cases lor_relock_through_step3 and lor_search_relock_through_step2 pass
   * - R7
     - After the last reference edge, tap 16 delivers three unpartnered edges and the pump runs
       until ``lor``, 138 to 275 mV on C1.
     - serious
     - The PFD also resets when UP or DN has been high for about T/2. R2·C2 is at most 2 ns.
     - ``pfd_arming`` prints the timeout. ``lor`` prints the Vc change before the pump is off.
     - built; lor prints the Vc change before the pump is off, 76 to 134 mV at the three runs with
       a figure (signoff run at b26e6de, F9)
   * - R8
     - Tap 11 clocked all sense flops, so its extra 40 to 80 fF made phase 1 tens of ps late and
       bent the strobe spacing to 54 and 24 ps.
     - serious
     - Every tap's converter sees exactly the same load. Every other user hangs on the tap buffer,
       with dummies where a tap has none.
     - ``delay_line`` prints the largest tap-to-tap skew at lock. ``strobe`` holds every tap load.
     - built; the loop bench prints the largest tap-to-tap skew at lock, 0.44 ps at tt with the
       whole DLL and 1.21 and 0.86 ps at ss_hot and ff_cold, where every tap carries a tap dummy
       in place of the strobe path (signoff run at b26e6de), since the delay line now runs a
       section of identical stages; the strobe bench carries every tap load (the chain, the strobe
       path level and the tap wires) and reads the code spacing at every corner (README strobe
       table, doc/notes/strobe_bench.rst); with the drawn strobe path cells as extracted the
       strobe bench reads 22.95 to 52.83 ps of spacing at all seven points and the tap dummy
       carries the drawn legs' input wiring (clean-clone signoff run at 1c0ace7, the same figures in development runs at 3523294, extracted,
       doc/notes/strobe_layout.rst)
   * - R9
     - The spacing budget left out the static phase error. At 17 ps it moves code spacings to 67.9
       and 13.4 ps, and a strobe bench at exact lock hides it.
     - serious
     - Static phase error target 10 ps. The strobe bench searches Vc to 16D - 3T = ±10 ps.
     - ``strobe`` at both offsets at every corner.
     - settled error 4.33, 0.63 and 1.33 ps at tt, ss_hot and ff_cold (loop, signoff run at
       b26e6de, schematic), inside the 10 ps target; the strobe bench applies +20 and -20 ps
       through each code's taps after taking out the deck's own error (doc/notes/strobe_bench.rst);
       both offsets run at every corner and temperature end on the extracted cells (clean-clone signoff run
       at 1c0ace7, extracted)
   * - R10
     - ``rst_n`` jumped the selects to code 0 in one step, which shrinks the strobe low time to 78 ps
       from code 14.
     - serious
     - Restarts keep the code. ``rst_n`` closes the glitch-free gate in ``wiltap_sbuf`` at once, and
       the selects take code 0 two logic cycles later.
     - ``strobe`` with reset asserted at codes 4 to 14.
     - built (gate closed at once, selects at code 0 two cycles later; sbuf retimed gate); logic
       case reset_at_codes passes; the strobe bench asserts reset at codes 4 to 14 at ff_cold and
       reads its narrowest pulse at 574.7 ps with no runt over both walks and the resets
       (development signoff sim run at a4b321a, schematic), and at 610.3 ps on the extracted
       cells with the reset case and the upward walk (clean-clone signoff run at 1c0ace7)
   * - R11
     - At a gain of 0.01 a period the loop bench needs about 920 periods, 20 to 40 minutes a corner.
     - serious
     - Loop gain g at least 0.03 at every corner and band. The strobe bench changes a leg every
       two periods.
     - ``loop`` run time at tt, recorded in the README.
     - built in part: g = 0.076 to 0.094 at tt, 0.054 to 0.055 at ss_hot and 0.098 to 0.109 at
       ff_cold over the bands that reach 234.375 ps, with 0.023, 0.055 and 0.015 of headroom under
       half the stable limit (model fitted at each corner, clean-clone signoff run at a900620, schematic); the
       0.1 budget is passed at ff_cold and at ff 125 °C (0.112), while the headroom row holds; at
       b26e6de ff_cold reached 0.141, over its headroom
   * - R12
     - Make-before-break steps one logic cycle apart could put a drop and the next add in one strobe
       cycle, 497 ps.
     - minor
     - Each logic cycle changes at most one leg, so 625 - 39 - 50 = 536 ps.
     - ``strobe`` pulse width at every corner.
     - built; logic case codes_all_pairs (every code to every code) passes; the strobe bench walks
       every code up and down at one leg change a period (README strobe table); on the extracted
       cells its narrowest pulse reads 554.6 to 610.3 ps at six points and 0 at ss -40 °C, where
       the strobe buffer stops twice in the downward walk
       (wiltap:spec:strobe_pulse_width_ss_cold; clean-clone signoff run at 1c0ace7, the same figures in development runs at 3523294)

Loop stability up to g = 0.1 against 0.445 with three periods of latency, the loss-of-reference
timeout spread, switch leakage on C1 at 125 °C, C1's area and the power sum were worked through
and hold.

Second review
-------------

A second reading of the plan and the specification found the cases below by reading alone. The
rule each part must follow, and the case it must run, are written out in
``doc/rules_for_later_parts.rst``. The status column names the run that now covers each case, or
the key under which it stands in ``signoff/pending``.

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
     - built (logic flop); logic's lor cases and the model's lor_return_fails (0 at every
       corner, signoff run at 729d624) pass; the fault circuit_model_lor_resistor is caught by that
       row
   * - S2
     - The strobe bench judges spacing at ±10 ps of phase error while the loop row allows 30 ps;
       at 25 ps the largest spacing is about 65.7 ps against 62 ps, and pump mismatch is left out.
     - serious
     - The offset the strobe bench applies must cover the loop's settled error plus the pump and
       tap-path mismatch estimate at that corner, held by a project row on ``loop``.
     - ``strobe`` with that row, at every corner.
     - built: the strobe bench applies X = 20 ps, the 13 ps of the project row
       strobe_offset_cover on ``loop`` at every corner plus 5 ps of pump and 2 ps of tap-path
       mismatch; the loop settled at 0.48, 10.65 and 1.44 ps in the clean-clone run at a900620,
       and at 0.018 ps at tt with the drawn cells as extracted (loop, clean-clone signoff
       run at 1c0ace7); the strobe bench applies the same X on the extracted cells at every corner
       and temperature end (clean-clone signoff run at 1c0ace7, the same figures in development runs at 3523294)
   * - S3
     - After a start toward 2T from a wrong preset delay, "late or Vc high: down" moves to a faster
       band, which locks at 2T with the window and Vc flags clear, and the start ends in cal_fail.
     - serious
     - The band moves by the signature: short moves up, long moves down; the flags decide only
       when the signature reads on target.
     - ``model``: rejected starts from wrong preset delays toward 2T and 4T.
     - built in the logic (logic cases toward_2t and toward_4t pass, logic_harmonic_starts 0); the
       model case fails at every corner, 1 at tt and ff_cold and 2 at ss_hot, where a drift lies
       past the band range (clean-clone signoff run at 0394888;
       wiltap:spec:harmonic_direction_fails, doc/notes/model.rst)
   * - S4
     - cal_fail counts rejections since reset, so drift that forces a band change now and then
       raises it on a working part at the fourth change.
     - serious
     - A cal_fail counter of its own, cleared with the per-band retry count whenever lock is set;
       RESTARTS stays a status total.
     - ``logic``: rejections spread over several lock cycles do not raise cal_fail.
     - built; logic cases reject_counter and reject_spread pass (signoff run at 729d624)

Review of the first landing
---------------------------

The landed circuits, benches and the signoff run at 658ca86 were read against the specification
and the plan, and each case below was worked from the netlists' sizes and that run's figures. The
status column names the run that shows each repair, or the key under which an unmet part stands
in ``signoff/pending``.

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
     - reach, overlap, the 15 ps margin and the 1.15 ratio met at every corner, every point read
       (delay_line on the chain alone, signoff run at b26e6de, schematic); harmonic clearance
       missed at ff_cold (-14.4 ps), where a band spans about 1.6:1
   * - F2
     - At ss_hot the loop locks in band 0 at Vc = 1.17 V where the sweep puts the stage at about
       241 ps against 235.2 ps in the loop. One bench misrepresents the chain.
     - serious
     - Find the cause. The sweep's stage delay at the loop's settled Vc lies within 1 ps of
       (3T + error)/16 at every corner.
     - ``delay_line`` and ``loop`` at every corner, compared in a note.
     - met: the old sweep read each point before it had settled from its step of Vc
       (doc/notes/sweep_against_loop.rst); the chain-alone sweep in the loop's band at the loop's
       settled Vc lies +0.58, +0.22 and -0.19 ps from (3T + error)/16 at tt, ss_hot and ff_cold
       (delay_line and loop, signoff run at b26e6de)
   * - F3
     - Three Vc points a band hide a flat top, and the loop gain is unmeasured outside the band
       each corner starts in.
     - serious
     - Five points a band, the smallest and largest slope printed for the band that holds the
       target; the model computes the gain in every band.
     - ``delay_line``, ``model``.
     - built: five points a band and the slopes of the target band (delay_line); the model bench
       prints the gain of every band, g = 0.064 to 0.080 at tt, 0.046 to 0.047 at ss_hot and 0.084
       to 0.093 at ff_cold over the bands that reach the target (clean-clone signoff run at
       0394888, README loop gain table)
   * - F4
     - The loop settles 12.5 to 18.2 ps late, and at 18.2 ps the spacing budget sums to 63.3 ps.
     - serious
     - Static phase error 10 ps or less at every corner; the strobe bench applies the measured
       error.
     - ``loop`` at every corner; ``strobe``.
     - met: 4.33, 0.63 and 1.33 ps (loop, signoff run at b26e6de, schematic), project row
       phase_error_target
   * - F5
     - The pump isolates its down sources from vbn and then hangs a 45 um2 gate on vbn that the
       chain depends on, so a pump edit can break the delay line.
     - moderate
     - Size the bias lines' decoupling in ``wiltap_rbias`` from the bias pole; keep or drop the
       pump's mirror on evidence.
     - ``delay_line``, ``loop``.
     - built: the bias pole set at about 1.2 ns with no added decoupling, the 45 um2 gate dropped,
       the pump mirror kept on estimate (doc/notes/wiltap_rbias.rst); loop_gain_headroom 0.0315 to
       0.0629 and model_agreement 6.4 to 15.2 % at the corners (clean-clone signoff run at
       0394888); no run compared the pump with and without its mirror
   * - F6
     - The strobe gate latch in ``wiltap_sbuf`` is still open for 30 to 80 ps after the input
       rises, so at one or two codes an opening or closing cuts a pulse.
     - serious
     - Retime ``strobe_en`` with a negative-edge flop clocked by the interpolator output.
     - A ``wiltap_sbuf`` bench walking the enable across the input's rising edge in 5 ps steps;
       ``strobe`` with reset at codes 4 to 14.
     - built: negative-edge retiming flop and stop detector; sbuf_gate rows met at every corner
       (signoff run at 729d624); the strobe bench's reset case at ff_cold reads 574.7 ps at its
       narrowest pulse with no runt (development signoff sim run at a4b321a, schematic)
   * - F7
     - The Vc monitor trips at 5/18 and 13/18 of the supply, 1.235 V at ss_hot, under the 1.3 V
       top of the control range.
     - serious
     - ``vc_low`` between 0.45 and 0.5 V and ``vc_high`` between 1.3 V and vdd - 0.4 V at every
       corner.
     - A dc sweep of ``wiltap_vcmon`` alone, as a project row.
     - built: vcmon_trip rows met at every corner (signoff run at 729d624)
   * - F8
     - Signature bits 4 and 7 sample taps 78 ps from their falling edges, and the converters'
       duty mismatch is 34 ps rms, so about one part in eight is rejected at every start.
     - serious
     - The lock read leaves out bits 4 and 7; the tap converter's duty mismatch comes down to
       15 ps at the worst of ten samples.
     - ``wiltap_d2s`` over ten samples; ``logic`` with bits 4 and 7 flipped at lock.
     - lock read without bits 4 and 7 built (logic case flipped_bits_4_7 passes); the converter's
       duty mismatch is unmet, 167 ps at the worst of ten samples then and 25.2 ps in the clean-clone signoff run at 1c0ace7 (wiltap:spec:d2s_duty_mismatch)
   * - F9
     - The three tap-16 edges after the reference stops move Vc by 75 to 93 mV at the 500 uA
       pump, not the 19 mV of the plan.
     - moderate
     - The ``lor`` bench prints the kick.
     - ``lor``.
     - lor prints the kick: 76 to 134 mV at the three corner and temperature points with a figure
       (signoff run at b26e6de)
   * - F10
     - After a long stop the first tap pulses are 400 to 500 ps and pass an open strobe gate.
     - moderate
     - ``lor`` closes the strobe gate, which opens again at relock.
     - ``logic``; ``lor`` from a stop and a return.
     - built: lor closes the gate through the logic (logic case lor_no_gate_while_high, logic_bench
       0 in the clean-clone signoff run at 0394888) and sbuf closes itself after a stop; a
       transistor run of a stop and a return is not built
   * - F11
     - The whole CI took 35.8 minutes on eight cores and 188 CPU-minutes, and the benches still
       to come would take it past 120 minutes on a smaller machine.
     - moderate
     - Record each bench's CPU minutes at each corner; keep the whole run under 60 minutes on
       eight cores.
     - README table of run times.
     - met for its 60 minutes: the clean-clone run at 6aff640 took 33.9 minutes on eight cores,
       four runs at a time; its 128.8 CPU-minutes are over the 120 of G6 (ci_runtime)
   * - F12
     - The tail current and vbp follow vdd, about 2 ps per mV of supply at tap 16 at tt, over the
       1.5 ps/mV that the supply-jitter budget allows.
     - serious
     - Supply rejection in the bias, shown as the stage delay's sensitivity to supply in the
       locked band at every corner.
     - ``delay_line`` prints ps/mV at tap 16; ``psij``.
     - met: 0.93, 1.17 and 0.86 ps/mV at tt, ss_hot and ff_cold with the reworked bias, whose swing
       reference and 1:3 mirror at l = 1 um replace the core whose mirror gate lagged a step
       (delay_line on the chain alone, each step read against a twin run without it, signoff run at
       479b718, schematic; sixth attempt in doc/notes/supply_sensitivity.rst); 2.82, 3.19 and
       2.43 ps/mV at b26e6de; 0.96, 1.21 and 0.90 ps/mV for a supply step in the clean-clone
       signoff run at 0394888, but in the loop with 37 MHz ripple tap 16 moves about 1.8 ps/mV and
       the strobe 2.78, 3.05 and 2.54 ps/mV, so the budget is missed at the ripple's frequency
       (psij in the same run; wiltap:spec:supply_jitter_sensitivity, doc/notes/supply_jitter.rst)

Review of the calibrating loop
------------------------------

The landing that added the logic, the model, the ``lor`` bench and the bias rework was read at
3493a50, together with the signoff run of a clean clone of that commit and the ``model`` bench run
at the other temperature end of each process corner. Each case below names the run that shows its
repair, or the key under which it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - The bias's temperature share is an nfet with its gate near threshold, so its current grows
       exponentially with heat. It was sized so that ss_hot and ff_cold land on the same bands,
       and it reverses the delay's temperature coefficient elsewhere: at tt and 125 °C the slowest
       band reaches about 208 ps, at ff and 125 °C about 137 ps, and at ss and -40 °C the chain
       loses its edges. A typical die hot, a fast die hot and a slow die cold end in cal_fail.
     - serious
     - A bias whose stage delay at a fixed band and Vc moves little and in one direction from -40
       to 125 °C at every process corner, with no share set by a gate near threshold; reach,
       overlap and clearance at both temperature ends of every corner.
     - ``delay_line`` at ss -40 °C and ff 125 °C as well as the corners (project rows
       ``stage_delay_reach_ss_cold``, ``band_overlap_ss_cold``, ``harmonic_clearance_ss_cold`` and
       their ``_ff_hot`` pairs; the tt rows at -40 and 125 °C were removed under J5); ``lor`` with a
       figure at every corner and temperature.
     - built in part: the bias's fixed share is a swing reference (the source-gate voltage of a
       load-like lvt pfet across a ``res_high_po`` in a loop) with no temperature share, and the
       stage delay at a fixed band and Vc rises with temperature at every process corner
       (doc/notes/wiltap_rbias.rst); reach and overlap hold at all nine points, and clearance at the
       corners and at tt -40 °C and ss -40 °C, but not at tt 125 °C (-2.03 ps) nor ff 125 °C
       (-15.14 ps); ``lor`` gives a figure at five of six points, none at ss -40 °C; the model
       calibrates from reset at every corner and temperature end (``lock_time_temperature`` and
       the rows beside it, 587 to 1627 ns) (clean-clone signoff run at a900620, schematic; pending rows
       wiltap:spec:harmonic_clearance_ff_hot and the lor rows)
   * - G2
     - The ``lor`` run at tt and 125 °C measured a loop locked at 2T: tap 16 gave three edges after
       the last tap 0 edge where a 3T lock gives four, and the logic was deposited locked, so no
       check told 2T from 3T. The row was met on a harmonic lock.
     - serious
     - No ``lor`` figure unless the chain is at 3T at the stop; each run's start band and Vc come
       from a check made in the bench itself at the run's temperature.
     - ``lor`` at every corner and temperature end.
     - built: ``lor`` gives no figure unless four tap 16 edges follow the last tap 0 edge, and
       takes its band and Vc from its own stage check at the run's temperature; figures at tt
       -40 °C, ss 125 °C and ff -40 °C, none at tt 125 °C, ss -40 °C and ff 125 °C, where no band
       reaches the target (G1; signoff run at b26e6de, pending lor rows)
   * - G3
     - The tap converter's slicer offset against its replica threshold is about 46 mV rms, which
       moves each tap edge by about 35 ps rms, so a 78 ps phase gap carries about 49 ps rms of
       error and about one locked part in nine fails its lock read. The seventeen converters draw
       about 6.1 mW at tt against 3.5 mW of budget.
     - serious
     - A converter that slices differentially after enough gain, with at most 3 ps rms of
       rising-edge spread and 15 ps of duty error at the worst of ten samples, edges at every
       corner and temperature end, inside the power row; the model takes each tap's edge offset
       from the converter's deck.
     - ``d2s_duty`` over the samples; ``strobe`` over the samples.
     - built in part: an nfet pair into a pfet mirror whose output crosses its diode node at the
       differential crossing, one slicer for both outputs, no replica or ac coupling
       (doc/notes/wiltap_d2s.rst); edges at every corner and temperature end, and the delay line
       reads every point at ss -40 °C; duty error 26.4 ps at the worst of ten samples (was 166.7),
       8.26 ps rms of rising-edge spread, 48.9 to 199.5 ps of duty error at the temperature ends
       against 15 ps, 186 uA a converter at tt; the model takes each tap's edge offset and duty from
       the converter's deck (clean-clone signoff run at a900620, schematic; pending rows wiltap:spec:d2s_duty_mismatch,
       wiltap:spec:d2s_edge_spread, wiltap:spec:d2s_duty_ss_cold and wiltap:spec:d2s_duty_ff_hot)
   * - G4
     - ``rst_n`` sets band 4 and the preset in the instant it closes the strobe gate, which shuts
       only at its input's next falling edge, and a restart from lock does the same on one clock
       edge. A move from band 7 to 4 at ff_cold shortens a pulse in flight to about 507 ps.
     - serious
     - Band and preset hold until the gate has been shut for two logic cycles, as the selects
       already do, on ``rst_n`` and on every restart.
     - ``logic``: band, ``preset_en`` and the selects unchanged until two cycles after the gate
       closes; ``strobe``: reset at codes 4 to 14 at ff_cold in band 7.
     - built: band and preset have no asynchronous reset and move on the second logic edge after
       the gate closes; logic cases reset_codes (band 7, codes 4 to 14) and gate_first (the three
       restarts from lock) fail on the logic at af32112 (5 of 143 checks) and pass now
       (doc/notes/logic.rst); the strobe bench asserts reset at codes 4 to 14 at ff_cold in band 7
       with the band held: narrowest pulse 574.7 ps, no runt (development signoff sim run at
       a4b321a, schematic)
   * - G5
     - The PFD's T/2 timeout ramps a capacitor from a pfet whose gate sits near threshold, sized so
       that ss_hot and ff_cold agree. At tt and -40 °C a lone up pulse lasts 1.77 ns against
       0.65 ns at 27 °C, so it skips every other comparison and pumps almost three times the
       charge that R7 allows.
     - serious
     - A timeout set from delay stages biased like the chain, so that the loop holds it near T/2
       at every process and temperature; every timing block checked at both temperature ends.
     - ``pfd_arming`` and the PFD deck at -40 and 125 °C at every corner.
     - built: the timeout comes from a switched replica half-cell and one ``wiltap_dcell`` on the
       chain's ``vbn``, ``vbp`` and band bits (doc/notes/wiltap_pfd.rst); ``pfd_arming`` finds its
       own lock point and reads 605.3, 733.6 and 550.7 ps at the corners, 648.1 and 642.1 ps at tt
       -40 and 125 °C and 534.6 ps at ff 125 °C; at ss -40 °C the bench gives no figure because its
       window walk fails there, and a development run read 781.4 ps against 750 (clean-clone signoff run at a900620, schematic; pending row
       wiltap:spec:pfd_timeout_ss_cold); the lock window (R1) is a bench row behind the tap
       converters, 37 to 42 ps at the corners and 17 to 57 ps at the temperature ends (pending lock
       window rows)
   * - G6
     - The whole CI took 224 CPU-minutes, so a two-core machine needs about 115 of its 120 minutes,
       and the strobe bench as planned would add several hundred. Each whole-DLL run holds about
       3 GB, so eight at once fill the machine.
     - serious
     - At most 120 CPU-minutes for today's benches and 200 once the specification is built: the
       delay line on the chain alone, the loop in the specification's two runs, ``lor`` from lock
       without recovery periods, faults on short decks, and the strobe bench to the Verification
       table's plan (50 CPU-minutes).
     - The README's CPU table from the clean-clone run, summed.
     - open: the delay line on the chain alone, the loop in its two runs, ``lor`` from lock and the
       faults on short benches (``model_lor``, ``logic_harmonic``) are built; the loop's transistor
       run leaves out the strobe path where no power is read; but the clean-clone run at 6aff640
       took 128.8 CPU-minutes by ``time``, over 120, 58.1 of them in the loop's three transistor
       runs against the bench's 35 (ci_runtime; README run-time table;
       doc/notes/loop_integration.rst)
   * - G7
     - ``INBUF_PS``, ``D2S_PS``, ``SIG_APERTURE_PS`` and ``TAP_DUTY_PS`` were constants in the
       model that no deck fitted.
     - moderate
     - Fit each from a block deck at the corner, or remove those that cancel, with the reason in
       the model note.
     - ``model`` prints every fitted value.
     - built: ``INBUF_PS`` and ``D2S_PS`` removed because they move every tap alike and cancel in
       every comparison, ``TAP_DUTY_PS`` fitted from the stage deck, ``SIG_APERTURE_PS`` replaced
       by ``SIG_SAMPLE_PS`` and ``SIG_CLK_Q_PS`` from a deck of ``wiltap_sigflops``
       (doc/notes/model.rst); the model bench prints every fitted value

Review of the temperature rework
--------------------------------

The landing that reworked the bias, the tap converter, the PFD timeout and the lock detector was
read at b835fbc with a clean-clone signoff run of that commit and a held-out deck of the chain
with the whole strobe path. Each case names the run that shows its repair, or the key under which
it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - No row looked at the strobe path or the settled error at the temperature ends. At ss,
       1.71 V and -40 °C the converter adds about 200 ps of duty, so a strobe that follows its
       taps' falling crossings is high about 825 ps, 66 % duty, and low 386 ps after a make step.
     - serious
     - The strobe rows run as project rows at the temperature ends, and each block holds its own
       duty share at every point; the strobe's duty no longer comes from a tap's falling crossing
       (H7).
     - ``strobe`` at the temperature ends; ``sbuf_gate`` at all seven points.
     - built in part: the strobe rows stand at ss -40 °C and ff 125 °C (``strobe_*_ss_cold`` and
       ``_ff_hot``; the tt rows at -40 and 125 °C were removed under J5, where ss and ff bound
       them); at tt -40 and 125 °C the strobe reads
       1.66 and 1.47 % of duty error and 605.3 and 606.2 ps at its narrowest pulse while tap 0 is
       high 558 to 687 ps (development signoff sim runs at a4b321a, schematic); with the drawn
       cells as extracted every strobe row holds at tt -40 and 125 °C and ff 125 °C (1.07, 1.70
       and 1.61 % of duty error, 598.9 to 609.9 ps at the narrowest pulse), and at ss -40 °C the
       duty error reads 1.65 % and the spacing 22.95 to 52.83 ps, but the strobe buffer stops
       twice in the downward walk, so the narrowest pulse reads 0
       (wiltap:spec:strobe_pulse_width_ss_cold; clean-clone signoff run at 1c0ace7, the same figures in development runs at 3523294, extracted;
       ten lost spans on the schematic cells in the clean-clone signoff run at df95a15); the
       converter's own duty at the ends stays pending
       (wiltap:spec:d2s_duty_ss_cold and wiltap:spec:d2s_duty_ff_hot); the pump offset rows at the
       five points (pump_offset, pump_offset_ss_cold, pump_offset_ff_hot) read 6.11, 11.84 and
       7.04 ps at tt, ss_hot and ff_cold and 9.90 and 6.25 ps at ss -40 °C and ff 125 °C against
       13 ps, met (clean-clone signoff run at d676413, schematic)
   * - H2
     - The band search kept a band only when all nine signature bits read on target, so it held
       only for tap high times of about 569 to 681 ps.
     - serious
     - On target in the search is the lock read.
     - ``logic`` cases at 516, 569, 674 and 825 ps; ``model`` rejected starts at every point.
     - open: the search still keeps a band only on all nine bits; the model's lock time at ss -40
       °C reads 1627 ns against 587.1 to 727.1 ns at the other points (clean-clone signoff run at
       0394888, lock_time_ss_cold)
   * - H3
     - The power row reads the transistor DLL alone; the logic, about 209 flops at 100 MHz, adds
       about 1 to 1.2 mW.
     - serious
     - The IP's power is the DLL in lock plus the logic's power from the flow's report, held to
       15 mW; current recovered in the converters first, then in the logic.
     - ``loop`` at tt with the flow's power report.
     - built in part: the IP's power is the goal ip_power_mw, the power row plus the logic_power
       row of the logic's flow (routed wiltap_ctrl at tt_025C_1v80 in the locked state's activity
       from a gate-level run into lock), 14.63 + 0.706 = 15.34 mW against 15 mW (clean-clone
       signoff run at d676413; 19.39 mW at 0394888), with the current recovered in the pump, the
       clocks and the logic (J4); the converters' share is still to come (wiltap:goals:ip_power_mw)
   * - H4
     - The whole CI took 195.5 CPU-minutes before the strobe bench, and a strobe bench on most of
       the DLL's devices would cost 125 to 245 CPU-minutes against its 50.
     - serious
     - Measure a 20 ns run of the strobe deck first and build it on the chain at its lock point
       without the loop blocks; one leg change a period; runs at a time from the cores and memory.
     - The README's run-time table from a clean-clone run.
     - built in part: a 20 ns run of the deck at tt took 7.2 CPU-seconds a simulated ns in 2.3 GB
       (doc/notes/strobe_bench.rst); the deck holds the chain at its lock point and the strobe path
       alone; the walk changes one leg a period and reads each code in the period after its break;
       make test runs one run a core up to one a 2.8 GB of memory; the clean-clone signoff run at
       ee2ace0 took 331.7 CPU-minutes by time on an AMD EPYC with the flow, rj and psij, the strobe
       bench 163.2 of 342.7 in the run folders (J5, ci_runtime, README run-time table)
   * - H5
     - Run (b) of ``loop`` at ss_hot showed ten periods that began while the chain still settled
       from its deposited start.
     - moderate
     - The pump and the PFD stay off until tap 16 reads steady for three periods.
     - ``loop`` at ss_hot.
     - open: lock_corners reads 0 at ss_hot (clean-clone signoff run at 0394888;
       wiltap:spec:lock_corners)
   * - H6
     - A failed window walk in ``pfd_arming`` took the timeout and pairing figures with it.
     - moderate
     - Every row of the bench gets its own figure at every point.
     - ``pfd_arming`` at ss -40 °C.
     - built: each part of the bench prints its own figures, and the lock window is a bench of its
       own (``lock_window``), because signoff takes no figure from a command that fails; at ss
       -40 °C the PFD's timeout reads 781.4 ps (missed, wiltap:spec:pfd_timeout_ss_cold) and its
       pairing 550 and 625 ps (met) (clean-clone signoff run at ee2ace0); the window walk there
       found no window until the lock detector's clock nodes were refilled within the taps' low
       time (K1), and now reads 82.4 ps each way, over its 60 ps
       (wiltap:spec:lock_window_early_ss_cold)
   * - H7
     - Over mismatch a tap's own high time spreads about 37 ps rms with the chain in the deck, so a
       strobe whose falling edge follows a tap's falling crossing leaves 50 ± 4 % in 9 of 10
       samples.
     - serious
     - The strobe's falling edge comes from the rising crossing of the phase half a period later:
       muxes C and D (leg i on tap i with the enable of leg i XOR 8 of A and B), a second
       interpolator, and ``wiltap_sbuf`` as a set-reset stage on rising edges with matched set
       and reset paths (doc/notes/wiltap_sbuf.rst).
     - ``strobe`` over the ten samples; ``sbuf_gate`` at all seven points.
     - built in part: ``sbuf_gate`` reads 1.2 to 4.0 ps of duty error at the seven points and the
       strobe's duty error stays within 1.06 to 1.66 % at tt, ss_hot, ff_cold and tt -40 and 125 °C
       (development signoff sim runs, schematic); over the ten samples at tt seven give a figure,
       2.81 to 5.30 % of duty error against 4 % and spacings of 11.5 to 72.6 ps, from the taps'
       rising-edge spread (clean-clone signoff run at 8ff824c, schematic;
       wiltap:spec:strobe_duty_mismatch); the path costs 1.15 mW more (J4)

Review of the drawn strobe path
-------------------------------

The landing that drew the strobe path and built the strobe bench was read at 2d065d7 with a
clean-clone signoff run, a whole-DLL deck with a supply source per block at tt and a deck of the
chain with every tap on its tap dummy at each mismatch sample's own lock point.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - J1
     - The strobe buffer's pulse generators re-arm in about 495 ps at ss, 1.71 V and -40 °C, while
       the interpolator output is low only 457 ps at a steady code there and 260 to 425 ps after
       a downward make.
     - serious
     - Pulse generators whose re-arm is well under the shortest input low at every point.
     - ``sbuf_gate`` with stand-in lows of 457, 380 and 300 ps, a row on the shortest low that
       still sets and resets the buffer.
     - open (wiltap:spec:strobe_pulse_width_ss_cold)
   * - J2
     - A converter's duty error moves its rising crossing by about half that error, so single taps
       rise up to 48 ps off the line through their phase neighbours over the samples.
     - serious
     - A converter whose slicing node moves at least 20 mV/ps at the differential crossing.
     - ``d2s_duty`` over the samples; ``chain_match``.
     - open (wiltap:spec:d2s_edge_spread, wiltap:spec:d2s_duty_mismatch)
   * - J3
     - Each stage's crossing lies off the line through taps 0 and 16 by 14.8 ps rms over the
       samples, about 9.3 ps rms a stage against the 5 ps the spacing budget needs.
     - serious
     - Input pairs and loads sized for at most 5 ps rms a stage.
     - ``chain_match`` over the samples.
     - open (wiltap:spec:strobe_spacing_min, wiltap:spec:strobe_spacing_max)
   * - J4
     - The DLL draws 18.17 mW at tt with the drawn strobe path and the logic adds about 1.1 mW,
       against 15 mW.
     - serious
     - The pump's standing current, the enable flops' and sense flops' clocks and the logic's
       static registers brought to their shares, with a power split by block.
     - ``loop`` power run at tt with a supply source per block.
     - built: ``loop`` prints the split from run (d) with a supply source per block
       (``doc/notes/loop_integration.rst``, README power table). In the clean-clone run at d676413
       the DLL draws 14.63 mW at tt (``power`` met) and the clock-gated logic 0.706 mW
       (``logic_power`` met), 15.34 mW for the IP against the goal's 15 mW. The pump and C1 are a
       quarter (pump 0.86 mW; with the PFD, lock detector and Vc monitor 1.98 against 2.0), the
       enable flops' clocks stop at a static code (strobe path 2.46 against 2.6), and the sense
       flops are held by an enable in each latch's tail on ``sig_gate`` rather than a gate in tap
       11's clock line, which moved their sample point by 40 to 90 ps against the data taps (sense
       flops, divider and one-shot 0.34 against 0.5). The logic's static registers sit behind 20 kit
       clock gates. The converters' 5.18 mW against 3.2 is the rest (J2, G3,
       wiltap:goals:ip_power_mw)
   * - J5
     - The clean-clone run took 558 CPU-minutes by ``time`` at 1bd3d35 and 313 at 2d065d7 on a
       machine 1.7 times faster, against the plan's 200; on four cores the slower figure takes
       140 minutes against CI's 120. The rows at tt at -40 and 125 °C added two points to every
       block bench, seven in all, where the plan allows five.
     - serious
     - Five points for every block bench (the three corners, ss at -40 °C and ff at 125 °C),
       since ss and ff at the same temperature bound tt; the lock window a bench of its own, so
       that the PFD's rows keep their figures at ss -40 °C; the strobe samples' probe runs on the
       chain with every tap on its tap dummy; the loop's runs (b) and (c) without the strobe path
       at every corner and its power read in a short whole-DLL run at tt.
     - The README's run-time table from a clean-clone run, by ``time``, with the processor named.
     - built: ``.ci/run`` on a clean clone at ee2ace0 took 331.7 CPU-minutes by ``time`` (50.8
       minutes on eight cores of an AMD EPYC, 83 on four and 166 on two at that figure), against
       363.9 at 0394888 on the same processor; every figure of a row held in both runs is the
       same except those of the strobe samples (probe runs on tap dummies, within the walk's
       reading resolution) and the loop at tt (0.70 ps of tap skew from the tap dummies, the power
       18.11 against 18.1 mW); the second step, 200 CPU-minutes, is not met (ci_runtime, README
       run-time table)
   * - J6
     - The duty budget lists the input buffer and the chain's falling crossings, which the strobe
       no longer uses, and leaves out the static phase error, which makes a strobe from taps 0 to
       7 high T/2 + ε/2 and one from taps 8 to 15 T/2 - ε/2.
     - moderate
     - The duty budget restated for rising crossings.
     - ``strobe`` prints the duty at the nominal lock point and at ±X apart.
     - open (wiltap:spec:strobe_duty_mismatch)

Review of the lock at ss and -40 °C
-----------------------------------

A closed-loop transistor run at ss, 1.71 V and -40 °C, a point inside the specification's ranges
that no closed-loop row runs, showed the case below. Its repair names the runs that show it, and
the window rows that stay unmet at that point stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K1
     - At ss, 1.71 V and -40 °C the tap converters hold taps 0 and 16 high about 850 ps in the
       closed loop, so each is low about 400 ps, and the 1 um pfets that precharge the lock
       detector's clock nodes refill them only part way. Each latch then repeats its previous
       decision whatever the data. The loop settles at 3T but the flags hold (``late`` high for
       most of the run), so every start is rejected and the strobe gate never opens. The model locked there, because its
       window was fitted with 625 ps pulses, and the window rows read as a missing width.
     - serious
     - Precharge pfets of 2 um, which refill each clock node to 95 % of vdd about 330 ps after
       its tap falls at that point. The model's window is fitted with the taps' high time at each
       point, and a walk in which neither flag changes makes the model's detector keep its first
       decision.
     - ``lock_hold`` at the five points (rows ``lock_hold_settled`` and ``lock_hold_loss``) and
       the planted fault ``lockdet_precharge_narrow``; ``model`` at ss -40 °C
       (``lock_time_ss_cold``); ``lor`` at ss -40 °C; the ``loop_acquire`` deck at ss -40 °C
       in band 1, by hand.
     - built: with 1 um pfets ``lock_hold`` read 24 reads in lock with ``late`` set and one
       search start unseen at ss -40 °C, the model with the window at the taps' 840 ps never
       locked, and the ``loop_acquire`` deck in band 1 never set ``lock``, its taps high 852 ps;
       with 2 um that deck sets ``lock`` 120 ns after the preset's release and holds it to the
       end, every ``lock_hold`` row holds at the five points, the model's lock-time case reads
       727.1 ns there (a lock in band 0 at Vc 0.412 V, below its fitted range) and the ``lor``
       rows read 9.07 ns, 9.31 ns and 0.89 mV (clean-clone signoff run at a401fdf, schematic,
       with the fault caught; the ``loop_acquire`` runs by hand, note on the lock detector); the
       window there reads 82.4 ps each way against 60
       (wiltap:spec:lock_window_early_ss_cold)

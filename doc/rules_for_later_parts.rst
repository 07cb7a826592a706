Rules for the parts not yet built
=================================

The logic (``wiltap_ctrl``), the real-number model and its command bench, and the ``strobe``
bench are not built yet. A second review of the plan found the cases below by reading the plan and
the specification; none of them was simulated here, because the parts they concern do not exist
in this tree. Each rule is what the part must do when it is written, and each case must become a
run of that part. Until then each case stands in ``signoff/pending`` under the key named with it,
and in the second table of ``doc/design_review.rst``.

Loss of reference seen by the logic (S1, ``case_lor_return``)
-------------------------------------------------------------

``lor`` falls at the first reference edge after a stop, but ``clk_div8`` restarts with the
reference, so the logic's two-flop synchroniser can miss the whole ``lor`` pulse and stay in the
locked step with a drooped Vc.

Rule for the logic: ``lor`` sets a flop asynchronously. While that flop is set, the logic holds
``pump_en`` low and the lock flag low, whatever ``lor`` does. The flop is cleared only once the
sequencer has entered step 3 (acquire) or step 2 (band search) after the reference returned.

Case for the model bench: the loop locked, the reference stopped for 10 us, then restarted; the
logic must pass through step 3 (or 2) and set lock again, and must not show lock before that.

Strobe offset against the loop's own error (S2, ``case_strobe_offset``)
-----------------------------------------------------------------------

The strobe bench is planned to search Vc to 16D - 3T = +10 ps and -10 ps, but the loop row allows
30 ps. A half step between taps 11 apart moves by 11/32 of the error, so at 25 ps the largest code
spacing is about 39.1 + 18 + 8.6 = 65.7 ps against 62 ps, and the spacing budget closes only below
about 14 ps of error.

Rule for the ``strobe`` bench: the offset it applies must cover the loop's measured error at the
same corner. The ``strobe`` bench comes with a project row on the ``loop`` bench that holds the
magnitude of the settled phase error plus the estimate of pump and tap-path mismatch at or under
the offset that the ``strobe`` bench applies, at every corner. Pump mismatch is part of that
estimate, not left out of the strobe bench.

Where the loop stands: development runs of the reworked pump settled at 18.4, 15.4 and 13.5 ps at
tt, ss_hot and ff_cold (``doc/notes/wiltap_cp.rst``), all over the 10 ps the strobe bench was to
apply and near or over the 14 ps at which the spacing budget closes, so the settled error must come
down before the strobe rows can be met under this rule.

Direction of a band move after a harmonic start (S3, ``harmonic_direction_fails``)
----------------------------------------------------------------------------------

The PFD's reset after about T/2 pairs nearest edges, so a start toward 2T or 4T comes from a wrong
preset delay, for example a band kept through a long reference stop while the temperature moved.
At a preset D of 190 ps the loop pulls toward 2T, Vc rises, and the planned rule "late or Vc high:
down" moves to a still faster band, which locks at 2T with the window and the Vc flags clear.

Rule for the logic: the direction of a band move comes from the signature: read short, move the
band up (slower); read long, move it down (faster). The window and Vc flags decide the direction
only when the signature reads on target.

Case for the model bench: a rejected start made from a wrong preset delay (a band that pulls
toward 2T, and one that pulls toward 4T), which must end locked at 3T in the right band.

Rejections that raise cal_fail (S4, ``case_reject_counter``)
------------------------------------------------------------

Each band change forced by drift costs two rejections. If cal_fail counts every rejection since
reset, the fourth such change, perhaps days later, raises cal_fail on a working part.

Rule for the logic: cal_fail counts rejections in a counter of its own, cleared whenever lock is
set, together with the per-band retry count. The RESTARTS register stays a status total of
rejected starts since reset and raises nothing.

Case for the logic bench: more than eight rejections spread over several lock, drift and restart
cycles, each cycle ending in lock, must not raise cal_fail; eight rejections without a lock between
them must.

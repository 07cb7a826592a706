Input buffer
============

``wiltap_inbuf`` splits the CMOS reference at its input into an inverter branch and a pass-gate
branch, three and two inversions long, with a weak cross-coupled pair between them. Two earlier
forms missed the duty limit of 10 ps.

With one input inverter feeding both branches, that inverter's difference between its rising and
falling delays reached the differential output in full: 37 ps at tt with pfets twice as wide as
the nfets. A wider pfet cancelled it at tt but left 18 ps at ss_hot, because the balance of the two
devices moves with the corner. When the split is made at the input, the only unmatched element is
the first small inverter against the pass gate, and about half of that inverter's asymmetry is
left.

A differential pair comparing the reference with half the supply gave 78 ps at tt and 118 ps at
ss_hot. The tail node follows the CMOS input up to about 1.3 V on each rising edge and must be
discharged by the tail current after each falling edge, so the two edges see different delays.

Reference step at the fast corner
=================================

The loop command compares the transistor loop with the model on a 100 ps reference step, and the
row ``model_agreement`` holds their settling times within 20 % of each other. Settling is read
against a 5 ps band around the error's settled value before the step, held for six periods.

What was seen
-------------

In the clean-clone signoff run at 8ff824c, and again in CI at 7de0285, ``agreement_pct`` read
21.66 % at ff_cold (schematic), against 11.1 % in the clean-clone run at a900620. The transistors
settled in 32.91 ns and the model in 25.78 ns. The error of the transistors rose to 29.2 ps,
crossed zero 12 ns later and undershot to -5.1 ps, just outside the band, where it stayed for
another seven periods. The model rose to 25.9 ps and closed on its lock point without an
undershoot.

Cause
-----

With C1 at 10 pF the loop gain at ff_cold is 0.098 to 0.108 in the model (band 5 to 7), and the
transistor loop rings after a large step where the model does not. Three differences between them
were read from the run (loop bench at ff_cold, run folder of the clean-clone run at 8ff824c).

- The stepped wavefront runs the chain 38.7 ps faster than the one before it and the next one
  25 ps slower, so the PFD sees a fourth period of late error (36 ps) that the model, whose stage
  delay has no memory of the previous edge, does not.
- The chain's delay follows a step of vcf more slowly than the model's bias pole. In a chain-only
  deck at ff_cold (band 7, vcf stepped from 0.752 to 0.782 V), the transit from tap 0 to tap 16
  fits a single pole of 2.2 ns, or two poles of 1.2 and 1.05 ns, against the 1.54 ns that the
  model takes from the ac response of vbn. vbp alone has a 2.0 ns pole.
- The pump's charge per picosecond of extra pulse width is 662 uA up and 547 uA down at the lock
  point, from the Vc steps of the run, against 636 and 625 uA in the model's dc table.

Each of these alone, put into the model, moved its settling by less than a nanosecond, because
the model stays just below the gain at which it starts to ring. The transistors cross that gain
first, and the undershoot then decides the figure: 4.9 ps would have read about 23 ns, 5.1 ps
reads 32.9 ns. The four-leg tap load of the strobe path moved the undershoot across the band.

Fix
---

C1 takes a seventh 28.7 um square (11.7 pF at tt), which lowers the loop gain by a seventh at
every corner: 0.093 in band 7 at ff_cold, and 0.046 in band 0 at ss_hot against the 0.03 row. The
transistor loop at ff_cold then undershoots by 2.7 ps and settles in 24.27 ns, and the model in
27.71 ns, so ``agreement_pct`` reads 14.2 % (``signoff sim signoff/wiltap.toml loop --corner
ff_cold``, development run, schematic). An eighth square gave 15.2 % (25.51 and 29.39 ns).

The slower loop needs longer runs. At ss_hot the error approaches its static offset of about
-12 ps more slowly, and with 46 periods before the step the last 20 spread 5.34 ps, over the
lock rule's 5 ps, so the run gave no phase error (development run). The transistor run now holds
60 periods before the step and 42 after it. The other corners in development runs of the loop
bench with the seventh square (schematic):

====================== ============================ ============================
figure                 tt (46 and 42 periods)       ss_hot (60 and 42 periods)
====================== ============================ ============================
settling, transistors  30.87 ns                     36.91 ns
settling, model        31.72 ns                     38.64 ns
``agreement_pct``      2.73 %                       4.68 %
phase error            0.33 ps                      11.16 ps
spread before the step 1.16 ps                      1.40 ps
power                  16.46 mW                     not read
====================== ============================ ============================

In the clean-clone signoff run at cb78df7, with 60 periods before the step and 42 after it at
every corner, ``agreement_pct`` read 6.81 % at tt, 4.68 % at ss_hot and 14.78 % at ff_cold, and
the phase error 0.24, 11.16 and 1.31 ps.

At ss_hot the ten periods after the pump turns on still fail the correction check, as before
the change (pending row for ``lock_corners``). The model bench at ss -40 °C gave the same lock
time, 1627.1 ns, and a loop gain of 0.042 to 0.062 (development run, model fitted from the
schematic).

The architecture's block table gives C1 as 10 pF; the design now uses 11.7 pF.

wiltap_interp
=============

The interpolator sums two equal inverter halves into a blend node through a
series resistor each, with a small MIM capacitor on the blend node, and a
restoring inverter follows. The mux outputs feed it with deliberately slow
edges (20-80 % from 170 to 260 ps over the corners).

Slow edges turn any error of a CMOS switching threshold into duty error. In
this PDK the threshold of an inverter is almost the same absolute voltage at
every corner (0.88 to 0.95 V for any pfet to nfet ratio from 2 to 6), while
half the supply moves from 0.855 V at ss_hot to 0.945 V at ff_cold. Relative
to mid supply the threshold therefore moves by about 95 mV between those two
corners, and resizing does not remove it.

Two attempts failed on this. A blend capacitor of 8 to 32 fF driven by the
bare halves gave a midpoint error under 3 ps, but the interpolator alone then
spread by 30 to 50 ps of duty across the corners, because the blend edge was
set by the nfet or pfet current alone. Without a capacitor the duty spread
fell to about 12 ps, but the falling strobe edge of an odd code landed 8 ps
late at ff_cold, because the pfet of one half lost the fight against the nfet
of the other while their inputs disagreed.

The series resistors fix both. While the halves disagree they hold the blend
node near mid supply at every corner, and the restoring inverter, which sees
the slow blend edge with the same threshold error of opposite sign, cancels
most of the error made at the blend inputs. The midpoint error is then under
3 ps at every corner. The strobe now takes its falling edge from the rising
edge of a second interpolator half a period later (``wiltap_sbuf`` note), so
the interpolator's own duty no longer reaches the strobe, and only the match
of its rising-edge delay between the two copies does.

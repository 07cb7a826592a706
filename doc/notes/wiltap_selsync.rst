wiltap_selsync
==============

The select flop is a static master-slave flop that samples on the falling
edge of its own tap. The master is transparent while the tap is high and the
slave while it is low, so the leg enable can only move in the low phase of
its tap. A local inverter pair makes both clock phases, and its minimum input
is the whole load on the tap (about 1.1 fF).

A negative-edge TSPC flop was tried first and dropped. The select bit comes
from the logic clock and is asynchronous to most taps, so sooner or later its
edge lands on the sampling edge of some tap. TSPC has no regenerative node.
With the d edge on the clock edge at ff_cold, the first-stage node stopped
near 1.15 V, the output node stayed at about 0.8 V for a whole tap period and
the enable sat at 1.3 V while the tap was high. A second TSPC stage in series
did not cure it, because the output glitch of the first stage at the clock
edge broke the hold time of the second.

The static flop resolves through its keepers. In a sweep of the d edge in
10 ps steps across the sampling edge, the worst clock-to-q was 482 ps at
ss_hot and the enable still settled 118 ps before the next rising tap edge.

In ``wiltap_strobe_path`` only the flops of muxes A and B sample the select lines. Each flop of
muxes C and D samples the enable of leg i xor 8 of A or B at its own tap's fall, half a period
after that enable moves, so its setup is half a period less the first flop's clock-to-q and C
and D change in the same strobe pulse as A and B (strobe bench note, Duty at ss and
-40 °C).

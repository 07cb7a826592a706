wiltap_sbuf
===========

The strobe buffer passes the interpolator output (``in``) to the capture clock through an AND
gate and three inverters sized for the 100 fF load. ``strobe_en`` reaches the AND gate only
through a static negative-edge flop clocked by ``in`` itself, so the gate opens and closes only
while ``in`` is low and has settled before the next rising edge. Every pulse is then passed whole
or held back whole. The flop is the master-slave circuit of ``wiltap_selsync`` with its own local
clock inverters. Its minimum clock inverter, the AND input and the two minimum gates of the stop
detector below are the whole load on ``in``. A dynamic flop was not used for the reason given in
the ``wiltap_selsync`` note: the enable comes from the logic clock and lands on the sampling edge
at some codes.

Stop of the reference
---------------------

The flop retimes a closing ``strobe_en`` only at a falling edge of ``in``. When the reference
stops with ``in`` low, no such edge comes, and the logic's closing on ``lor`` would take effect
only after the first pulse of the return, which is short (review of the first landing, F10). A
stop detector therefore charges a 10 fF node through a long pfet while ``strobe_en`` and ``in``
are both low. After about 3 to 8 ns of such low time, depending on the corner, it clears the
master while its slave is transparent. A running strobe discharges the node in every high phase,
so in normal operation it never reaches the inverter threshold. Opening stays synchronous.

Gate bench
----------

``sbuf_gate`` drives ``wiltap_interp`` with both inputs on one phase through 200 ohm and
200 ps edges, and loads the strobe with 100 fF. ``strobe_en`` comes from a kit buffer. The run
starts with four periods and the gate open, stops the input low for about 15 ns with
``strobe_en`` closed 3 ns into the stop, and restarts it. The gate is then held open for about
ten periods, held closed for ten, and opened and closed 250 times for about two periods each, each
opening and each closing 5 ps later in the strobe phase than the one before, so that both edges
of the enable visit the whole period in 5 ps steps. The post script reads the narrowest pulse,
high or low, with a runt counted as a pulse of no width, and counts gate errors: no pulse before
the stop, pulses after the stop while closed, pulses lost while held open, pulses passed while
held closed, and walk cycles that pass no pulse or more than three. It also reads the buffer's
duty error as the strobe's high time less that of ``in`` while the gate is open.

Results from ``signoff sim`` of ``sbuf_gate`` at each corner on this tree (schematic):

========  ================  ===========  ==================
corner    narrowest pulse   gate errors  buffer duty error
========  ================  ===========  ==================
tt        621.8 ps          0            1.7 ps
ss_hot    618.5 ps          0            4.5 ps
ff_cold   624.2 ps          0            8.1 ps
========  ================  ===========  ==================

The narrowest pulse is the low or high time of the interpolator output itself, because no
opening or closing cuts a pulse. The 5 ps walk does not search for the flop's metastable point.
The ``wiltap_selsync`` note gives 482 ps as the worst clock to output of the same flop at ss_hot
in a 10 ps sweep of its data edge, with the output settled 118 ps before the next rising clock
edge.

Latch gate
----------

The first version gated with a latch transparent while ``in`` was low (review of the first
landing, F6). When ``strobe_en`` changed shortly before a rising edge of ``in`` the latch was still
open while the AND gate already conducted, so the pulse was cut. The same bench on that version
read a narrowest pulse of 362 ps at tt against the 500 ps of the pulse width row, in its version
without the stop phase. The retimed gate without the stop detector passed every walk step but let
the first pulse after the stop through (one gate error at tt).

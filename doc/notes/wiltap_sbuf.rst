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
ten periods and held closed for ten. In the walk that follows, each cycle of five periods and
10 ps opens the gate twice, 2.5 periods apart, for 1.25 periods each. The two openings of a cycle
sit half a period apart in the strobe phase and each moves 10 ps a cycle, the second 5 ps off
the grid of the first, so over 125 cycles the 250 openings together visit the whole period in
5 ps steps, and so do the closings. Every window is 312 ps longer than a period, so it holds one
sample of the enable clear of its edges. A walk with four openings a cycle of nine periods and
5 ps, windows 1.125 periods long, cost 10 % less, but at ss and -40 °C four of its openings,
each rising 57 to 72 ps before a falling edge of ``in``, passed no pulse. The flop took such a
rising enable one sample late, and the falling enable 1.125 periods later, 110 ps after the next
falling edge, one sample early, so the window held no sample at all.

The post script reads the narrowest pulse, high or low, with a runt counted as a pulse of no
width, and counts gate errors: no pulse before the stop, pulses after the stop while closed,
pulses lost while held open, pulses passed while held closed, and walk openings that pass no
pulse or more than one pulse for each falling edge of ``in`` that a window of their length can
span. It reads the phases of the walk on the enable source, since the edges of ``in`` and of the
buffered enable move by 2 to 3 ps with the gate's own load on them, and fails when the walk
leaves a gap wider than its step (``walk_step_ps``). It also reads the buffer's duty error as
the strobe's high time less that of ``in`` while the gate is held open.

The deck runs two transients. The held phases run first, to the gate's closing, at a 5 ps maximum
step, and give the duty error. The whole run with the walk follows at a 25 ps maximum step. The duty
error is a difference of two high times of about 630 ps and follows the step: at a 1 ps step it
reads 1.81, 4.40 and 8.55 ps at tt, ss_hot and ff_cold, at 5 ps within 0.06 ps of that, at 10 ps
(the single run of the earlier bench) 1.65, 4.46 and 8.14 ps, and at 25 ps with reltol 1e-4 1.68,
5.54 and 7.68 ps. The walk needs no such step to see a cut pulse or a runt, but it reads every pulse
width a few ps off. At ff_cold the whole walk at a 5 ps step read its narrowest pulse at 624.8 ps in
98 CPU-seconds of ngspice, the bench's 25 ps step at 620.0 ps, 4.8 ps short, and on 25 walk cycles
the 25 ps step took under a third of the 5 ps step's time. A 25 ps step with reltol 3e-4 read the
short walk 2.2 ps short instead of 2.9 ps and cost about a third more, which took ff_cold to 58 CPU-
seconds.

Results from ``signoff sim`` of ``sbuf_gate``, development runs in the ``h-blocks`` worktree
(schematic). ss_hot runs at 125 °C and ff_cold at -40 °C, so the other two ends are the rows
marked with a temperature.

==============  ================  ===========  ==================  ===========
corner          narrowest pulse   gate errors  buffer duty error   CPU seconds
==============  ================  ===========  ==================  ===========
tt              622.2 ps          0            1.8 ps              43
ss_hot          618.5 ps          0            4.4 ps              47
ff_cold         620.0 ps          0            8.5 ps              43
tt, -40 °C      621.9 ps          0            6.7 ps              46
tt, 125 °C      622.2 ps          0            3.4 ps              46
ss, -40 °C      609.9 ps          0            11.3 ps             42
ff, 125 °C      620.9 ps          0            1.2 ps              46
==============  ================  ===========  ==================  ===========

The earlier bench (one opening every four periods, 250 of them, a single run at a 10 ps step)
read 621.8, 618.5 and 624.2 ps, no gate errors, and 1.7, 4.5 and 8.1 ps in about 104 CPU-seconds
a corner. The CPU seconds are ``/usr/bin/time`` of ``signoff sim`` with the machine's other
cores busy with other runs. At ss and -40 °C the strobe's high time is 11.3 ps short of that of
``in``, over the 10 ps of the duty row, which runs at the corners' own temperatures only.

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

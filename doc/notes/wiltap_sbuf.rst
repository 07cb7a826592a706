wiltap_sbuf
===========

The strobe buffer is a set-reset stage on rising edges. Its input ``rise`` comes from the
interpolator of muxes A and B and sets the strobe, and ``fall`` comes from the interpolator of
muxes C and D, whose legs carry the selects of legs i xor 8, so ``fall`` rises half a period after
``rise``. The falling edges of both inputs play no part, and the strobe's high time is the spacing
of two rising crossings of the chain.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``rise``
     - in
     - interpolator of muxes A and B (``xinterp``), sets the strobe on its rising edge
   * - ``fall``
     - in
     - interpolator of muxes C and D (``xinterpf``), resets the strobe on its rising edge and
       clocks the gate flop
   * - ``en``
     - in
     - ``strobe_en`` from the logic
   * - ``out``
     - out
     - strobe into the 100 fF DQS capture clock load
   * - ``vdd``, ``vss``
     - supply
     -

Design
------

Each input drives a pulse generator: a three-input nand of the input and its inverse delayed by
three inverters. The pulse lasts 150 to 410 ps over the corners and temperature ends, long
enough for the state node and its inverse to flip, and it ends well before the other input's
pulse half a period later. The set nand's third input is the gate, and the reset nand's is tied
high, so the two nands are the same circuit with the same load.

The set pulse is active low and drives the state node's pfet. The reset pulse must be active
high for the state node's nfet, so the reset side has one inverter more. A single-ended stage in
which one input's rising edge raises the output and the other's lowers it always has this odd
inversion on one side. Its delay is matched by an always-on pass gate on the set side, which
delays without inverting. The state node's keeper is cut off in each half by the pulse that
drives against it, so neither pulse fights it. Two inverters then drive the 100 fF load at a
fanout near four.

Matching holds only if both paths carry equal shares of pfet and nfet delay, because the ratio of
the two moves with process and temperature. The set path rises through the state node's pfet and
the last stage's pfet, the reset path through its pulse inverter's pfet and the first buffer's
pfet, so every node is sized to rise as fast as it falls. The state node's pfet is 3.4 times its
nfet because its input edge is slower, and the buffers' pfets are 2.5 times their nfets. The
reset pulse inverter's pfet (0.74 um) sets the match.

The gate comes from two static master-slave flops, each the circuit of ``wiltap_selsync`` with its
own clock inverters. The gate flop on ``fall`` samples on the rising edge of ``fall``, where the
strobe falls, so the gate moves only in the strobe's low phase and settles half a period before the
next set pulse. Every pulse is then passed whole or held back whole. ``strobe_en`` comes from the
logic clock and can land in any flop's aperture, so it first passes an enable flop on the falling
edge of ``rise``, whose output ``en_rise`` has one and a half periods less the high time of
``rise`` to settle before the gate flop samples it (0.84 ns at ss_hot after the enable flop's own
336 ps from clock to output, in a development deck of the extracted cell). The gate flop therefore
samples a settled level. ``en_rise`` must also stay clear of the gate flop's sampling edge half a
period after the rising edge of ``rise``, which holds while the high time of ``rise`` and the
enable flop's clock to output together exceed half a period by more than the gate flop's hold time
(1.04 ns against 625 ps at ss_hot in the gate bench, whose inputs are high 700 ps like the taps'
545 to 857 ps in the strobe bench). The enable flop uses the same devices and clock inverters as
the gate flop, so both interpolators carry the same load. An enable now reaches the strobe two
periods less the high time of ``rise`` after its sample, about half a period later than with the
gate flop alone. In the strobe bench's reset case the selects jump two periods after the gate
closes, and the last pulse that the closing can pass ends at most two and a half periods less the
high time of ``rise`` after it, about 2.6 ns for taps high 545 ps. That pulse's edges reach the
buffer through the muxes and interpolators, about 1 ns behind their taps at tt extracted, so they
come from tap edges some 0.9 ns before the jump and no pulse is cut. The gate opens three periods
after the last jump, and its first pulse comes later still.

The enable flop is clocked by the falling edge of ``rise`` and not its rising edge, because the
drawn flop takes about 600 ps from its clock to its output at ss_hot, so a flop on the rising edge
handed the gate flop a level that was still changing at its sampling edge (design failure
"Enable flop on the rising edge of rise" in the strobe path layout note).

Stop of the reference
---------------------

The flop retimes a closing ``strobe_en`` only at a rising edge of ``fall``. When the reference
stops, no such edge comes, and the logic's closing on ``lor`` would take effect only after the
first pulse of the return, which is short (review of the first landing, F10). Each reset pulse
therefore refills an 18 fF node through a pfet, and while ``strobe_en`` is low a long nfet empties
it. The long nfet's gate is held at vdd and a minimum nfet switched by ``en_b`` sits under it,
because a long nfet switched itself dropped its channel charge onto the node when ``strobe_en``
opened and cleared the flops falsely. After 3.5 to 11 ns without a reset pulse (ff_cold and ss_hot)
the node passes the threshold of a skewed inverter and both latches of both flops are cleared. A
running strobe refills the node every period, and it falls by at most 0.65 V in a period at
ff_cold, so it stays 0.5 V clear of the threshold. The detector works whichever level the taps stop
at, because it watches the reset pulses and not an input level. In a development deck of the
bench's stand-ins stopped high for 15 ns, the gate closed 3.6 to 11.0 ns after ``strobe_en`` fell
and no pulse passed after the return at tt, ss_hot, ff_cold and ss at -40 °C. Opening stays
synchronous.

The detector clears both flops. The taps can return with either input first, and if ``fall``
came first, a gate flop cleared alone would take a stale open enable from the enable flop and
pass a pulse at the next ``rise``. The clear is released by the first reset pulse, after which
each flop samples the closed enable at its own edge.

Gate bench
----------

``sbuf_gate`` drives two ``wiltap_interp``, each with both inputs on one phase through 200 ohm
and 200 ps edges, the second half a period after the first, and loads the strobe with 100 fF.
The stand-ins are high 700 ps, as a tap of 56 % duty, so a strobe that followed a falling edge
would read 75 ps of duty error. ``strobe_en`` comes from a kit buffer. The run starts with four
periods and the gate open, stops both inputs low for about 15 ns with ``strobe_en`` closed 3 ns
into the stop, and restarts them. The gate is then held open for about ten periods and held
closed for ten. In the walk that follows, each cycle of five periods and 10 ps opens the gate
twice, 2.5 periods apart, for 1.25 periods each. The two openings of a cycle sit half a period
apart in the strobe phase and each moves 10 ps a cycle, the second 5 ps off the grid of the
first, so over 125 cycles the 250 openings together visit the whole period in 5 ps steps, and so
do the closings.

The post script reads the narrowest pulse, high or low, with a runt counted as a pulse of no width,
and counts gate errors: no pulse before the stop, pulses after the stop while closed, pulses lost
while held open, pulses passed while held closed, and walk openings that pass no pulse or more than
one pulse for each rising edge of ``fall`` that a window of their length can span. It reads the
phases of the walk on the enable source and fails when the walk leaves a gap wider than its step
(``walk_step_ps``). The pulses of each walk opening are counted from a period after it to a period
after the next opening, because an enable reaches the strobe about 1.8 ns after its sample and the
last pulse of an opening comes after the next opening begins. The run goes on 2 ns after the walk
so that the last opening's pulses are read. The duty error is the strobe's high time less the
spacing from each rising edge of ``rise`` to the next rising edge of ``fall`` (``spacing_ps``)
while the gate is held open. The held phases run first at a 5 ps maximum step and give the duty
error, and the whole run with the walk follows at 25 ps.

Results from ``signoff sim`` of ``sbuf_gate`` at each corner and with ``--at temp=-40,125``,
development runs in this worktree at 3e91236 (schematic). ss_hot runs at 125 °C and ff_cold at
-40 °C. The CPU seconds are ``/usr/bin/time`` of ``signoff sim``, the two temperature ends of a
process running side by side.

===============  ================  ===========  ===========================  ===========
point            narrowest pulse   gate errors  duty error (high - spacing)  CPU seconds
===============  ================  ===========  ===========================  ===========
tt               622.8 ps          0            +2.10 ps                     86
ss_hot           620.3 ps          0            -1.22 ps                     78
ff_cold          615.6 ps          0            -3.97 ps                     120
tt, -40 °C       620.4 ps          0            +2.02 ps                     121
tt, 125 °C       622.9 ps          0            +2.12 ps                     121
ss, -40 °C       621.6 ps          0            +2.88 ps                     110
ff, 125 °C       621.2 ps          0            -0.38 ps                     112
===============  ================  ===========  ===========================  ===========

The strobe's high time follows the rising-edge spacing within 4 ps at all seven points, against
the 10 ps of the duty rows, although the inputs are high 75 ps longer than half a period. From
the rising edge of ``rise`` to the strobe's rise takes 183 ps at ff_cold, 240 ps at tt and 325
ps at ss_hot, and the reset path takes the same within those few ps. The narrowest pulse is the
low or high time of the strobe itself, because no opening or closing cuts a pulse.

The cell has since been drawn and sized for its wiring (strobe path layout note), and it now
holds the enable flop and the stop detector's switched tail. Its schematic reads 607.3 to
614.9 ps of narrowest pulse and no gate error at all seven points, and a duty error of -5.98 to
-9.60 ps at tt and ff but -13.68 ps at ss_hot and -12.97 ps at ss -40 °C, because the sizes
balance the drawn wiring (development ``signoff sim`` runs at 99f0254, schematic). The
extracted cell holds every row at all seven points.

Duty from rising edges
----------------------

The former buffer passed the interpolator output through an AND gate, so the strobe's falling
edge was a tap's falling crossing. Over mismatch a tap's own high time is poorly held. In the
design review's held-out deck of the chain at its lock point with every tap's enable flops, both
muxes, the interpolator and the gated buffer, over the ten fixed-seed samples at tt, each tap was
high 647 ps on average at the mux output with 37.2 ps rms of spread, so the strobe's duty error
reached 10.4 % (review of the temperature rework, H7). The tap converter's duty rows at the
temperature ends are not met either (up to 208 ps at ss and -40 °C), and all of that error
reached the strobe through its falling edge. A rising crossing
moves only with the chain's delay mismatch and the converter's rising-edge spread, so the strobe
now takes both edges from rising crossings half a period apart. Its duty over mismatch is then
set by the spacing of taps i and i xor 8, which the strobe bench over the samples must show.

The cost is a second set of 32 enable flops, two more muxes and a second interpolator, and two
more legs and two more flop clocks on every tap converter (``wiltap_tapdummy`` copies four of
each). A development deck of ``wiltap_strobe_path`` alone on 16 phases (taps through 300 ohm with
50 ps edges and the chain's 6 fF wire, selects and ``strobe_en`` from kit buffers, code 0, the
100 fF load, tt, schematic) draws 2.52 mW from the path's own supply over six periods, against
1.37 mW for the former path of 32 flops, two muxes, one interpolator and the AND-gated buffer in
the same deck, so the path takes 1.15 mW more and its 2.5 mW share of the power budget by 0.02
mW. The four-leg tap load adds about 0.1 mW in the converters (``wiltap_d2s`` note). The two runs took 5.3 and
2.5 CPU-minutes. The ``loop`` bench at tt, whole DLL with the logic through d_cosim, reads
16.46 mW against the 15 mW of the power row, from 14.87 mW in the clean-clone run at a900620
(development ``signoff sim`` at 1b574ae, schematic), and it still locks with 0.42 ps of static
phase error. That run took 49.4 CPU-minutes against 25.4 before, because the deck holds about
3,900 devices.

Attempts
--------

The first set-reset stage matched a pass gate against a 0.84 um inverter, with a plain keeper on
the state node and a two-inverter buffer of 2/1 and 8/4 um. Its duty error ran from -1.7 ps at ff
and 125 °C to -19.4 ps at ss and -40 °C. The set path rose through the state node's pfet against
the keeper's nfet (46 ps against 28 ps for the reset side's fall at tt, 67 against 34 ps at ss and
-40 °C) and through the last stage's pfet into 100 fF, so it carried far more pfet delay than the
reset path and slowed whenever the pfets did. Narrowing the reset inverter flattened the
temperature trend but put ss against ff (9.5 to 29.4 ps). Cutting the keeper off during each
pulse, a faster buffer and pfets sized for equal edges at every node brought the spread to under
8 ps, and the reset inverter's width centred it.

The stop detector first charged its node from a long pfet while ``strobe_en`` was low and emptied
it on each reset pulse. Its slave clear pfet of minimum width lost against the slave keeper, which
left the gate open after a stop at tt (one gate error). With the node then moved to the reset
nand's output, a 0.84 um refill pfet and a clear taken straight from the node, a running strobe
with ``strobe_en`` low fell below the clear threshold between pulses at ff_cold, so the first
walk opening after the closed phase passed no pulse (one gate error). The 1.68 um refill pfet,
the 18 fF node and the skewed clear inverter cured it. Each refill pfet also loads the reset
nand, so a 0.84 um copy of the gate load sits on the set nand.

The former buffer's own bench read 1.2 to 11.3 ps of duty error against its input's high time at
the seven points, 11.3 ps at ss and -40 °C, over the 10 ps row. A latch gate before that, which
was transparent while its input was low, cut pulses when ``strobe_en`` changed shortly before a
rising edge and read a narrowest pulse of 362 ps at tt (review of the first landing, F6).

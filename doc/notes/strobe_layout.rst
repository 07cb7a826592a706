Strobe path layout
==================

The reorder mux ``wiltap_mux16``, the interpolator ``wiltap_interp`` and the
strobe buffer ``wiltap_sbuf`` are drawn by one Magic script,
``layout/strobe_path.tcl``, which ``make layout`` runs in batch before every
build. It writes ``build/layout/CELL.gds``, which is never committed. Every
device is a kit generator cell (the MOSFET, the 0.35 um high-resistance poly
and the MIM generators) placed by hand, and every wire is a straight named
segment. The schematics stay the hand-written files in ``cells/``, and LVS
holds the layouts to them device for device. A device wider than its row
(the strobe buffer's output stages and its state pfet) is drawn as equal
parallel columns, which LVS merges.

All three cells use the same row scheme. The nfets sit in a row over the vss
rail and the pfets in a row under the vdd rail, each rail on a continuous
substrate or n-well tap. Each device is drawn with its gate pads on li, so
that the gate of a column runs as an li strip from the nfet pad to the pfet
pad across the channel between the rows. Source and drain strips leave the
device on metal1, outward to a rail or inward to an m2 track in the channel,
and the shared drain of a column runs straight through the channel on metal1.
Horizontal wiring in a row is metal2 only, so a riser and a track never touch
except at a via. The MIM capacitors sit under the lowest vss rail, their top
plates brought up to the channel. The strobe buffer, the only cell of two rows,
joins them with vertical metal3 straps and one metal4 run between the rows.

The picture ``doc/plots/strobe_layout.png`` is made from the GDS by
``make layout-plot``.

The mux
-------

The mux stands in two rows of eight legs, legs 0 to 7 in the lower row and 8 to
15 in the upper one. The upper row is the mirror image of the lower row about
the vdd rail that they share, so the two halves of the tree carry the same
wiring and their pfet rows face each other. Each row holds its legs, pair
gates, quad gates and half gate in the in-order sequence of the tree (leg 0,
pair 0, leg 1, quad 0, leg 2 and so on), so every gate lies midway between its
two inputs and each right child is drawn as the mirror image of its left
sibling. Every leg therefore has the same wire length to its half gate. The
columns are 1.2 um apart, and a row is 47 columns wide.

The merge nor is split between the rows. Its nfet and the two pfets gated by
one half node stand in three columns in the middle of that half gate, between
its two halves, so the half node runs only across the half gate. The output
inverter stands beside the merge devices of the lower row, and the slow output
resistor lies under the lower vss rail, reached by a metal2 drop from the
inverter's drain. In the upper row the merge devices' inner and outer columns
are swapped, so that each of the two pfet stacks joins a top pfet of one row to
the bottom pfet of the other with one straight metal2 strap across the vdd
rail. The merge drains of the two rows meet on metal3 across both straps.

The nfets hang from the top of their row and the pfets stand on the bottom of
theirs, so every strip into the channel is as short as the narrowest device
allows and a wider device lengthens only its rail strips. Each channel holds,
from the nfets to the pfets:

============== ==================================================
track          contents
============== ==================================================
stack 0 and 1  series nodes of the leg, pair and half gates
pins           ``in`` and ``en`` pads of every leg (metal1)
level 0 to 3   leg, pair, quad and half nodes, each between vss shields
               (the merge node on the level 2 row inside the half gate)
pstack 0 and 1 series nodes of the quad gates and the leg pull-ups, under a
               shield
============== ==================================================

Equal wire length is not enough, because a column also crosses whatever
tracks of other nodes happen to run above it. Every gap of a level row is
therefore filled with vss metal tied to the shield above it, so each riser and
gate strip crosses the same metal whatever lies over its column. The two
series nodes of a split-stack gate sit on tracks of different height, so the
risers of the lower track are carried on to the upper one, and both carry the
same metal.

The tree gates are sized for this wiring (see ``cells/wiltap_mux16.spice``):
the pair gates at 1.6 times their first widths, because the tap-sized leg
drives the pair input, and the quad, half and merge gates at twice theirs. The
output inverter keeps its first size, so that the output resistor still sets
the edges into the interpolator.

The interpolator
----------------

The interpolator is mirror symmetric about its restoring inverter. The halves
for ``a`` and ``b`` stand on either side of it, each series resistor lies
outside its half, and the blend track joins the two outer resistor heads
through the restoring inverter's gate.

The strobe buffer
-----------------

The strobe buffer stands in two rows of the same scheme, one over the other,
each with its own rails. The lower row holds the stop detector, the enable flop,
the set half, the first buffer stage and half of the output stage. The upper
row holds the gate flop, the reset half and the other half of the output stage.
The reset half repeats the set half column for column directly above it, and
its nets take the same channel rows, so that ``rise`` and ``fall``, ``set_b``
and ``reset_b`` and the series nodes of the two nands carry the same wiring.
The pulse inverter is drawn as two columns over the two devices of the pass
gate, ``pidle`` stands over ``psetdummy`` and ``nstate`` over ``pstatea``. Both
rows have the eight channel rows that the flops need, because a lower row of
five left every set net lighter than its reset counterpart.

Both flops are drawn by one procedure, the gate flop at the left of the upper
row and the enable flop directly under it, each with its clock inverters
between it and its half, so the clocks run from the ``rise`` and ``fall``
inputs straight into the flops. The enable flop samples on the falling edge of
``rise``, so it takes the gate flop's channel rows with its two clock phases
swapped (``set_clock_b`` on the row of ``clock``, ``set_clock`` on the row of
``clock_b``), and both clock pairs carry the same wiring. ``rise`` and ``fall``
then take the top channel row of their halves, where no other track runs beside
them. The stop detector stands left of the enable flop, its long idle nfet
between the ``en_b`` switch under it and the tie column that holds its gate at
vdd, and the upper row is empty over it. ``en_rise`` goes up to the gate flop's
input on a metal3 strap beside the enable flop's output inverter, and the
``gate`` track reaches the set nand in about 15 um. The nets of both rows
(``gate``, ``en_rise``, ``state``, ``state_b``, ``out``, ``clear`` and
``clear_b``) meet on metal3 straps, and ``idle`` runs from the stop detector to
``pidle`` on metal4 between the rows. While drawing, the script checks every
gate pad against the risers beside it and every channel row for overlapping
tracks, and stops without writing the cell on a conflict.

Results
-------

Figures are from the extracted layout (capacitance only) unless the run names
the schematic. The cell figures come from ``signoff run
signoff/wiltap_strobe.toml --only drc,lvs,pex`` at 99f0254, the figures of the
strobe buffer with the gate flop alone from the same run at 5f3b15e and the
one-row figures from the same run at 7de0285.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``wiltap_mux16`` area
     - 2002.9 um² (2042.5 um² in one row)
   * - ``wiltap_interp`` area
     - 253.38 um²
   * - ``wiltap_sbuf`` area
     - 1614.0 um² (1217.3 um² with the gate flop alone, 1365.9 um² in one row)
   * - DRC
     - 0 errors in the KLayout deck and in Magic, every cell
   * - LVS
     - match, every cell
   * - mux leg, pair, quad nodes
     - 5.719 to 5.758, 9.157 to 9.172, 10.388 to 10.431 fF (6.16, 9.19 and
       10.12 fF in one row)
   * - mux half nodes
     - 9.420 and 9.364 fF (13.43 fF in one row)
   * - mux merge and drive nodes
     - 9.08 and 3.22 fF (7.99 and 3.48 fF in one row)
   * - mux series nodes a and b
     - pair 1.61 and 1.65, quad 2.82 and 2.82, half 2.27 to 2.34 and 2.36 to
       2.41, merge 2.33 and 2.34 fF
   * - mux tap inputs ``in0`` to ``in15``
     - 1.88 to 1.91 fF (2.08 to 2.09 fF in one row)
   * - ``half_a``, ``half_b``
     - 1.879 and 1.899 fF
   * - ``rise``, ``fall``
     - 4.49 and 4.62 fF (4.60 and 4.69 fF with the gate flop alone)
   * - ``set_b``, ``reset_b``
     - 5.21 and 5.21 fF (5.36 and 5.36 fF in one row)
   * - ``set_pulse_b``, ``reset_pulse``
     - 4.34 and 3.48 fF (4.98 and 3.67 fF in one row)
   * - ``state``, ``state_b``
     - 9.37 and 17.17 fF (11.3 and 18.5 fF in one row)
   * - ``gate``
     - 8.41 fF (13.5 fF in one row)
   * - ``clock``, ``clock_b``
     - 7.07 and 8.93 fF (8.2 and 9.7 fF in one row)
   * - ``set_clock``, ``set_clock_b``
     - 6.96 and 8.28 fF
   * - ``master``, ``master_b``, ``slave``
     - 6.52, 5.77 and 6.05 fF (6.9, 6.7 and 7.7 fF in one row)
   * - ``rise_master``, ``rise_master_b``, ``rise_slave``
     - 6.54, 5.65 and 5.99 fF
   * - ``en_rise``, ``en``
     - 8.13 and 5.02 fF
   * - ``idle``
     - 10.69 fF besides the 2 by 2 um MIM (9.24 fF with the gate flop alone)

The mux rows come from the same run at b10f06e, the one-row figures from the
run at 5f3b15e.

The mux delay was read in a development deck at tt, not part of the project:
the extracted mux with each input on its own 200 ohm resistor from one clock
source, one leg enabled at a time, loaded by the schematic interpolator and
5 fF. Each leg's delay is read from the clock's rising and falling crossing to
the output's in the second period after its enable, and the tree nodes of
leg 0 from the clock's rising crossing. The one-row mux had the first sizes,
the two-row mux and its schematic have the sizes of b10f06e:

.. list-table::
   :header-rows: 1

   * - figure
     - one row, extracted
     - two rows, extracted
     - schematic
   * - rising input to output
     - 697 ps
     - 572.8 to 574.0 ps
     - 376.0 ps (368.1 ps first sizes)
   * - falling input to output
     - 715 ps
     - 588.2 to 589.2 ps
     - 372.0 ps (362.8 ps first sizes)
   * - spread over the legs, rising and falling
     - 1.6 and 1.1 ps
     - 1.2 and 1.0 ps
     - 0.01 and 0.00 ps
   * - lower and upper row, rising
     - 
     - 573.3 and 573.6 ps
     - 
   * - lower and upper row, falling
     - 
     - 588.4 and 589.0 ps
     - 
   * - leg 0, pair 0, quad 0, half 0
     - 58.6, 150.4, 258.7, 372.1 ps
     - 63.1, 148.3, 230.1, 301.8 ps
     - 39.2, 87.1, 134.4, 175.0 ps
   * - merge, drive
     - 476.9, 543.2 ps
     - 369.5, 419.5 ps
     - 212.7, 236.0 ps

Each tree gate of the extracted two-row mux still takes 68 to 85 ps against 38
to 48 ps on the schematic, because a node's wiring (5.7 to 10.4 fF, most of it
column strips across the channel and the shields beside its track) still
outweighs the gates it drives. The schematic is 8 and 9 ps slower than with
the first sizes, because the leg now drives a larger pair input. Scaling the
quad, half and merge gates of the extracted netlist by a further 1.25 gained
only 20 ps rising and 14 ps falling before any growth of the rows, so those
sizes were kept. An output inverter of twice the width gained 18 ps rising and
11 ps falling, but on the schematic it moved the path bench's spacing error
from 1.56 to 1.60 ps (its duty error from 6.11 to 6.09 ps), so it keeps its
first size. The output's high time is
15.3 ps longer than its input's (18 ps in one row), which the strobe does not
see, because it takes both its edges from rising crossings.

The strobe buffer was read by ``signoff sim`` of ``sbuf_gate`` at each corner,
which runs its temperature ends too, on the extracted interpolators and strobe
buffer and on the schematics (development runs of ``signoff/wiltap.toml`` at
99f0254, 431 to 479 CPU-seconds a corner with its ends extracted and 419 to
466 on the schematic). The last column gives the schematic's narrowest pulse,
gate errors and duty error.

.. list-table::
   :header-rows: 1

   * - point
     - narrowest pulse
     - gate errors
     - duty error
     - schematic
   * - tt
     - 617.5 ps
     - 0
     - +0.17 ps
     - 613.5 ps, 0, -7.11 ps
   * - tt, -40 °C
     - 616.5 ps
     - 0
     - -0.86 ps
     - 613.2 ps, 0, -7.75 ps
   * - tt, 125 °C
     - 618.1 ps
     - 0
     - +5.41 ps
     - 614.9 ps, 0, -6.59 ps
   * - ss_hot
     - 595.7 ps
     - 0
     - +3.70 ps
     - 607.3 ps, 0, -13.68 ps
   * - ss, -40 °C
     - 598.0 ps
     - 0
     - +3.11 ps
     - 607.4 ps, 0, -12.97 ps
   * - ff_cold
     - 620.8 ps
     - 0
     - +0.37 ps
     - 610.1 ps, 0, -9.60 ps
   * - ff, 125 °C
     - 616.9 ps
     - 0
     - +7.15 ps
     - 614.8 ps, 0, -5.98 ps

The rows ask for at least 500 ps, no gate error and at most 10 ps. Every row
holds at all seven points on the extracted cell, with the duty error between
-0.86 and +7.15 ps. With the gate flop alone the same runs at 5f3b15e read
457.5 ps at ss_hot and a runt at ss -40 °C. On the schematic the narrowest
pulse and the gate errors hold everywhere, and the duty error holds at tt and
ff but reads -13.68 and -12.97 ps at ss (see the open failure below), against
-12.19 and -11.43 ps with the gate flop alone (a42ace3). The narrowest pulse at
ss_hot, 595.7 ps, is the first pulse of a walk opening. Such a pulse starts
about 30 ps later after its ``rise`` edge than a pulse of a running strobe
(most read 598 ps against a mean high time of 629.5 ps with the gate held
open), with no gate or enable edge within 400 ps of it; the cause is not
traced.

The bench ``strobe_path`` of ``signoff/wiltap_strobe.toml`` on the extracted
cells with the one-row mux (development ``signoff sim`` runs at 5f3b15e; the tt run at 27 °C had
the flop's forward inverter and gate driver still at 0.84/0.42 um, which play
no part with ``strobe_en`` held high):

.. list-table::
   :header-rows: 1

   * - point
     - spacing error
     - steps
     - duty error
     - CPU (s)
   * - tt
     - 3.48 ps
     - 35.96 to 42.55 ps
     - 6.35 ps
     - 364
   * - ss_hot
     - none (code 0 not settled)
     - 
     - 
     - 365
   * - ff_cold
     - 2.71 ps
     - 36.35 to 41.38 ps
     - 5.40 ps
     - 380
   * - tt, -40 °C
     - 4.33 ps
     - 35.48 to 43.39 ps
     - 5.53 ps
     - 738 for both ends
   * - tt, 125 °C
     - 2.42 ps
     - 36.65 to 41.36 ps
     - 11.74 ps
     -
   * - ss, -40 °C
     - none (two rises in code 0's read, not three)
     -
     -
     - 776 for both ends
   * - ss, 125 °C
     - none (code 0 not settled, as ss_hot)
     -
     -
     -
   * - ff, -40 °C
     - 2.71 ps (as ff_cold)
     - 36.35 to 41.38 ps
     - 5.40 ps
     - 826 for both ends
   * - ff, 125 °C
     - 2.02 ps
     - 37.05 to 40.91 ps
     - 11.96 ps
     -

The row asks for at most 9 ps. At ss_hot the strobe now rises at code 0, which
it did not with the one-row cell, but the second and third rises of code 0
differ by 0.53 ps, over the 0.5 ps that the post script allows for a settled
code, so the run gives no figure. At ss -40 °C code 0 shows only two strobe
rises in its read, so the strobe starts later than one period into the run
there. Both concern the first code after the operating point, and neither
has been traced yet. On the schematics with the new sizes the
bench reads 1.55 ps of spacing error and 5.91 ps of duty error at tt (331
CPU-seconds), against 1.58 and 2.42 ps before.

With the two-row mux the same bench reads (development ``signoff sim`` runs at
b10f06e, each temperature end as its own run with ``--at``):

.. list-table::
   :header-rows: 1

   * - point
     - spacing error
     - steps
     - duty error
     - CPU (s)
   * - tt
     - 2.52 ps
     - 36.62 to 41.59 ps
     - 4.53 ps
     - 386
   * - tt, -40 °C
     - 3.16 ps
     - 36.08 to 42.22 ps
     - 3.73 ps
     - 390
   * - tt, 125 °C
     - 1.47 ps
     - 37.59 to 40.53 ps
     - 10.09 ps
     - 344
   * - ff_cold
     - 1.59 ps
     - 37.54 to 40.66 ps
     - 4.03 ps
     - 374
   * - ff, 125 °C
     - 1.15 ps
     - 38.04 to 40.21 ps
     - 10.88 ps
     - 382
   * - ss_hot
     - none (code 0 not settled)
     -
     -
     - 396
   * - ss, -40 °C
     - none (two rises in code 0's read, not three)
     -
     -
     - 384

Every figure is smaller than with the one-row mux, and ff -40 °C is ff_cold.
At ss_hot the second and third rises of code 0 still differ by 0.55 ps
(0.53 ps with the one-row mux), and at ss -40 °C code 0 still shows two rises,
so those runs give no figure, as before. ss 125 °C, which read as ss_hot with
the one-row mux, was not run. On the schematics with the sizes of
b10f06e the bench reads 1.56 ps of spacing error and 6.11 ps of duty
error at tt (305 CPU-seconds), against 1.55 and 5.91 ps with the first mux
sizes. The duty error is 0.20 ps worse, and pair gates of 1.8/0.6 um and
1.5/0.5 um with the other sizes kept read 1.58 and 6.27 ps and 1.61 and
5.94 ps, so no pair width brings both figures back and the sizes were kept.

With the enable flop the strobe buffer opens about half a period later from
the operating point, and at ss_hot its first pulse came 4.5 ns into the run, so
the deck now makes its first switch three periods in. Its reads then showed
that at ss_hot a new code's first strobe rise comes 1.79 periods after its
switch on the extracted path (1.43 at tt), so a read that began half a period
after the switch held one rise of the old code, and its last two rises were
the new code's first rise, 7.5 ps late as after every switch, and its second.
Each read now begins a period after its switch. Development ``signoff sim``
runs of ``strobe_path`` at 1ef0189 (extracted, with the one-row mux) give:

.. list-table::
   :header-rows: 1

   * - point
     - spacing error
     - steps
     - duty error
     - CPU (s)
   * - tt
     - 3.52 ps
     - 35.95 to 42.58 ps
     - 3.75 ps
     - 380
   * - ss_hot
     - 6.51 ps
     - 34.69 to 45.57 ps
     - 10.51 ps
     - 343
   * - ss, -40 °C
     - none (code 2's last two rises differ by 0.54 ps)
     -
     -
     - 387
   * - ff_cold
     - 2.62 ps
     - 36.44 to 41.35 ps
     - 3.05 ps
     - 397

The row asks for at most 9 ps, and it now holds at ss_hot. At ss -40 °C codes
0 and 1 settle, but code 2's last two rises differ by 0.54 ps, over the
0.5 ps that the post script allows for a settled code, so the run gives no
figure.

With the three extracted cells (the one-row mux) in ``signoff/wiltap.toml`` and
the tap dummy carrying the drawn legs' input wiring, the strobe bench of the whole chain was
run at tt without the samples (``signoff sim signoff/wiltap.toml strobe
--corner tt --samples 0`` at 5f3b15e, 28.5 CPU-minutes, a 176.4 ns deck). At
27 °C it reads 22.49 to 61.15 ps of spacing, 1.39 % of duty error and a
narrowest pulse of 545.9 ps at the worse of the two offsets, with no runt, and
1409 ps from a tap's rise to the strobe's. Every row holds, but the largest
spacing sits 0.85 ps under its 62 ps limit. The schematics read 27.3 to
49.8 ps, 1.18 % and 568.4 ps (clean-clone signoff run at 8ff824c).

The same run's point at -40 °C stopped at the last read (code 0) with "no fall
within a quarter period of half a period after its read rise". Its walk ends
the run, and with the extracted path (1377.6 ps from a tap's rise to the
strobe's) the last strobe rise came 0.4 ns before the end of the record, too
late to show its fall. From 64a2f83 on, the reader skips a rise that cannot
show its fall. Read again from the same record with the mended reader, that
point gives 20.58 to 61.45 ps of spacing, 1.33 % of duty error and a narrowest
pulse of 589.1 ps at the worse of the two offsets (a 977 CPU-second deck),
against 26.0 to 52.1 ps, 1.66 % and 605.3 ps on the schematics.

With the two-row mux, the strobe buffer's enable flop and the fall muxes'
enables from muxes A and B, the strobe bench of the whole chain was run again
with the three extracted cells and the tap dummy's 7.6 fF (development
``signoff sim signoff/wiltap.toml strobe --samples 0`` runs at 87efa89, each
figure the worse of the two offsets):

.. list-table::
   :header-rows: 1

   * - point
     - spacing
     - duty error
     - narrowest pulse
     - CPU (min)
   * - tt
     - 29.11 to 47.96 ps
     - 1.15 %
     - 562.6 ps
     - 25.5
   * - tt, -40 °C
     - 27.86 to 48.12 ps
     - 1.25 %
     - 609.3 ps
     -
   * - tt, 125 °C
     - 27.84 to 46.83 ps
     - 1.71 %
     - 599.9 ps
     -
   * - ss_hot
     - 24.14 to 53.72 ps
     - 1.59 %
     - 555.9 ps
     - 18.3 (deck)
   * - ss, -40 °C
     - none (no strobe pulse)
     -
     -
     - 21.6 (deck)
   * - ff_cold
     - 29.84 to 46.72 ps
     - 1.13 %
     - 611.7 ps
     - 41.8
   * - ff, 125 °C
     - 28.16 to 47.57 ps
     - 1.64 %
     - 560.0 ps
     - 27.3

No run lost a pulse or gave a runt, and every figure but those at ss -40 °C
is within its row (ff_cold with the reset case in place of the downward
walk), with more margin than the schematics give at tt (27.3 to
49.8 ps, 1.18 %, 568.4 ps). At ss_hot the run stopped at the first read,
because the strobe began only about a period before it (the enable now passes
two flops) and its first pulse came 31 ps late, so the mean phase of the two
rises before the read straddled the phase wrap and read half a period off.
From 1212ae4 the start phase is the last rise before the read, and the ss_hot
figures above were read again from the same record with that reader.

At ss -40 °C the taps are high 854 ps and low 396 ps, and both blend nodes
stay at 1.70 V from the start, so the strobe never rises. A 16 ns copy of the
same deck that also wrote the enables and the mux outputs (development run in
/tmp, not part of the project) shows the legs of code 0 enabled and every tree
node switching, but the mux output behind its 16 um high-resistance poly
resistor falls only to 0.46 V in a tap's low phase, so the interpolator's
restoring inverter never switches. That mux output is in the next section.

The mux output stage at ss -40 °C
---------------------------------

A development deck of the path's core at ss, 1.71 V and -40 °C (in /tmp, not
part of the project) replays the recorded tap 0 waveform of that strobe run,
high 856 ps and low 394 ps, into muxes A and B and the same waveform 625 ps
later into C and D, with both interpolators, the strobe buffer and the top
level's 5 fF route estimates on the mux outputs. Read at half supply:

.. list-table::
   :header-rows: 1

   * - cells
     - mux output low, least level
     - interpolator output
   * - schematics
     - 343 ps, 0.19 V
     - low 294 ps, full swing
   * - drawn, resistor after the inverter
     - 233 ps, 0.46 V
     - stays above 1.70 V
   * - drawn, same, route estimate left out
     - 282 ps, 0.12 V
     - stays above 0.96 V
   * - drawn, output nfet on out past the resistor
     - 392 ps, 0.07 V
     - low 457 ps, full swing

Node by node in the drawn mux alone, the tap's 391 ps low phase shrinks to
280 ps before the resistor: the leg's pull-up takes 69 ps of it, the quad and
merge nors' pfet stacks 29 and 16 ps and the output inverter 12 ps, since each
of these edges is a pull-up through drawn wiring at a cold slow corner. The
resistor then filters what is left: its falling edge at ss -40 °C took 270 ps
from 80 to 20 % of the supply, so a 280 ps low reached only 0.46 V behind the
5 fF of the route.

Only the mux's rising edge carries timing, because the strobe takes its
rising edge from muxes A and B rising and its falling edge from muxes C and D
rising (design review H7). The output nfet therefore now drives ``out``
directly, past the resistor, and the resistor sits in the pull-up alone. In
the layout the nfet drain runs straight down on metal2 to the near head of the
resistor, which is the ``out`` pin, and the pfet drain runs over its row on
metal3 to the far head (DRC and LVS pass, ``signoff run
signoff/wiltap_strobe.toml --only lvs,pex,drc,faults`` at 3523294). In a deck of
one extracted mux and the interpolator, fed through 300 ohm with 60 ps edges
and loaded by the 5 fF route estimate:

.. list-table::
   :header-rows: 1

   * - point
     - output stage
     - delay rising / falling
     - 20-80 % rising / falling
   * - tt
     - resistor after the inverter
     - 562 / 597 ps
     - 271 / 260 ps
   * - tt
     - nfet on out
     - 591 / 501 ps
     - 301 / 91 ps
   * - ss, -40 °C
     - resistor after the inverter
     - 676 / 773 ps
     - 292 / 270 ps
   * - ss, -40 °C
     - nfet on out
     - 715 / 672 ps
     - 325 / 104 ps

The rising edge comes 29 to 39 ps later, because the pfet drain now carries
the metal3 run and the out node the nfet's drain. ``strobe_path`` on the
extracted cells (development ``signoff sim`` runs at 3523294):

.. list-table::
   :header-rows: 1

   * - point
     - spacing error
     - steps
     - duty error
   * - tt
     - 2.16 ps
     - 36.99 to 41.22 ps
     - 3.49 ps
   * - tt, -40 °C
     - 2.85 ps
     - 36.29 to 41.91 ps
     - 2.57 ps
   * - tt, 125 °C
     - 1.18 ps
     - 37.98 to 40.24 ps
     - 8.47 ps
   * - ss_hot
     - 2.34 ps
     - 36.84 to 41.40 ps
     - 3.81 ps
   * - ss, -40 °C
     - 3.81 ps
     - 35.49 to 42.87 ps
     - 2.51 ps
   * - ff_cold
     - 1.21 ps
     - 37.89 to 40.27 ps
     - 2.97 ps
   * - ff, 125 °C
     - 0.72 ps
     - 38.34 to 39.74 ps
     - 10.03 ps

Every point is within the row's 9 ps, ss -40 °C included, which gave no
figure before (code 2 did not settle there), and ss_hot falls from 6.51 to
2.34 ps. The duty error of this bench is that of ideal phase sources with the
converter's output stage, not a row.

The strobe bench of the whole chain with these cells (development ``signoff
sim signoff/wiltap.toml strobe --samples 0`` runs at 3523294, extracted, each
figure the worse of the two offsets):

.. list-table::
   :header-rows: 1

   * - point
     - spacing
     - duty error
     - narrowest pulse
     - lost spans
     - CPU (min)
   * - tt
     - 28.86 to 48.27 ps
     - 1.20 %
     - 561.8 ps
     - 0
     - 21.5
   * - tt, -40 °C
     - 29.24 to 47.44 ps
     - 1.07 %
     - 609.9 ps
     - 0
     - 13.4
   * - tt, 125 °C
     - 28.36 to 47.08 ps
     - 1.70 %
     - 598.9 ps
     - 0
     - 10.6
   * - ss_hot
     - 26.50 to 51.28 ps
     - 1.24 %
     - 554.6 ps
     - 0
     - 15.8
   * - ss, -40 °C
     - 22.95 to 52.83 ps
     - 1.65 %
     - 0
     - 2
     - 18.1
   * - ff_cold
     - 30.81 to 46.73 ps
     - 1.11 %
     - 610.3 ps
     - 0
     - 35.4
   * - ff, 125 °C
     - 29.76 to 47.00 ps
     - 1.61 %
     - 559.7 ps
     - 0
     - 22.3

The clean-clone signoff run at 1c0ace7 gave the same figures at every point.

At ss -40 °C the strobe now runs, and its spacing and duty error are within
their rows, but it stops twice in the downward walk (97.1 to 113.1 ns low and
113.1 to 120.5 ns high, with the gate open), so its narrowest pulse reads 0;
the schematic cells lost ten spans at the same point (clean-clone signoff run
at df95a15). Both blend nodes keep switching through those spans; it is
``wiltap_sbuf`` that stops. Each pulse generator is a nand of its input and
the input's inverse through three minimum inverters at l = 0.2 um, and at
ss -40 °C that chain's output takes about 495 ps to rise after the input falls
(363 ps to fall after it rises, which is the pulse width). In the downward walk
the blend nodes are low only 260 to 425 ps, a make adding the earlier phase to
taps low 396 ps, so the chain's output stays under the nand's threshold and
the pulses stop until the lows grow again. A replay of the recorded blend
nodes into the extracted strobe buffer alone (85 to 122 ns of that run, in
/tmp) gives the same two spans, and its re-arm devices (the first and third
inverters' pfets and the second's nfet) were widened in the extracted
netlist on both sides:

.. list-table::
   :header-rows: 1

   * - re-arm devices
     - lost spans
     - narrowest pulse
   * - as drawn (0.42 / 0.2 um)
     - 2 (16.2 and 7.2 ns)
     - 597 ps
   * - pfets only, 0.84 / 0.2 um
     - 3 (1.9 to 3.1 ns)
     - 576 ps
   * - pfets only, 1.26 / 0.2 um
     - 2
     - 555 ps
   * - 1.26 / 0.2 um
     - 2
     - 515 ps
   * - 2.0 / 0.2 um
     - 2
     - 473 ps
   * - 2.52 / 0.2 um
     - 2
     - 459 ps
   * - 0.84 / 0.15 um
     - 2
     - 551 ps
   * - 1.26 / 0.15 um
     - 0
     - 516 ps
   * - 2.0 / 0.15 um
     - 0
     - 401 ps

Only the short channels clear the spans, and with them the narrowest pulse
falls to 516 ps and, one size up, to 401 ps, against 500 ps (where the short
pulse comes from was not read). With 16 ps of margin at this one point and the
whole strobe buffer to check again at every other, the change was not taken
and the cell stays as drawn: the cure stays with the taps' duty
(wiltap:spec:d2s_duty_ss_cold), which leaves the taps high 854 ps there.

The loop bench at tt with the extracted cells (development ``signoff sim
signoff/wiltap.toml loop --corner tt`` at 3523294) meets every row it holds but
the power: lock at tt and in run (b), 0.018 ps of settled error, 6.37 % of
model agreement, and 18.1 mW against 15 mW, from 16.46 mW with the schematic
cells (clean-clone signoff run at df95a15); the drawn cells add 1.6 mW, not
broken down by node.

The extracted netlist names the kit's fixed-width resistor model
``sky130_fd_pr__res_high_po_0p35``, which LVS accepts for the schematic's
``sky130_fd_pr__res_high_po`` at w = 0.35 um. The two give the same resistance
(operating points at tt: 16.42, 16.88 and 17.88 kohm at l = 16 um and -40, 27
and 125 °C, 3.86, 3.95 and 4.15 kohm at l = 3 um; at ss -40 °C 18.08 kohm at
l = 16 um; development decks in /tmp), so the model is not what differs
between the schematic and the extracted mux.

Design failures
---------------

Tree levels without shields
   The first channel put the five level tracks 0.55 um apart with nothing
   between them. A node's track then ran beside the tracks of whichever
   ancestors happened to cover it, and the leg wiring spread from 4.33 to
   4.77 fF and the quad wiring from 7.71 to 8.75 fF. With 1.2 um columns and
   no shields the leg delays spread by 15.5 ps in the development deck. A vss
   shield between every two level tracks brought the spread to 4.5 ps.

Unequal series nodes and crossings
   With the shields the leg delays still spread by 4.5 ps rising and 4.8 ps
   falling, over the 4 ps share of the spacing budget. Moving every coupling
   capacitor to vss left 4.2 ps, and giving every node of a level and both
   series nodes of each gate the same capacitance brought it to 0.07 ps, so
   the spread came from static load. The series nodes differed by up to
   0.41 fF, because their tracks lay at different heights, and the nodes of a
   level by up to 0.16 fF, from the tracks of other nodes crossing their
   columns. The carried-on risers, the shield beside the pfet stacks and the
   vss fill fixed both (1.6 ps and 1.1 ps).

Strobe buffer halves far apart
   The first strobe buffer put the buffers between the state node and the
   reset half and ``pidle`` with the rest of the stop detector, so
   ``reset_pulse`` and ``reset_b`` ran across the cell. Its ``sbuf_gate`` run at
   tt read 103.8 ps of duty error and 250 gate errors. The mirrored floorplan
   replaced it.

Flop nodes through the stop detector
   The clear devices first sat at the end of the stop detector, so ``master``
   and ``slave`` ran across it with 10.4 and 9.3 fF of wiring. No walk opening
   of ``sbuf_gate`` passed a pulse at tt (250 gate errors), while the gate held
   open passed every one. With the clear devices between the two latches the
   nodes carry 6.9 and 7.7 fF and the gate errors are gone at tt.

Strobe buffer in one row
   The set-reset stage was first drawn in one row of columns, sized without
   wiring. Its ``sbuf_gate`` run at tt read a narrowest pulse of 386.8 ps and
   24.06 ps of duty error, with four runts and six gate errors at -40 °C, and
   at ss_hot code 0 of ``strobe_path`` gave no strobe rise. Twelve channel rows
   made every column's strips long, and ``gate`` ran across the cell with
   13.5 fF. The two-row floorplan replaced it, with the sizing changes below.

Rows of unequal height
   The first two-row cell gave the lower row only the five channel rows its
   nets need. Every set net was then lighter than its reset counterpart, and
   ``sbuf_gate`` at tt read 38.4 ps of duty error. A development deck of the
   bench's first periods put the set path (``rise`` to the strobe's rise) at
   392.2 ps and the reset path at 430.6 ps. Eight channel rows in both rows
   brought the difference to 25.9 ps.

Pulse inverter slowed by its wiring
   With equal rows the pulse stage still took 64.8 ps on the set side against
   82.5 ps on the reset side (37.4 and 38.5 ps on the schematic), because the
   wiring of ``reset_b`` and ``reset_pulse`` slows an inverting stage more than
   it slows the pass gate. Drawing the inverter as two columns left the
   difference at 27.3 ps. The inverter's pfet went from 0.74 to 1.1 um, which
   put the two paths 1.1 ps apart in the same deck and the duty error at
   2.81 ps in ``sbuf_gate`` at tt.

Master resolving late
   An enable that changes close to the flop's sampling edge leaves ``master``
   near mid-supply, and through its drawn wiring the latch then resolved so
   late that ``gate`` rose during the next set pulse. At tt the narrowest
   pulse read 477.2 ps, where ``strobe_en`` rose 27 ps before the rising
   crossing of ``fall`` and the strobe rose 128 ps later than in a settled
   period. A master
   keeper of minimum length (0.15 um against 0.3 um) gave 542.3 ps. After the
   clock fix below the same case came back at 489.8 ps, with the enable 69 ps
   after the crossing, and a forward inverter and gate driver of 1.68/0.84 um
   (against 0.84/0.42 um) gave 555.6 ps.

Flop clock and stop detector at ss_hot
   At ss_hot the extracted cell passed no pulse once the gate had been closed.
   ``clock_b`` carries 8.6 fF of wiring, and through the minimum pfet of its
   inverter it reached only 1.43 V in the low phase of ``fall``, so ``master``
   rose to 0.99 V in its short transparent phase and its keeper pulled it
   back. The same run showed the stop detector too slow, because the idle
   route adds about 10 fF to the 18 fF node. The clock inverter's pfet (and
   its copy on ``rise``) went from 0.42 to 1.26 um, the master pass gate from
   0.42 to 0.84 um and the idle MIM from 3 by 3 to 2 by 2 um, after which the
   gate opens and closes at ss_hot without a gate error.

Pulses cut at ss
   At ss_hot and at ss -40 °C the late resolution of the master still cut
   pulses: 457.5 ps at ss_hot, where ``strobe_en`` rose 118 ps after the
   rising crossing of ``fall`` and the strobe rose 133 ps later than in a
   settled period, and a runt at -40 °C. The flop had half a period to resolve
   an enable that lands in its aperture, and the drawn wiring made its latch
   too slow for that at the slow corner. An enable flop on ``rise`` ahead of it
   now takes that hazard (next failure).

Enable flop on the rising edge of rise
   A first flop on the rising edge of ``rise``, clocked by the copy of the
   clock inverters that already loaded ``rise``, was to hand the gate flop an
   enable that settled half a period earlier. Its ``sbuf_gate`` run at ss_hot
   read a narrowest pulse of 545.7 ps, and 9.49 and 10.49 ps of duty error at
   ss_hot and ss -40 °C (development runs on a42ace3). A development deck of
   the extracted cell at ss_hot, its enable walked across the sampling edge in
   3 ps steps, showed why. The clock phases take up to 400 ps to settle
   through their drawn wiring, so the flop took 603 ps from the rising
   crossing of ``rise`` to ``en_rise`` for an enable in time and up to 1.8 ns
   for one in its aperture, and ``en_rise`` often changed at the gate flop's
   own sampling edge. Clock inverter nfets and second-stage inverters of twice
   the width and master keepers of 0.84 um cut that to about 430 ps, but the
   5 ps walk still found an enable whose ``en_rise`` reached the gate flop in
   its aperture (439.5 ps at ss_hot). The enable flop now samples on the
   falling edge of ``rise``, which leaves its output one and a half periods
   less the high time of ``rise`` to settle, and the clock inverters are back
   at their former sizes. The wider master keepers stay, with master clears of
   0.84 um, because a master left short of the rail by a late enable took some
   500 ps to reach it through a keeper of minimum width, and clocked keepers do
   not fight the pass gate.

Duty centred for the enable flop
   With the enable flop the drawn cell's duty error rose by about 1.5 ps,
   because the copy of the clock inverters on ``rise`` now switches the same
   load as the one on ``fall``, and read 10.42 ps at ff 125 °C. The pulse
   inverter's pfet went from 1.1 to 1.2 um, which moved the duty error at
   ss_hot from 9.36 to 3.92 ps.

False clear when the gate opens
   On the schematic at ff_cold the walk lost 117 of its 250 openings (81 at
   ff 125 °C, development ``signoff sim ... --schematic`` run at 5da2224).
   The stop detector's long nfet was switched by ``en_b`` itself, and when
   ``strobe_en`` opened, its channel charge fell onto ``idle``, which dropped
   from 1.38 to 0.33 V within 250 ps, so ``clear`` rose and held both flops
   cleared until the next reset pulse. The enable flop then sampled a cleared
   master, and the clear nfet pulled ``strobe_en`` itself to 0.5 V through the
   open master pass gate. The drawn cell hid it with 10 fF of wiring on
   ``idle``. The long nfet now stays on with its gate at vdd, and a minimum
   nfet switched by ``en_b`` sits under it, so only that switch's small
   channel charge moves when the gate opens.

Schematic duty error at ss (open)
   The sizes balance the drawn wiring, which the schematic lacks, and at ss
   the schematic and the extracted cell lie about 17 ps apart. With the gate
   flop alone the schematic already read -12.19 ps at ss_hot and -11.43 ps at
   ss -40 °C (development ``signoff sim ... --schematic`` run of a42ace3, 6.2
   CPU-minutes), against 10 ps, while the extracted cell read 7.97 and
   9.14 ps. No width of the pulse inverter meets both, so it is set for the
   drawn cell, which is what is built and what ``signoff/wiltap.toml``
   simulates. Most of the difference is the wiring of ``reset_b`` and
   ``reset_pulse`` around the pulse inverter, which slows an inverting stage
   more than the pass gate of the set side. A set side whose delay stage
   carries the same wiring share as the reset side's inverter would cure it.

Mux tree in one row
   The first mux stood in one row of 93 columns with the first sizes. Its
   10 um channel held five level tracks between six shields, and each half
   node ran 27 columns to the merge gate in the middle of the row, so the leg,
   pair, quad and half nodes carried 6.2, 9.2, 10.1 and 13.4 fF, most of it
   column strips across the channel and the shields beside each track
   (3.2 of the 6.2 fF of a leg node go to vss). The development deck read
   697 ps rising and 715 ps falling against 368.1 and 362.8 ps on the
   schematic, each tree gate taking about 100 ps. Two rows of eight legs drop
   one level track from each channel, the merge gate split into the middle of
   the half gates cuts the half nodes to 9.4 fF, and the tree gates at 1.6 and
   2 times their first widths give 573.5 and 588.8 ps.

Merge stacks through a row
   The first two-row mux repeated the lower row above it unmirrored, with the
   merge stacks on the pfet stack tracks and metal3 straps between the rows.
   Each stack then crossed the whole channel of the upper row and carried
   5.47 or 5.34 fF. The stack of the enabled half follows the merge node, so
   it loads the merge gate. With the output inverter at twice its width the
   development deck read 559.1 ps rising and 579.5 ps falling, the legs of
   the upper row about 1 ps slower than those of the lower row. The upper row
   mirrored about the shared vdd rail puts both pfet rows side by side, and
   with the upper merge columns swapped each stack is one straight strap
   across the rail (2.33 fF), which gave 555.6 and 577.5 ps with both rows
   within 0.3 ps of each other.

Mux output behind its resistor at ss -40 °C
   With the resistor between the output inverter and ``out``, both edges
   passed through it, and at ss -40 °C, where the taps are low only 396 ps
   and the drawn tree shortens that low to 280 ps, the output swung only to
   0.46 V and the interpolator never switched, so the whole-chain strobe bench
   gave no strobe there. The output nfet now pulls ``out`` down directly and
   the resistor slows the rising edge alone, which is the only edge that
   carries timing.

Extracted mux delay (open)
   The two-row mux is still 198 ps slower rising and 217 ps slower falling
   than its schematic, because every tree node still carries more wiring than
   gate load. The channel is set by its nine tracks and six shields, and a
   narrower one needs the level tracks on fewer rows, for example the leg
   nodes beside the pin pads, or closer shields, whose coupling to vss then
   grows.
   With the output nfet on ``out`` past the resistor (3523294) the rising
   delay grows by 29 ps at tt and 39 ps at ss -40 °C in the one-mux deck
   above, and the falling delay, which carries no timing, shrinks by 96 and
   101 ps.

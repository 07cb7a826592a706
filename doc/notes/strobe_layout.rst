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
Horizontal wiring is metal2 only, so a riser and a track never touch except
at a via. The MIM capacitors sit under the vss rail, their top plates brought
up to the channel.

The picture ``doc/plots/strobe_layout.png`` is made from the GDS by
``make layout-plot``.

The mux
-------

The sixteen legs, the eight pair gates, the four quad gates, the two half
gates and the merge gate stand in one row in the in-order sequence of the
tree (leg 0, pair 0, leg 1, quad 0, leg 2 and so on), with the output inverter
between the two halves of the merge gate. Every gate therefore lies midway
between its two inputs, and each right child is drawn as the mirror image of
its left sibling, so every leg has the same wire length to the output. The
columns are 1.2 um apart. The channel holds, bottom to top:

============== ==================================================
track          contents
============== ==================================================
stack 0 and 1  series nodes of the leg and pair gates
pins           ``in`` and ``en`` pads of every leg (metal1)
level 0 to 4   one track a tree level, each between vss shields
pstack 0 and 1 series nodes of the quad and merge gates, under a shield
============== ==================================================

Equal wire length is not enough, because a column also crosses whatever
tracks of other nodes happen to run above it. Every gap of a level row is
therefore filled with vss metal tied to the shield above it, so each riser and
gate strip crosses the same metal whatever lies over its column. The two
series nodes of a split-stack gate sit on tracks of different height, so the
risers of the lower track are carried on to the upper one, and both carry the
same metal. The slow output resistor lies under the vss rail, reached by a
metal2 drop from the output inverter's drain.

The interpolator
----------------

The interpolator is mirror symmetric about its restoring inverter. The halves
for ``a`` and ``b`` stand on either side of it, each series resistor lies
outside its half, and the blend track joins the two outer resistor heads
through the restoring inverter's gate.

The strobe buffer
-----------------

The strobe buffer is one row of columns with every net on a channel row of
its own (two nets share a row only where they do not overlap). The set half
and the reset half mirror each other about the two buffer stages, so that
``set_b`` and ``reset_b``, their series nodes, and the loads of ``rise`` and
``fall`` carry the same wiring. ``psetdummy`` faces ``pidle`` and the clock
inverter copy on ``rise`` faces the flop's clock inverter on ``fall``, as the
schematic intends. The gate flop and the stop detector follow the reset half.
While drawing, the script checks every gate pad against the risers beside it
and every channel row for overlapping tracks, and stops without writing the
cell on a conflict.

Results
-------

All figures are from the extracted layout (capacitance only, ``signoff
extract signoff/wiltap_strobe.toml``) unless the run names the schematic.

=========================== =============================== ===============================================
figure                      value                           run
=========================== =============================== ===============================================
``wiltap_mux16`` area       2042.5 um²                      ``signoff run signoff/wiltap_strobe.toml --only drc,lvs,pex``
``wiltap_interp`` area      253.38 um²                      same run
``wiltap_sbuf`` area        1365.9 um²                   same run
DRC                         0 errors in the KLayout deck and in Magic, every cell   same run
LVS                         match, every cell               same run
mux leg, pair, quad nodes   6.157 to 6.169, 9.187 to 9.195, 10.117 to 10.131 fF of wiring   extraction
mux half nodes              13.434 and 13.441 fF            extraction
mux series nodes a and b    pair 1.497 and 1.537, quad 2.132 and 2.129, merge 2.396 and 2.393 fF   extraction
``half_a``, ``half_b``      1.879 and 1.899 fF              extraction
``set_b``, ``reset_b``      5.36 and 5.36 fF                extraction
``set_pulse_b``, ``reset_pulse``   4.98 and 3.67 fF         extraction
=========================== =============================== ===============================================

The mux delay was read in a development deck at tt, not part of the project:
the extracted mux with each input on its own 200 ohm resistor from one clock
source, one leg enabled at a time, loaded by the schematic interpolator and
5 fF. The leg delays spread by 1.6 ps rising and 1.1 ps falling. The same deck
gives 368.1 ps rising and 362.8 ps falling on the schematic, against 697 ps
and 715 ps on the extracted mux.

The strobe buffer was read by ``signoff sim signoff/wiltap.toml sbuf_gate
--corner tt`` with the extracted interpolators and strobe buffer:

================= ===================== ============= =============
figure            tt                    tt at -40 °C  tt at 125 °C
================= ===================== ============= =============
narrowest pulse   386.8 ps              0 (4 runts)   461.5 ps
gate errors       0                     6             0
duty error        24.06 ps              25.24 ps      27.80 ps
================= ===================== ============= =============

These miss the rows that the schematic meets (at least 500 ps, no gate error,
at most 10 ps). ss_hot and ff_cold were not run on the extracted cell.

The loop bench at tt (``signoff sim signoff/wiltap.toml loop --corner tt``,
50.4 CPU-minutes) with the three extracted cells and the strobe path of four
muxes read 17.59 mW, a settled phase error of 8.34 ps and a model agreement of
3.33 %, and its transistor run started 5.95 ps from lock, too close to read
the ten periods' correction. The share of the wiring in these figures and
that of the larger strobe path were not separated.

The configuration of kind analog (``signoff/wiltap_strobe.toml``) holds the three layouts and
runs ``strobe_path`` on their extracted netlists: 3.46 ps of spacing error at tt and 2.63 ps at
ff_cold against 9 ps, and no figure at ss_hot, where code 0 gives no strobe rise through the
extracted strobe buffer (development ``signoff sim`` runs at 75e3c47). Because the extracted mux
and strobe buffer miss rows that their schematics meet, ``signoff/wiltap.toml`` keeps simulating
the three schematics until the cells are resized and redrawn, and ``wiltap_tapdummy`` then has to
carry the drawn legs' wiring as well (pending row ``layout_in_models``).

The extracted netlist names the kit's fixed-width resistor model
``sky130_fd_pr__res_high_po_0p35``, which LVS accepts for the schematic's
``sky130_fd_pr__res_high_po`` at w = 0.35 um. Its resistance comes from its own
fit (about 18.4 kohm at l = 16 um and 3.9 kohm at l = 3 um), not from the
general model that the schematic simulates.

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

Extracted strobe buffer timing (open)
   The set-reset stage was sized without wiring, and a single row of columns
   cannot keep every critical net short. The same ``sbuf_gate`` deck at tt was
   rerun by hand on copies of the extracted netlist with the wiring of one
   group of nets removed. Without the wiring of the flop and ``gate`` nets
   (``gate`` alone carries 13.5 fF, the clocks 8.2 and 9.7 fF) the narrowest
   pulse is 610.2 ps, so the short pulses come from the slow gate path. The
   duty error has no single cause: it reads 19.96 ps without the state node's
   11.3 fF, 19.29 ps without the wiring of the two pulse generators and
   18.15 ps without that of the flop, against 24.06 ps with all of it. The
   stage needs resizing for the extracted loads, or a floorplan in two rows
   that puts the flop beside the set nand.

Extracted mux delay and duty (open)
   The wiring doubles the mux delay, and the output's high time is 18 ps
   longer than its input's (697 ps rising against 715 ps falling), over the
   10 ps duty share of mux and interpolator. On the schematic it is 5.3 ps
   shorter. The gates were sized without wiring, so the mux needs resizing
   for the extracted loads, or a floorplan with shorter level tracks.

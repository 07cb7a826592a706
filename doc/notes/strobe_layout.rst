Strobe path layout
==================

The reorder mux ``wiltap_mux16`` and the interpolator ``wiltap_interp`` are
drawn by one Magic script, ``layout/strobe_path.tcl``, which ``make layout``
runs in batch before every build. It writes ``build/layout/CELL.gds``, which
is never committed. Every device is a kit generator cell (the MOSFET, the
0.35 um high-resistance poly and the MIM generators) placed by hand, and every
wire is a straight named segment. The schematic stays the hand-written file
in ``cells/``, and LVS holds the layout to it device for device.

Both cells use the same row scheme. The nfets sit in a row over the vss rail
and the pfets in a row under the vdd rail, each rail on a continuous substrate
or n-well tap. Each device is drawn with its gate pads on li, so that the gate
of a column runs as an li strip from the nfet pad to the pfet pad across the
channel between the rows. Source and drain strips leave the device on metal1,
outward to a rail or inward to an m2 track in the channel, and the shared
drain of a column runs straight through the channel on metal1. Horizontal
wiring is metal2 only, so a riser and a track never touch except at a via.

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
channel holds, bottom to top:

============== ==================================================
track          contents
============== ==================================================
stack 0 and 1  series nodes of the leg and pair gates
pins           ``in`` and ``en`` pads of every leg (metal1)
level 0 to 4   one track a tree level, each between vss shields
pstack 0 and 1 series nodes of the quad and merge gates
============== ==================================================

The slow output resistor lies under the vss rail, reached by a metal2 drop
from the output inverter's drain.

The interpolator
----------------

The interpolator is mirror symmetric about its restoring inverter. The halves
for ``a`` and ``b`` stand on either side of it, each series resistor lies
outside its half, and the blend track joins the two outer resistor heads
through the restoring inverter's gate. The blend capacitor sits under the vss
rail with its top plate brought up the centre line.

Results
-------

All figures are from the extracted layout (capacitance only, ``signoff
extract signoff/wiltap_strobe.toml``) unless the run names the schematic.

============================== ===================== ===============================
figure                         value                 run
============================== ===================== ===============================
``wiltap_mux16`` area          2652.7 um²            ``signoff run ... --only drc,lvs,pex``
``wiltap_interp`` area         253.38 um²            same run
DRC (KLayout deck and Magic)   0 errors, both cells  same run
LVS                            match, both cells     same run
leg node wiring                6.04 to 6.15 fF       extraction
pair, quad, half node wiring   9.20 to 9.35, 10.75 to 10.82, 14.73 fF  extraction
``half_a``, ``half_b`` wiring  1.879, 1.899 fF       extraction
``sbuf_gate`` at tt            pulse 616.9 ps, duty error 0.55 ps (extracted interpolator); 622.2 ps and 1.76 ps on the schematic  ``signoff sim signoff/wiltap.toml sbuf_gate --corner tt``
============================== ===================== ===============================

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
   4.77 fF and the quad wiring from 7.71 to 8.75 fF. A vss shield between
   every two level tracks fixed it (6.04 to 6.15 fF and 10.75 to 10.82 fF).
   A narrower 1.2 um column without the shields read 15.5 ps of spread in the
   leg delay at tt against 4.5 ps with them (development runs, below).

Extracted mux delay and leg spread (open)
   The wiring doubles the mux delay. In a development deck at tt (the
   extracted mux with all legs on one 200 ohm source, one leg enabled at a
   time, loaded by the schematic interpolator and 5 fF) the rising output
   comes 701.6 ps after the input against 368.1 ps on the schematic, and the
   falling output 720 ps against 363 ps. The leg delays spread by 4.5 ps
   rising and 4.8 ps falling, over the 4 ps share of the spacing budget, and
   the output high time grows by 18 ps, over the 10 ps duty share of mux and
   interpolator. With every coupling capacitor moved to vss the spread stays
   at 4.2 ps, so it comes from static load and not from crosstalk. The two
   series nodes of each split-stack gate sit on tracks of different height
   (pair 1.32 against 1.54 fF, quad 2.02 against 1.69 fF, merge 2.36 against
   1.95 fF), which gives the a and b inputs of every gate different delays.
   The gates were sized without wiring, so a redesign of the mux for the
   extracted loads, or a shorter floorplan, is still needed.

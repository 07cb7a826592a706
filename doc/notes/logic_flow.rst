Logic flow
==========

``wiltap_ctrl`` is placed and routed by the kit's stock OpenROAD flow (ORFS in
``$FLOW_HOME``, platform sky130hd) from one script, ``flow/flow.sh``. The script
runs the flow with ``flow/config.mk`` and ``flow/wiltap_ctrl.sdc`` into its
output folder, times the routed design at the slow and the fast corner, checks
its antennas, simulates the routed netlist into lock and reads its power. The
bench ``flow`` runs it in its run folder, and ``make flow`` into
``build/flow``. ``flow/flow_report.py`` reads the reports and prints the
figures, and fails on a missing report or a line it cannot read.

Synthesis reads the SystemVerilog through the flow's slang front end, since the
stock Verilog reader stops on the RTL's functions and casts, and maps at the
platform's typical library. The flow repairs at two corners, slow
(``ss_100C_1v60``) and fast (``ff_n40C_1v95``), with a hold margin of 0.1 ns
and a setup margin of 0.2 ns.

============================== =============================================================
setting                        reason
============================== =============================================================
``ADDER_MAP_FILE`` empty       the kit's adder map leaves the step timer's increment as a
                               ripple of half adders, the slowest path at the slow corner
``SKIP_CTS_REPAIR_TIMING = 1`` the port delays count from the built tree's mean arrival, so
                               timing is repaired in ``flow/post_cts.tcl`` after the SDC is
                               read again with the tree in place
``flow/stage.tcl``             pads ``conb_1`` by a site on each side before every
                               legalisation (npc.2), and enables the set and clear arcs that
                               the stage SDCs written by the flow leave out
``BUFFER_PORTS_ARGS``          port buffers of ``buf_2``; the default chose delay cells
``CTS_*``                      ``clkbuf_4`` and ``clkbuf_8`` in clusters of up to 30 sinks;
                               the default clustering built 37 buffers and 27 dummy loads
                               for 209 flops
============================== =============================================================

Constraints
-----------

The clock ``clk_div8`` is 10 ns, with 0.2 ns of setup and 0.05 ns of hold
uncertainty. A ``clkbuf_4`` drives the clock and a ``buf_2`` every other input.
The SDC derates cells and nets by 0.95 early and 1.05 late, so the flow repairs
against the sign-off derate.

==================================================== ========== ========== ======
ports                                                max (ns)   min (ns)   load
==================================================== ========== ========== ======
``reg_addr``, ``reg_wdata``, ``reg_we`` (in)         3.0        0.5        
``reg_rdata``, ``lock``, ``loss_of_lock``,           3.0        0.0        10 fF
``cal_fail`` (out)
``sel_a``, ``sel_b``, ``pfd_arm``, ``strobe_en``     4.0        0.0        20 fF
(out, retimed on a tap)
``band``, ``pump_en``, ``preset_en`` (out)           3.0        0.0        20 fF
==================================================== ========== ========== ======

A select is caught by its enable flop on the next falling edge of its tap, at
most 1.25 ns later, and is out 0.4 ns after that at ss_hot. With 4 ns outside,
a new mux leg is on 7.65 ns after the logic edge at the latest, so the two legs
of a make-before-break step pass at least one whole tap period together before
the old leg drops on the next edge. ``pfd_arm`` and ``strobe_en`` are retimed
the same way.

The signature, the window and Vc flags, ``lor`` and ``rst_n`` are asynchronous
to ``clk_div8``. Each has a zero input delay, its hold checks are false, and
its path to the first flop is bounded to 2 ns. ``lor`` also sets the hold flop
without the clock and gates ``pump_en``, ``strobe_en`` and ``lock`` through it,
and the assertion of ``rst_n`` clears the flops that drive the outputs. OpenSTA
leaves set and clear arcs out by default, so the SDC enables them, and both
paths are bounded to 5 ns from the input pin to the output (``lor_lock_fall``
allows 20 ns to lock falling, of which the one-shot takes 15). OpenSTA counts a
port's output delay inside a max delay, so the bounds in the SDC are 5 ns plus
that delay. The reset's assertion into flop data pins is false, because every
flop with a reset is then held cleared and the others take their values from
``sel_reset`` two edges later.

Sign-off timing and power
-------------------------

``flow/signoff_sta.tcl`` loads ``6_final.odb`` with one corner's Liberty and the
flow's extraction (``6_final.spef``, OpenRCX with the platform's rules, which
hold one nominal RC corner), reads the SDC with the tree built, and reports the
worst setup and hold slack over every path group, including the asynchronous
bounds. Each corner has a session of its own.

The power is read at ``tt_025C_1v80`` on the same layout and parasitics. The
activity comes from ``flow/locked_tb.sv``, an Icarus run of ``6_final.v`` with
the kit's functional cell models (flops with a unit delay, gates with none, so
glitches are not counted). It holds the signature on target (10100101 1) with
the window and Vc flags low, enables the logic, which locks after 54 cycles,
and dumps a VCD over 2,000 cycles (20 us) of the locked state at code 0. Every
pin of the netlist is annotated from the VCD.

Results
-------

The figures are from ``signoff sim signoff/wiltap.toml flow`` and ``make flow``
on the tree of 593927e (both runs gave the same figures), the extracted layout.

===================================== ====================
figure                                value
===================================== ====================
routing DRC and antenna violations    0
worst setup, slow                     0.159 ns
worst hold, slow                      0.291 ns
worst setup, fast                     1.477 ns
worst hold, fast                      0.100 ns
power at tt, locked                   1.294 mW
of which the clock network            0.434 mW
core area                             25,182 um²
logic cell area                       11,091 um²
logic cells, flops                    1,135, 209
===================================== ====================

The worst setup path at the slow corner is the 2 ns bound from ``lor`` to the
STATUS read flop, and the worst clocked path has 1.95 ns of slack. The power
misses the row's 1.0 mW. In lock hardly any data toggles, so the power is the
clock's: 0.85 mW inside the 209 flops and 0.43 mW in the tree and the clock
nets. One run of the script takes 4.1 CPU-minutes on one core.

The picture ``doc/plots/logic_layout.png`` (routing metals and vias) is made from
the flow's GDS by ``make flow-plot``.

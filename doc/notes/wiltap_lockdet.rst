wiltap_lockdet
==============

Lock window
-----------

``wiltap_lockdet`` compares tap 16 with tap 0 in two sense-amplifier flops. The early flop samples
tap 0 on tap 16 delayed by the window delay w, and the late flop samples tap 16 on tap 0 delayed by
w, so ``early`` is set when tap 16 leads by more than about w and ``late`` when it trails by more
than about w. Design review R1 plans about 40 ps each way.

Each clock path discharges its node through a ``res_high_po`` resistor and a copy of five chain
tails on ``vbn``, into a capacitor that switches with the band bits. The node's capacitance follows
the band in the ratio of the stage's own (a fixed 14 fF with 2.0, 2.1 and 4.0 fF on ``band0`` to
``band2``), so the tail copy sees the same current per capacitance as a chain stage, which the loop
holds. The tail share alone narrows the window where the stage swing is large, at ss_hot, because
the tail current there is higher for the same delay. The resistor share alone widens it there,
with the high resistor and cap corners. In series the two hold the window within a few ps at every
corner and temperature end that has a lock point.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``ref``, ``fb``
     - in
     - tap 0 and tap 16 from their tap buffers
   * - ``early``, ``late``
     - out
     - window flags to the logic, read before the next tap 0 edge
   * - ``vbn``, ``band0`` to ``band2``
     - in
     - chain bias and band bits for the window delay

The clock paths draw their current only while they discharge. The lock detector takes 191 uA from
its own supply in the bench at tt, against 148 uA with the resistor alone. The ten tail copies add
46 um² of gate on ``vbn``, and the PFD's timer another 18 um², to the chain's 166 um² and the bias's
own 18 um². By gate area the pole of ``vbn`` falls by about a quarter, and the model's bias deck,
which carries the chain and the pump only, does not see these gates yet.

Bench
-----

The window is read by ``pfd_arming`` (``benches/pfd_bench.py``, ``doc/notes/wiltap_pfd.rst``) on the
chain's bias at the lock point of the run's stage check, in ``benches/lock_window.sp``. Tap 0 and
tap 16 each come from a ``wiltap_d2s`` whose inputs swing from vdd down to ``vbp`` with 150 ps
edges, like a chain stage output. Each converter carries a ``wiltap_tapdummy`` on its true output
and 8 fF on the other. Tap 0 is loaded by the PFD, a copy of a signature flop's input and 5 fF of
wire, and tap 16 by the PFD and 5 fF, as in ``wiltap_dll``; the lock detector carries its own copy
of the signature flop input on tap 16. Tap 16 runs a period 5 ps longer than tap 0, and after ten
periods for the converters' coupling to settle the bench reads ``early`` and ``late`` 50 ps before
each tap 0 edge, from -85 to +90 ps of tap 16 against tap 0. The offset of each read is measured
from the tap buffer edges. ``window_early_ps`` and ``window_late_ps`` are the offsets halfway
between the two reads where each flag changes.

Results
-------

Results of ``signoff sim`` of ``pfd_arming``, the same development runs as in
``doc/notes/wiltap_pfd.rst`` (worktree ``h14-pfd`` at 476ef98 and again at eaca30e, with the same
figures, schematic).

.. list-table:: Lock window behind the tap converters
   :header-rows: 1

   * - corner, temperature
     - lock point
     - early side
     - late side
     - lock detector supply
   * - tt, 27 °C
     - band 3, 0.760 V
     - 47.9 ps
     - 46.3 ps
     - 191 uA
   * - tt, -40 °C
     - band 0, 0.780 V
     - 42.8 ps
     - 45.8 ps
     - 174 uA
   * - ss_hot (125 °C)
     - band 3, 0.839 V
     - 48.0 ps
     - 51.1 ps
     - 195 uA
   * - ff_cold (-40 °C)
     - band 7, 0.707 V
     - 43.1 ps
     - 46.9 ps
     - 194 uA

At tt and 125 °C, ss and -40 °C and ff and 125 °C today's bias has no lock point (design review
G1), so the window has no figure there.

The model bench's own deck of the lock detector alone now drives both inputs from copies of the
tap buffer on the chain's bias at the model's lock point. At tt and -40 °C (band 1 at 0.869 V) it
reads -57.5 to +47.5 ps, and with the kit inverters of the earlier deck -72.5 to +17.5 ps (model
bench, ``signoff sim`` at tt with ``--at temp=-40``, and the deck rerun by hand with the tap buffers,
schematic).

What failed before
------------------

The window delay was an RC of a ``res_high_po`` resistor (0.35 by 6 um) and a 2.2 by 2.2 um MIM
capacitor. The model's deck of the lock detector alone, on kit inverters, read -107.5 to +42.5 ps
at tt, -142.5 to +57.5 ps at ss_hot and -77.5 to +22.5 ps at ff_cold (pending row
``lockdet_window``). Behind the tap converters of the new bench the same cell read -78.3 to
+81.8 ps at tt, so the skew of the earlier deck came from its drivers, and the window was twice
the planned width. It also followed the resistor and cap corners.

Three attempts came before the present delay, each run in ``benches/lock_window.sp`` at tt, ss_hot,
ff_cold and tt at -40 °C (development ngspice runs of the bench deck with the corner's header, in
this worktree, schematic), with scaled variants of each that are not listed:

.. list-table:: Attempts at the window delay
   :header-rows: 1

   * - change
     - window each way, mean of the two sides (tt, ss_hot, ff_cold, tt -40 °C)
   * - resistor shortened to 3.5 um
     - 45, 55, 27.5, 50 ps: ff_cold under 30 ps
   * - tail copy (two tails) into a fixed 8 fF, no resistor
     - 40, 50, 30, 64 ps: tt -40 °C over 60 ps, because its lock band (band 0) has the least
       capacitance in the stage and so the least tail current
   * - tail copy (four tails) into band-switched capacitors, no resistor
     - 30, 10, 35, 34 ps: ss_hot under 30 ps, because the tail current there is higher for the
       same stage delay
   * - the same with a 1.1 um resistor in series and five tails (present design)
     - 47.9 / 46.3, 48.1 / 51.1, 43.1 / 46.8, 42.8 / 45.8 ps early / late in these decks

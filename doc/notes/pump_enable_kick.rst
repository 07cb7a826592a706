Pump enable pulls Vc down
=========================

What was seen
-------------

In every ``lor`` run before the fix the pump's enable at 15 ns, with tap 16 within 50 ps of its
place, moved Vc down by 35 to 70 mV within five to eight periods, and the loop then took longer than the periods
left before the stop to pull back (``doc/notes/wiltap_lor.rst``). The loop bench shows the same
turn-on at ss_hot from the preset.

A development deck reproduces it without the chain: ``wiltap_pfd``, ``wiltap_cp`` and
``wiltap_lpf`` with ``wiltap_rbias`` and 18 static ``wiltap_dcell`` loads on vbn and vbp, ideal
tap edges at zero phase error (tb0 and tb16 together, tb1 one stage later), ``pfd_arm`` high,
``lor`` low, Vc held at its start through the operating point and ``pump_en`` raised at 15 ns.
Two series sources of 0 V at the switches read the charge of every UP and DN pulse.

.. list-table:: Kick deck, pump enabled at 15 ns with the PFD armed and idle (schematic, open loop)
   :header-rows: 1

   * - corner
     - Vc before
     - Vc 15 ns after
     - vbpc, before and peak
     - vbnp, before and peak
     - lowest ``vdum``
   * - ff_cold, -40 °C
     - 0.721 V
     - 0.670 V
     - 1.170 V, 1.259 V
     - 0.840 V, 0.935 V
     - 0.408 V
   * - tt, 125 °C
     - 0.699 V
     - 0.645 V
     - 1.153 V, 1.324 V
     - 0.936 V, 1.060 V
     - 0.447 V

At ff_cold the charge drawn from Vc through the down switch was 132 to 148 fC a period over the
first three periods and came back to 63 fC, the steady width of the reset pulse, after about ten.
The up switch delivered 12 to 38 fC over the same periods against 62 fC in steady state.

Cause
-----

The enable devices cut the sources off while the pump is disabled. The up source's own source
node (``up_top``) then floats down to about 1.3 V, where the source stops conducting, and the
down source's drain (``dn_bot``) falls to ground. At the enable ``up_top`` steps to vdd and
``dn_bot`` to 0.5 to 0.6 V, and the gate capacitance of the two large sources couples both steps into their
bias nodes: vbpc rises 90 to 170 mV, which weakens the up source, and vbnp rises 95 to 125 mV,
which strengthens the down source. The bias diodes (33 uA on vbpc, 50 uA on vbnp) need 11 to
13 ns to pull the nodes back within 5 mV. Until then the down source carries far more than the up source.
While the switches are on their dummy side this difference flows into ``vdum``, which is more than
the dummy buffer can carry, so ``vdum`` falls 0.25 to 0.3 V below Vc. Every UP and DN pulse then
shares the charge of the switch nodes, which sit at ``vdum``, with Vc, and the DN pulses draw
twice their steady charge. Both effects pull Vc down. The PFD and a phase error play no part,
since the deck's inputs are aligned.

Attempts
--------

.. list-table:: Changes tried in the kick deck (ff_cold, -40 °C, schematic)
   :header-rows: 1

   * - change
     - Vc 15 ns after the enable
     - Vc 30 ns after
     - result
   * - none
     - -50.4 mV
     - -51.1 mV
     - the kick
   * - 10 pF from vbpc to vdd and from vbnp to ground
     - -19.8 mV
     - -29.5 mV
     - the step on the bias nodes falls to 11 mV, but the larger capacitance holds vbnp up for
       longer, so Vc keeps falling by 0.5 to 1.5 mV a period
   * - sources always on (enable gates tied on), UP and DN gated by ``pump_en`` ahead of the
       switch drivers (ideal gates in the deck), so a disabled pump keeps both switches on the
       dummy side
     - +1.6 mV
     - +3.1 mV
     - no kick, ``vdum`` within 8 mV of Vc; the drift left is the pump's up current set 1 to 3 %
       over down

The steered version at tt, 125 °C moved Vc by +14 mV over the same 15 ns, about 1.1 mV a period,
against -54 mV unchanged. The unchanged pump drifts up by about 0.6 mV a period there once its kick
is over. In the closed loop such a drift becomes part of the static phase error that the pump
offset bench measures.

Fix
---

Both sources now run while the pump is disabled, and the pump is disabled at the switches. The
gates of ``xen_p`` and ``xen_n`` are tied on (the devices stay for their headroom, with which the
source matching was trimmed), and the first stage of each switch driver in ``wiltap_cp`` is a
two-input gate with ``pump_on`` or ``pump_off``. While ``pump_on`` is low, ``up_gate_out`` and
``dn_gate_out`` hold the main switches off and ``up_gate_dum`` and ``dn_gate_dum`` hold the dummy
switches on, so the sources draw their current into ``vdum`` as they do between pulses.

The signal devices of each gate keep the widths of the inverters they replace. The enable devices
in series are four times wider than the signal device beside them and the hold devices in
parallel are minimum (0.42 um), so the PFD's outputs see the same gate load as before. A first
version with series devices twice the inverter's width, signal devices included, loaded the PFD's
outputs more on ``upb`` and ``dnb`` than on ``up`` and ``dn`` and moved the zero of the net charge
toward up by 4 to 8 ps.

The kick deck above was rerun before and after the fix, with the pump offset bench's load in
place of the chain (eighteen tail devices on vbn) and Vc starting at the value in the table
(schematic, development runs of a pump-only deck in this worktree):

.. list-table:: Kick deck, pump enabled at 15 ns with the PFD armed and idle (schematic, open loop)
   :header-rows: 1

   * - corner, temperature, start Vc
     - Vc change 15 ns after the enable, before and after the fix
     - Vc change 30 ns after, before and after
     - step of vbpc, before and after
     - step of vbnp, before and after
     - lowest ``vdum``, before and after
   * - tt, -40 °C, 0.76 V
     - -38.3 mV, -6.5 mV
     - -43.0 mV, -12.8 mV
     - 71.8 mV, 1.2 mV
     - 89.4 mV, 0.3 mV
     - 0.451 V, 0.740 V
   * - tt, 125 °C, 0.70 V
     - -58.8 mV, +7.7 mV
     - -51.0 mV, +15.1 mV
     - 171.0 mV, 0.6 mV
     - 124.8 mV, 1.7 mV
     - 0.446 V, 0.694 V
   * - ff_cold, -40 °C, 0.72 V
     - -47.5 mV, +0.9 mV
     - -46.4 mV, +1.7 mV
     - 87.1 mV, 0.3 mV
     - 94.6 mV, 0.4 mV
     - 0.389 V, 0.711 V

What is left after the fix is a steady drift of -0.43 to +0.5 mV a period in the open loop, the
net charge of the pump's own offset with aligned inputs, which the closed loop turns into part of
its static phase error. The pump offset bench (``signoff sim signoff/wiltap.toml pump_offset``,
development runs in this worktree, schematic) reads the zero of the net charge, largest of Vc 0.5,
0.9 and 1.3 V, as follows:

.. list-table:: Pump offset before and after the fix (schematic)
   :header-rows: 1

   * - corner, temperature
     - before
     - first version, doubled signal devices
     - as committed
   * - tt, 27 °C
     - 3.79 ps
     - 4.68 ps
     - 4.34 ps
   * - ss_hot, 125 °C
     - 5.73 ps
     - 13.57 ps
     - 6.75 ps
   * - ff_cold, -40 °C
     - 3.96 ps
     - 7.99 ps
     - 3.32 ps
   * - tt, -40 °C
     - 12.84 ps
     - 5.47 ps
     - 12.03 ps
   * - tt, 125 °C
     - 14.56 ps
     - 20.80 ps
     - 13.48 ps

The offset at tt is 12 to 14 ps at both ends of the temperature range, before the fix as after
it, against the 5 ps that the static phase error budget gives the pump. No row runs the pump at
tt away from 27 °C, so this stays open with the pump's matching.

With the kick gone the ``lor`` bench starts in lock with no recovery periods
(``doc/notes/wiltap_lor.rst``).

Pump enable pulls Vc down
=========================

What was seen
-------------

In every ``lor`` run the pump's enable at 15 ns, with tap 16 within 50 ps of its place, moved Vc
down by 35 to 70 mV within five to eight periods, and the loop then took longer than the periods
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

Proposed fix
------------

Keep both sources running while the pump is disabled and disable the pump at the switches: the
enable gates of ``xen_p`` and ``xen_n`` tied on (they stay for their headroom, which the source
matching was trimmed with), and the first stage of each switch driver in ``wiltap_cp`` made a
two-input gate with ``pump_on``, so that ``up_gate_out`` and ``dn_gate_out`` hold their switches
off and ``up_gate_dum`` and ``dn_gate_dum`` hold the dummy switches on while ``pump_on`` is low.
The sources then draw their 1 mA into ``vdum`` while ``lor`` holds the pump off, as they already
do between pulses. This is not yet done in the cell, and ``pump_off_ns`` would then be timed
at the gated switch drivers. Until then the ``lor`` bench gives the loop 28 periods after the
enable, which brings tap 16 back inside the lock window at every corner where the loop locks
(``doc/notes/wiltap_lor.rst``).

Static phase error budget
=========================

The loop settles where the pump's net charge a comparison is zero, so every offset between the
taps the loop bench measures (the tap converter outputs ``tp0`` and ``tp16``) and the charge on C1
shows up as static phase error. Four terms were measured separately: the load on the two tap
buffers that the PFD compares, the up and down currents over the control range, the PFD and the
pump switches together, and the tap converter outputs.

Decks
-----

All figures below are from the schematic, in development decks run here with the kit's corners and
the project's ``[spice]`` options. None of them is a signoff run.

- Budget deck: two ``wiltap_d2s`` converters fed by identical differential sources (0.7 V of swing
  below vdd, 120 ps edges, 2 kohm), their buffers driving the PFD, the lock detector and, on tap
  0, the signature flops; ``wiltap_cp``, ``wiltap_lpf`` and ``wiltap_rbias`` with the chain's 18
  tails on vbn; C1 started at the case's Vc. Tap 16 is sent on time and 20 ps late, and the net
  charge into C1 is integrated over four comparisons after arming. The zero of the line through
  the two cases is the tap 16 error at which the loop settles. A second set of cases gives tap 0
  its loop loads (two selected mux legs, two enable flops) in place of a tap dummy.
- Pump match deck: ``wiltap_cp`` with its switches held on one side, Vc swept by a source, up and
  down currents read at each point.
- Pump offset bench (``benches/pump_offset.sp``, bench ``pump_offset``): the PFD and the pump with
  inverters the size of the tap buffer's output stage on both inputs and 30 fF on each for the
  users of a tap, C1 at 0.5, 0.9 and 1.3 V, tap 16 on time and 20 ps late. It prints the zero-charge
  error at each Vc and the worst magnitude (``pump_offset_ps``).

Budget as found
---------------

.. list-table::
   :header-rows: 1

   * - term
     - measured
     - deck
   * - tap 0 buffer load (signature flop bit 0 on tap 0, nothing on tap 16)
     - tap 0's buffer 8.5 ps later than tap 16's at equal inputs; zero charge moves from +9.2 to
       +22.1 ps at tt, Vc 0.79 V
     - budget deck, tt
   * - up against down current
     - +2.1 to -6.5 % at tt, +4.1 to -14.3 % at ss_hot, +3.3 to -6.1 % at ff_cold, over Vc 0.5
       to 1.3 V
     - pump match deck
   * - PFD and pump with equal inputs
     - zero charge at +1.2, +8.1 and +6.1 ps at tt for Vc 0.5, 0.9 and 1.3 V; -2.0, -4.1 and
       +10.5 ps at ss_hot
     - budget deck
   * - PFD pulses at equal inputs
     - DN 2.1 ps wider than UP at tt (3.0 at ss_hot, 1.6 at ff_cold); both about 175 ps wide at
       tt, 220 ps at ss_hot
     - deck of the pump offset bench's structure
   * - tap converter outputs
     - tap 16 0.9 ps ahead of tap 0 with the loop loads on tap 0
     - budget deck, tt

The plan budgeted 5 ps for pump mismatch on a 100 ps reset pulse. The reset pulse is 175 to
220 ps wide, so each percent of up-down mismatch costs about 2 ps, and the mismatch spans more
than 8 % of the control range at every corner. The largest single term was the tap 0 buffer load.
The closed loop of the signoff run at 5f44173 settled 18.4 ps late at tt (Vc 0.79 V), and the budget
deck with the loop loads gave 21 ps at the same Vc.

Changes
-------

- ``wiltap_lockdet`` carries a copy of a signature flop's data input on its fb input, so tap 16's
  buffer sees the load that tap 0's buffer sees.
- The up source in ``wiltap_cp`` is twice as wide (320 um), so it keeps its current closer to the
  top of the range at ss_hot.
- A degenerated share from Vc (``xslope_n``, ``xslope_r``) adds current to the up bias diode that
  rises with Vc. It cancels most of the channel-length modulation that moved up about 10 % a volt
  below down.
- The fixed share of the up diode (``xbp_n``) is trimmed so that up is 3 to 4 % over down. With
  equal inputs the PFD and the switch edges leave a net down charge of 2 to 7 fC a comparison at
  every corner, which this cancels.

The PFD was left as it was. Faster reset paths were tried in a PFD-only deck (the drivers of
``benches/pfd_arming.sp``, 12 fF on each output): a wider clear stack
and ready pull-downs shortened the reset pulse from 160 to 130 ps at tt (120 ps with two clear
stacks in opposite order), but the PFD's gain near zero rose from 1.2 to 1.8 (a 5 ps error gave
7.6 and -10.0 ps of net pulse), because the late side's pulse is cut short, and the DN-over-UP
offset stayed at 1.1 to 1.3 ps.

Budget after the changes
------------------------

Loop bench runs after the changes (``signoff sim`` of bench ``loop``, schematic, one corner a run,
with the chain and bias cells of the tree at the time, which the chain's own repair had also
changed):

.. list-table::
   :header-rows: 1

   * - corner
     - locked
     - phase error
     - settled Vc
     - power
   * - tt
     - 1
     - 6.1 ps (tap 16 late)
     - 0.793 V
     - 14.41 mW
   * - ss_hot
     - 1
     - 2.2 ps (tap 16 late)
     - 0.838 V
     - 14.96 mW
   * - ff_cold
     - 0
     - 3.3 ps (tap 16 late)
     - 0.702 V
     - 15.58 mW

At ff_cold the run read as not locked. Its start error was 438 ps early (203 ps at 5f44173), read
in the first periods while the pump is still off, and in the 20 periods before the step the error
fell from 6.7 to 0.8 ps, a spread over the 5 ps that the lock decision allows. After the step it
settled near 3 ps. The start error is read before the pump is enabled, so it comes from the chain's
preset delay, and the lock window at ff_cold is now too short for it.

The pump offset bench gives 3.8, 5.7 and 4.0 ps as the worst magnitude over Vc 0.5, 0.9 and 1.3 V
at tt, ss_hot and ff_cold (``signoff sim``, schematic). The same structure with the first pump gave
net charges of -0.6, -5.7 and -6.7 fC at tt, 4.1, -0.9 and -19.0 fC at ss_hot and 1.2, -4.1 and
-5.0 fC at ff_cold, against -0.6, -2.6 and 3.0 fC, 3.8, 2.0 and -2.3 fC and 1.5, -1.2 and 3.7 fC
now, at about 0.5 to 0.9 fC a picosecond. Held at each Vc, up now moves against down by 5.0 % at
tt (+3.9 to -1.1 %), 10.7 % at ss_hot (+5.2 to -5.5 %) and 5.0 % at ff_cold (+5.2 to +0.2 %).

Open terms
----------

- Tap 0 drives two selected mux legs in the loop bench, while ``wiltap_tapdummy`` on tap 16 copies
  two disabled legs. With the lock detector's copy in place tap 0's buffer is still 3.4 ps later
  than tap 16's at tt (budget deck, loop loads, Vc 0.79 V). The load of a selected leg differs from
  that of a disabled one, so this part of the error follows the strobe code.
- At ss_hot up still falls 5.5 % below down at 1.3 V. A 480 um up source did not move that drop in
  a pump-only transient, so the source's own headroom is not its cause.

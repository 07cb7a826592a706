wiltap datasheet
================

wiltap is a read-strobe timing DLL for the PHY of a DDR3-1600 DRAM controller, on SKY130 at
1.8 V ±5% from -40 to 125 °C. It takes the 800 MHz memory clock (T = 1250 ps) and places the DQS
capture edge anywhere in the cycle in 32 codes of 39.0625 ps. It consists of the analog macro
``wiltap_dll`` (hand-written SPICE on kit devices, three cells drawn) and the control logic
``wiltap_ctrl`` (synthesisable SystemVerilog on ``clk_div8``).

Operation
---------

A chain of N delay stages locked to n reference periods has a stage delay D = nT/N. When N and n
are coprime, tap i sits at i·D mod T and the N taps, read in time order, fall every T/N, which is
finer than one stage. wiltap locks 16 stages to 3T, so D = 234.375 ps and tap i sits at phase 3i
mod 16 in sixteenths of T. Because 11 × 3 = 33 = 1 mod 16, phase p is found on tap 11p mod 16:

=======  =  ==  =  =  ==  =  =  ==  =  =  ==  ==  ==  ==  ==  ==
phase p  0  1   2  3  4   5  6  7   8  9  10  11  12  13  14  15
=======  =  ==  =  =  ==  =  =  ==  =  =  ==  ==  ==  ==  ==  ==
tap      0  11  6  1  12  7  2  13  8  3  14  9   4   15  10  5
=======  =  ==  =  =  ==  =  =  ==  =  =  ==  ==  ==  ==  ==  ==

Adjacent phases are 78.125 ps apart and come from taps 5 or 11 stages apart. Two 16-to-1 muxes
feed a two-input interpolator. Code c selects phase c div 2 on mux A and phase (c + 1) div 2 mod 16
on mux B, so an even code drives both inputs with one phase and an odd code blends two neighbours
to their midpoint. Code 31 blends phase 15 with phase 0 of the next cycle. The strobe rises on the
interpolator of muxes A and B and falls on a second interpolator, whose muxes C and D take the
legs i xor 8 (the phase half a period later), so its high time is the spacing of two rising
crossings of the chain and the tap duty does not reach it.

The loop compares tap 0 with tap 16 in a precharged PFD and corrects with a matched charge pump
into C1. Locks at 2T and 4T would set stage delays of 156.25 and 312.5 ps. The kit's corner spread
is larger than the control range can cover without holding one of them, so every stage carries a
3-bit band of MIM loads. The logic picks the band with Vc at a 0.9 V preset, and the control
voltage then only trims within the band (0.5 to 1.3 V).

Block diagram
-------------

::

    ref_in ─► inbuf ─► S0 ─► S1 ─► ··· ─► S16 ─► S17 (dummy load)
                │       │tap0   taps 1..15    │tap16     every tap: d2s ─► identical load
                │   PFD(tap0, tap16) ─► CP ─► C1 ─ R2 ─ C2 ─► rbias ─► vbn, vbp ─► S0..S17
                │                        ▲ pump_en·!lor, preset_en·!lor     band[2:0] ─► MIM loads
                │   lockdet(tap0, tap16) ─► early, late      vcmon(C1) ─► vc_low, vc_high
                ├─► div8 ─► clk_div8 ────────────────────────────────────► wiltap_ctrl
                └─► lor one-shot ─► lor ─► pump and preset off
    tap buffers ─► sigflops (clock tap 11, data even taps and tap 9) ─► sig[8:0] ─► wiltap_ctrl
    taps 0..15 ─► selsync A, B ─► mux16 A, B ─► interp ─► sbuf set ────────────┐
              └─► selsync C, D (leg i xor 8 of A, B) ─► mux16 C, D ─► interp ─► sbuf reset ─┴─► strobe

Each leg of a mux is enabled by its own static flop (``wiltap_selsync``) that samples on the
falling edge of its tap, so an enable moves only while its tap is low. The 64 flops' clocks run
only while ``sel_gate`` is high, from a logic cycle before a select change to two after the
last, and the sense flops evaluate only while ``sig_gate`` is high, in the search and the check. The strobe buffer (``wiltap_sbuf``) gates ``strobe_en`` through two flops on
its own inputs, so the gate opens and closes only in the strobe's low phase and every pulse is
passed or held back whole.

Ports
-----

``wiltap_dll`` (``cells/wiltap_dll.spice``):

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - ``ref_in``
     - in
     - 800 MHz memory clock, CMOS. The benches drive it from 50 Ω with 60 ps edges.
   * - ``strobe``
     - out
     - DQS capture clock, characterised into 100 fF
   * - ``band0`` to ``band2``
     - in
     - band of the stage loads, higher code longer delay
   * - ``sela0`` to ``sela15``, ``selb0`` to ``selb15``
     - in
     - leg enables of muxes A and B in tap order, one-hot but for one logic cycle of a step
   * - ``pump_en``, ``preset_en``, ``pfd_arm``
     - in
     - pump on, Vc held at the preset, PFD out of reset (retimed on tap 1 inside the PFD)
   * - ``strobe_en``
     - in
     - strobe gate open
   * - ``sel_gate``
     - in
     - enable flops' clocks on; high from one logic cycle before a select change to two cycles
       after the last, asynchronous to the taps
   * - ``sig_gate``
     - in
     - sense flops on; high while the signature is read (band search and lock check), low in lock
   * - ``clk_div8``
     - out
     - logic clock, ``ref_in`` divided by 8 (100 MHz)
   * - ``sig0`` to ``sig8``
     - out
     - signature: sense flops on taps 0, 2, …, 14 and tap 9, clocked by tap 11
   * - ``early``, ``late``
     - out
     - tap 16 outside the lock window (about 40 ps each way) on either side
   * - ``vc_low``, ``vc_high``
     - out
     - Vc below 0.5 V or above 1.3 V
   * - ``lor``
     - out
     - loss of reference, asynchronous, raised by a one-shot that times out after at least three
       missing reference periods and falls at the first edge of the return
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V ±5%

``wiltap_ctrl`` (``rtl/wiltap_ctrl.sv``) connects to every control input and output of
``wiltap_dll`` bit for bit (``sel_a[i]`` to ``sela<i>``, ``band[i]`` to ``band<i>``, ``sig[i]`` to
``sig<i>``, the single bits by name) and adds:

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - ``clk_div8``
     - in
     - logic clock from ``wiltap_dll``
   * - ``rst_n``
     - in
     - asynchronous reset, low for at least two ``clk_div8`` cycles, released on the second edge
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register port, synchronous to ``clk_div8``
   * - ``reg_rdata[7:0]``
     - out
     - register addressed on the previous cycle
   * - ``lock``
     - out
     - locked and strobe gate open, cleared at once by ``lor``
   * - ``loss_of_lock``
     - out
     - sticky, lock was lost since the last clear
   * - ``cal_fail``
     - out
     - no band could be locked

Every analog output of ``wiltap_dll`` enters the logic through a two-flop synchroniser. The
parameters ``PRESET_CYCLES`` (10), ``SETTLE_CYCLES`` (30) and ``READS`` (4) set the sequence
below and should be left at their defaults.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Address
     - Name
     - Bits
   * - 0
     - CTRL
     - 0 enable, 1 restart (self-clearing, reads 0), 2 band override, 3 clear sticky flags
       (self-clearing, reads 0)
   * - 1
     - CODE
     - 4:0 requested strobe code (a write above 31 is ignored)
   * - 2
     - BAND
     - 2:0 override band when written (a write above 7 is ignored), band on ``band[2:0]`` when
       read (4 after reset)
   * - 3
     - STATUS
     - 0 lock, 1 loss of lock (sticky), 2 cal_fail, 3 lor seen (sticky), 4 searching (band
       search, acquire and check)
   * - 4
     - APPLIED
     - 4:0 code on the muxes now
   * - 5
     - RESTARTS
     - 7:0 rejected starts since reset, saturating at 255
   * - 6, 7
     - reserved
     - read 0

All registers reset to 0 except BAND. Writes to STATUS, APPLIED and RESTARTS have no effect.

Control sequence
----------------

After ``rst_n`` the preset is on, the pump is off, the PFD is disarmed and the strobe gate is
shut. The strobe gate closes at once, while the band (4), the preset and the selects (code 0) take
their reset values on the second clock edge, once the gate is shut. The sequence starts when
CTRL.enable is written to 1.

1. Band search. With Vc at the preset, a successive approximation from band 4 decides one band bit
   a trial from the signature: short keeps the bit, long clears it. A trial waits 5 cycles after
   the band change and is decided by two equal reads, or by the eighth read. A band that reads on
   target (``10100101 1``, stage delay 227.3 to 250 ps) ends the search, or else the highest band
   read short is kept. With CTRL.band override set the search is skipped and BAND is used.
2. Acquire. The preset is held for 100 ns and released, and ``pump_en`` and ``pfd_arm`` rise
   together.
3. Check. After 300 ns of settling, four equal reads with ``early``, ``late``, ``vc_low`` and
   ``vc_high`` low and the lock read of the signature on target (every bit but 4 and 7, which
   follow tap duty) set ``lock`` and open the strobe gate. Four equal reads of anything else, or
   32 reads without four equal ones, reject the start. The first rejection in a band repeats step
   2 there. The second moves the band one step the way the signature points (short up, long down),
   with the window and Vc flags deciding only when the signature reads on target. ``cal_fail``
   rises when a move would leave bands 0 to 7 or at the eighth rejection since lock was last set.
4. Locked. APPLIED walks toward CODE one code a step, the short way round the 32 codes. A step
   moves one mux by one phase: the new leg is enabled one cycle before the old leg is dropped, so
   a step takes 20 ns and the mux never skips a pulse. Four consecutive reads of ``early``,
   ``late``, ``vc_low`` or ``vc_high`` drop ``lock``, set loss of lock and restart at step 2 in the
   same band. Every exit from the locked step but a loss of reference shuts the strobe gate two
   cycles before the band or the preset moves.
5. Loss of reference. ``lor`` turns the pump and the preset off inside ``wiltap_cp`` without the
   logic clock, and sets a flop in the logic that holds ``lock``, ``pump_en`` and ``strobe_en`` low at
   once. Band and code are kept. Once the reference is back the sequence enters step 2, or step 1
   if no search has finished since reset, and only that entry clears the flop.

The model with the logic locks from reset in 587.1 ns at tt and 727.1 ns at ss_hot, ff_cold
and ff 125 °C (model, clean-clone run at a401fdf), against 3 µs. At ss -40 °C the model's search
ends in band 0 and holds lock at Vc 0.412 V, outside the 0.5 to 1.3 V over which its stage delay
is fitted, so no lock time is given there (model fitted to the schematic, acquisition from reset
in a development run of ``loop_acquire`` at ss -40 °C).

Changes from the original chain
-------------------------------

The technique is that of "Precise Delay Generation using a Delay Chain Locked by Multiple Clock
Period" (Park and Kang, sections II and III). The interpolator follows the two-input interpolator
between adjacent phases of "Design of a Multiphase Clock Generator for High Speed Serial Link"
(Cho and Kim, section 3.4).

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Item
     - Original chain (Park and Kang, section IV)
     - wiltap
   * - stages, periods locked
     - 32, 3
     - 16, 3
   * - clock
     - 125 MHz (T = 8 ns)
     - 800 MHz (T = 1250 ps)
   * - stage delay
     - 750 ps
     - 234.375 ps
   * - resolution
     - 250 ps taps
     - 78.125 ps taps, 39.0625 ps codes
   * - process, supply
     - 1.5 um CMOS, 5 V
     - SKY130, 1.8 V ±5%
   * - delay range
     - one control voltage, stage kept within ±70 ps of 750 ps
     - 8 bands of MIM loads, Vc within a band
   * - harmonic guard
     - the range limit alone
     - band search, signature check, lock window and Vc range

Rate. DDR3-1600 transfers on both edges of an 800 MHz memory clock, so the reference is 800 MHz and
32 codes of T/32 = 39.0625 ps cover the cycle.

Stage count. The taps resolve T/N for any n, so 32 codes need 32 stages without an interpolator.
At n = 3 those stages would delay 117.2 ps each, while the stage built here, with its tap
converter, comes no faster than 200.0 ps at ss_hot (band 0 at Vc = 1.3 V, development run of
``delay_line`` at 2d065d7, schematic). At n = 5 or 7 the harmonic locks would lie 20% or 14% from
the target, inside the corner spread below. Sixteen stages at n = 3 keep the harmonics a third
away from D (156.25 and 312.5 ps), halve the chain, its tap converters (17 rather than 33) and
the mux legs, and leave the last factor of two to the interpolator.

Supply. The core devices of SKY130 are 1.8 V devices, so the 5 V full-swing level converters of
the original become differential-to-CMOS converters (``wiltap_d2s``) at 1.8 V, and a replica bias
holds the stages' swing at every tail current.

Band select. The original design kept each stage within ±70 ps (±9%) of 750 ps and read ±85 ps
over process and supply. In SKY130 a fixed band moves much further. Band 4 at the 0.9 V preset
runs from 186.7 ps at ff -40 °C to 302.1 ps at ss 125 °C, -20% to +29% of 234.375 ps and within
10.4 ps of the 4T lock. One control range wide enough for that would hold a harmonic at some
corner, so the range is split into bands and the logic picks one before the loop closes. Each
band's stage delay at the preset, from the delay-line runs of the clean-clone runs at 0394888 and
ee2ace0, which agree (the tt rows at -40 and 125 °C from 0394888, the last run with tt at the
temperature ends) (schematic, ps):

==========  ===========  ======  ======  ======  ======  ======  ======  ======  ======
process     temperature  band 0  band 1  band 2  band 3  band 4  band 5  band 6  band 7
==========  ===========  ======  ======  ======  ======  ======  ======  ======  ======
tt, 1.8 V   27 °C        178.9   195.4   215.4   232.5   245.4   263.2   271.4   289.2
tt, 1.8 V   -40 °C       167.8   184.9   204.9   223.3   237.6   256.3   265.7   284.6
tt, 1.8 V   125 °C       206.6   221.8   242.5   258.7   269.3   285.8   292.1   308.4
ss, 1.71 V  125 °C       229.6   249.3   276.3   297.7   302.1   323.9   326.9   348.7
ss, 1.71 V  -40 °C       201.3   226.1   253.4   279.9   289.5   317.0   319.8   347.2
ff, 1.89 V  -40 °C       136.2   147.8   161.3   172.9   186.7   198.7   208.7   220.6
ff, 1.89 V  125 °C       189.0   200.3   215.6   227.3   239.8   251.8   259.1   271.1
==========  ===========  ======  ======  ======  ======  ======  ======  ======  ======

Interpolator. The interpolator of Cho and Kim makes 16 steps between adjacent phases under a
thermometer code. wiltap needs one step, the midpoint of two phases 78.125 ps apart, so
``wiltap_interp`` is two equal inverter halves summed through a series resistor each into a small
MIM load, with a restoring inverter. The code is carried by the one-hot mux legs instead.

Results
-------

Every figure below was read from the run named above the table. Model figures come from the
real-number model fitted at the same corner, schematic figures from transistor decks in which
every cell is its schematic with estimated wire loads, and extracted figures from the drawn
``wiltap_mux16``, ``wiltap_interp`` and ``wiltap_sbuf`` extracted with capacitance only. The rows
at the temperature ends run ss at -40 °C and ff at 125 °C, the two process-temperature extremes
that the corners leave out. A row that is missed is printed with its figure, and its status says whether it stands in ``signoff/pending``.
``random_jitter`` is an estimate from ``.noise`` and simulated sensitivities, not a transient's
jitter. A row without a figure reads none. In that run the binding rows missed were the power at
tt with the logic (15.35 mW against 15 mW, the goal), lock at ss_hot, the strobe spacing and duty
over the mismatch samples at tt (7.6 to 70.1 ps against 16 to 62 ps, 5.3% against 4%), the narrowest strobe pulse at
ss -40 °C, where the strobe buffer stops twice in the downward walk, and the lock-time case with a
rejected start. The lock window reads 82.4 ps each way at ss -40 °C and 17.4 and 22.4 ps at
ff 125 °C against 30 to 60 ps. Both stretch rows were missed as well.

Power. At tt in lock the transistor DLL draws 14.64 mW (``loop`` power run, whole DLL with the
strobe path extracted, over one logic cycle, every block on a supply source of its own) and the
routed, clock-gated logic 0.71 mW at 100 MHz in the locked state's activity (``flow``), 15.35 mW
for the IP against the specification's 15 mW (goal ``ip_power_mw``). By block the DLL's figure
is the chain, bias and input buffer 4.66 mW, the 17 converters 5.19 mW, the pump 0.86 mW with
the PFD, lock detector and Vc monitor 1.13 mW, the sense flops, divider and one-shot 0.34 mW and
the strobe path 2.46 mW (muxes 1.34, strobe buffer 0.90 with the 100 fF load's 0.26,
interpolators 0.22, the enable flops with their clocks stopped at a static code almost nothing).

Jitter. The random jitter of the worst tap (tap 15) through the strobe path is estimated at 5.48 to
5.93 ps rms over the three corners against 4 ps. One stage contributes 0.42 to 0.57 ps and the
strobe path 0.52 to 1.14 ps. The rest comes from the replica bias, whose noise moves every stage
together between the loop's bandwidth and the bias pole (``doc/notes/random_jitter.rst``). With
10 mV amplitude of 37 MHz ripple on the supply, the strobe at code 26 moves 50.1 to 62.1 ps peak to
peak against 20 ps, 2.5 to 3.1 ps per mV of peak-to-peak ripple, because the chain's delay follows
the supply above the loop's bandwidth (``doc/notes/supply_jitter.rst``).

.. include:: datasheet_results.rst

Area
----

The three drawn cells take their area from their layouts (bounding box, ``make layout``). Every
other block is estimated from the devices of its netlist, counted by instance through the
hierarchy of ``wiltap_dll`` (``doc/area.py``). A MOS counts m·(W + 0.9 um)·(L + 0.6 um), its gate
with the contacted source and drain of the kit's generator, times a layout factor of 8. With
their resistors and capacitors taken out, the drawn mux and strobe buffer hold 7.8 and 10.8 times
their MOS footprints, wiring and well taps included (the interpolator, of six devices, is too
small to set it). These are dense logic-like cells, and the factor will read high on the large
devices of the pump and the bias. A ``res_high_po`` counts
(w + 1.3 um)·(l + 4.2 um) with its contact heads and spacing, a ``cap_mim_m3_1``
(w + 2.7 um)·(l + 1.24 um) with its enclosure and spacing, and a standard cell its LEF size, each
without the factor because resistors and capacitors are laid as arrays with little wiring between
them. Figures are um². The logic's row is the core area of its flow, 24,391 um², of which its 1,164
cells (215 flops, 126 of them behind 20 clock gates) take 11,151 um² (``flow``, clean-clone run at a401fdf, passed as ``make area
LOGIC_UM2=...``).

.. include:: datasheet_area.rst

Plots
-----

Each plot is made by a script in ``doc/plots/`` from a signoff run's folder, ``make plots
RUNS=build/signoff/wiltap/spec RUN="<run>"``, and names its run in its title and its PNG
metadata. The tuning curves, the lock transient and the step come from the clean-clone run at
ee2ace0, and the phase noise from its ``rj`` run at tt.

.. figure:: plots/tuning_corners.png

   Stage delay against Vc in every band at tt, ss_hot, ss -40 °C, ff_cold and ff 125 °C, with the
   target 3T/16 and the harmonic locks (``delay_line``, schematic).

.. figure:: plots/lock_tt.png

   The transistor loop at tt from its start in lock through the 100 ps reference step, on the DLL
   without its strobe path, each tap on its tap dummy (``loop``).

.. figure:: plots/step_model.png

   Settling after the 100 ps reference step: the transistors (schematic, strobe path as tap dummies)
   against the model fitted at the same corner, each against its own settled error, with the
   ±5 ps band that sets the settling time (``loop``, row ``model_agreement``).

.. figure:: plots/phase_noise_tt.png

   Phase noise by source at tt, an estimate from ``.noise`` and simulated sensitivities
   (``doc/plots/phase_noise.py``).

.. figure:: plots/strobe_layout.png

   The drawn ``wiltap_mux16``, ``wiltap_interp`` and ``wiltap_sbuf`` at one scale
   (``doc/plots/layout_cells.py``).

.. figure:: plots/logic_layout.png

   The routed ``wiltap_ctrl`` from its flow's GDS (``doc/plots/logic_layout.py``, ``make
   flow-plot``).

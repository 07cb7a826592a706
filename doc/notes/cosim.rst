The logic inside the transistor benches
=======================================

The transistor benches run ``wiltap_ctrl`` itself through ngspice's ``d_cosim`` model with Icarus
Verilog. A bench-side wrapper, ``benches/cosim/wiltap_ctrl_cosim.sv``, instantiates the logic and
starts it in one of two ways. By default it resets the logic and starts it through the register
port with a band override, as software would. A bench that gives ``LOCK_NS`` gets the locked
start instead, which deposits the state that such a start leaves. The deck compiles the wrapper
and ``rtl/*.sv`` with ``iverilog -g2012`` into its own run folder from its control section before
``run``, because ``d_cosim`` opens the compiled file only when the analysis starts. No compiled
file is kept in the project.

The analog outputs reach the logic through one ``adc_bridge`` and the logic's outputs leave through
one ``dac_bridge``, each with every delay set (10 ps, and 50 ps edges). Kit buffers
(``sky130_fd_sc_hd__buf_2``, on their own supply) stand in for the logic's output drivers into
``wiltap_dll``. The logic has no gate delays in this run, so a flag such as ``lock`` shows the
analog timing plus the 300 ps output delay of d_cosim (below) and about 80 ps of bridges and
buffer.

.. list-table:: Ports of the wrapper, in the order of the XSPICE port lists
   :header-rows: 1

   * - port
     - bits, first node to last
   * - ``in[14:0]``
     - clk_div8, sig[8:0], early, late, vc_low, vc_high, lor
   * - ``legs[31:0]``
     - sel_a[15:0], sel_b[15:0]
   * - ``flags[9:0]``
     - band[2:0], pump_en, preset_en, pfd_arm, strobe_en, lock, loss_of_lock, cal_fail

The XSPICE instance takes one list of 15 input nodes and one list of 42 output nodes, ``legs``
first. A third bracketed list is read as the inout port, which the wrapper does not have, and
d_cosim then warns of mismatched output and inout counts.

.. list-table:: Parameters of the wrapper
   :header-rows: 1

   * - parameter
     - default
     - use
   * - ``BAND``
     - 2
     - band written to BAND, or deposited by the locked start
   * - ``PRESET_CYCLES``, ``SETTLE_CYCLES``, ``READS``
     - 10, 30, 4
     - passed to ``wiltap_ctrl``
   * - ``RESET_NS``
     - 1.0
     - end of ``rst_n`` in the band override start
   * - ``LOCK_NS``
     - 0
     - above 0, selects the locked start and the time at which it clears the lor flop

A port wider than 32 bits hangs the run
---------------------------------------

What was seen: with all 42 outputs in one vector, a plumbing deck (a clock, the wrapper and four
bridged outputs, ngspice 45 with Icarus 13) stopped after the operating point and ran on at full
CPU. A vector with a single bit set at position 12 to 31 hung the same way, one at 0 to 9 or at 32
and above ran through.

Cause: the Icarus shim of ngspice (``ivlng``) keeps one 32-bit word a port. For a wider port its
bit mask, shifted by the port width less one, wraps, so a changed bit above the mask is never
cleared from the change word and the output loop does not end. Bits above 31 are dropped.

Fix: the outputs take two vectors of at most 32 bits. Each Verilog port's bits follow one another
in the XSPICE list, ports in their declaration order and each from its most significant bit down.

A step rejected after an output voids the run
---------------------------------------------

What was seen: the first ``lor`` runs at tt (``signoff sim``, both temperatures) reported
"Error: time reversal (3.7956e-08->3.794852185e-08) in Icarus Shim VPI!" about 7 ns after the last
reference edge, where ``lor`` rises and clears ``lock``, and signoff voided both runs for the
error line. d_cosim had logged "XSPICE time is behind vtime" just before. A 20 ps delay on the
wrapper's outputs did not help. A small deck (``wiltap_inbuf``, ``wiltap_div8``, ``wiltap_lor``
and the logic, reference stopped, 1 ns maximum step) showed the same at 10 ps and 100 ps of
d_cosim delay and none at 200 ps and 300 ps, at -40 and 125 °C and with maximum steps of 1, 2 and
5 ns.

Cause: d_cosim cannot take back a time step. When the logic answers an input, d_cosim cuts the
SPICE step back to the output plus a third of its ``delay``. Once the chain is still, the steps are
long, and when the cut step was rejected as well SPICE went back behind the time the Verilog had
already reached.

Fix: d_cosim delays every output by 300 ps, which leaves 100 ps to cut to. The logic's outputs
reach the DLL 300 ps after their clock edge, well inside the 10 ns cycle, and ``lock_fall_ns``
carries the 300 ps.

A shell line with an ampersand fails
------------------------------------

What was seen: ``shell rm -f logic.vvp && iverilog ...`` in the control section gave "sh: 1: Syntax
error: "&" unexpected", the compiled file was missing and d_cosim came up with no ports ("mismatched
XSPICE/co-simulator input counts: 15/0"). A line joined with ``;`` did not run either.

Cause: ngspice's command parser takes ``&`` and ``;`` itself before the line reaches the shell.

Fix: the compile steps live in ``benches/cosim/build.sh``, which the deck calls with its defines
and parameters. The post script fails a run whose log lacks "cosim: logic compiled" or holds the
mismatch warning.

An edge caught mid-swing clocks the logic twice
-----------------------------------------------

What was seen: in the first ``loop`` run through d_cosim (``signoff sim`` at tt, schematic) the
preset was released at 43.3 ns and ``lock`` rose 50 ns later. The same compiled logic in a
plumbing deck with a 20 ps maximum step released at 53.3 ns, and Icarus alone with inputs like
those of the run gave 52.9 ns and 80 ns from release to lock (``SETTLE_CYCLES`` = 3). With a 1 ps
maximum step the plumbing deck wrote the registers 20 ns early and released at 23.3 ns.

Cause: ``adc_bridge`` gives an unknown level while its input lies between ``in_low`` and
``in_high``, and Verilog takes 0 to x and x to 1 as two rising edges. Whenever a time point fell
inside the 10 % band of a ``clk_div8`` edge, every flop of the logic was clocked twice.

Fix: the wrapper holds each input bit at its last known level, so an unknown never reaches the
logic. The plumbing deck then releases at 53.3 ns with both maximum steps. The ``lor`` bench uses
the same bridge thresholds and takes the fix through the wrapper.

Band override start
-------------------

``rst_n`` is held low for ``RESET_NS``. After two rising edges of ``clk_div8``, which release the
reset synchroniser and with it the registers, the wrapper writes BAND on the next falling edge and
CTRL (enable and override, 0x05) on the one after, and drops the write enable on the third. The
sequencer takes the start on the next rising edge and enters step 3 with the written band. The
release of the preset, the pump and the PFD arming then follow ``PRESET_CYCLES`` later on one
edge, and the lock flag ``SETTLE_CYCLES`` + 5 cycles after that when the first four reads agree
and pass (four reads and the step into lock). Through the input synchroniser each read sees the
DLL's outputs as they were two cycles earlier. In a plumbing deck with a
10 ns clock from 3 ns and inputs that read in lock, ``preset_en`` fell at 53.4 ns with
``PRESET_CYCLES`` = 1 and ``lock`` rose at 133.4 ns with ``SETTLE_CYCLES`` = 3. Nothing is
deposited, so the selects stay unknown (``out_undef`` of the output bridge, half the supply)
until the reset synchroniser gives them code 0 on its second edge. Every change of the
sequencer's step is printed in the run log as "cosim: sequencer step N", numbered from IDLE (0)
to FAIL (7) in the order of the logic's state type.

Start in lock
-------------

The ``lor`` bench and the transistor run of the ``loop`` bench need the loop and the logic in lock
from their start. Running the control sequence from step 3 would cost the preset and the
acquisition, hundreds of nanoseconds at 6 to 13 s of CPU a nanosecond. Given ``LOCK_NS``, the
wrapper instead deposits the state that a finished band-override start leaves. It resets the logic
at time zero and, at 1 ps, deposits the sequencer in its locked step, the registers of a
band-override start and the lor flop set, as ``lor`` (high at the operating point, with the
reference still) leaves it. The pump stays off while the chain fills and the tap converters
settle. At ``LOCK_NS`` the wrapper clears the lor flop and its synchroniser, which only a return
through step 3 does in the logic, and deposits the locked step again, in case the sequencer has
seen the held flop by then. The lock flag, which the held flop masks, rises at the same instant.
The deposit names the logic's own instances and registers, so a renamed register fails the
compile.

In the ``lor`` bench the control voltage starts at the lock value of the band, held by a bench
conductance through the operating point that lets go within 10 ps. It stands in for ``.ic``, whose
value cannot follow the temperature, which only the control section can read (``$temp``). The
``loop`` bench takes its start from the block fits of the same run at the corner's own
temperature, so it uses ``.ic`` with a value written by the loop command.

The loop with the logic
-----------------------

The ``loop`` bench runs ``benches/loop.sp`` with the locked start (``LOCK_NS`` 14.5 ns, ten
periods after the first reference edge), so the ten periods after the pump turns on come from the
logic in its locked step, with its lock flag, its reads and the code walk running. The whole
acquisition from the band-override start, with the release of the preset, the arming, the lock
reads and the lock flag all from the logic, is ``benches/loop_acquire.sp`` (bench
``loop_acquire``, ``make loop-acquire``). It takes about an hour of CPU a corner, so it has no row
and is not run in CI. The lengths and figures of both are in the note on the first closed loop on
transistors.

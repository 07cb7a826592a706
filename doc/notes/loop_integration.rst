First closed loop on transistors
================================

These failures were met while the transistor blocks were first closed into one loop at tt. Each
was seen in an ngspice run of ``benches/loop.sp`` on the schematic with a development copy of the
cells.

Stall at the top of the control range
-------------------------------------

With band 4 preset at 0.9 V the loop pulled Vc up from 0.90 to 1.05 V and stalled with tap 16
65 ps late. Above about 1.0 V the stage delay of that band barely moved with Vc (about 3 ps/V a
stage against 73 ps/V lower down), so the pump could not close the last 65 ps. The band the
search would leave at tt is band 2, whose preset delay (229 ps) lies below the target, and the
bench now starts there. A chain whose tuning curves are straight over the whole control range is
still needed and is tracked by the delay-line rows.

Pump current drifting against the detector
------------------------------------------

The first pump matched its up and down currents with a replica branch on a 1 pF node and an error
amplifier that steered the up-source gate. In the closed loop Vc rose for 20 ns while every DN
pulse was 140 ps wider than its UP pulse. The replica node and the amplifier formed a slow loop of
their own, so the up current lagged every move of Vc and the main loop rang with a period of about
60 ns. A bench that held Vc with a voltage source had hidden it. The replica and the amplifier
were removed. The up source now mirrors a fixed share of vbn, trimmed so that up and down match
at Vc = 0.8 V (net charge of a locked cycle 16 to 24 ps equivalent before the trim, at tt). The
unity-gain dummy buffer against charge sharing is kept.

Start-up of the tap converters
------------------------------

The tap converters slice AC-coupled copies of the taps and need six to ten cycles to settle after
the chain starts. Arming the PFD 10 ns after power-up made the first comparisons read converter
start-up instead of the chain's delay. The preset is now released and the PFD armed 25 ns after
power-up.

Simulation cost
---------------

Building the 2,300-device loop takes about two minutes in ngspice before the first time step, and
an operating point took about 40 s more through gmin stepping. The loop bench starts from a
supply ramp with ``uic`` and an initial condition on C1 instead, and the delay-line bench runs
every band and control voltage in one transient, because ``alterparam`` takes effect only through
``reset``, which reads the circuit in again.

Static phase error from the pump's dummy node
---------------------------------------------

The loop locks at tt with tap 16 about 35 ps late, and at ss_hot it creeps toward lock from 280 ps
late and is still 200 ps off after 200 ns. Development runs of ``benches/loop.sp`` that also wrote
the PFD inputs, UP, DN, the dummy node ``vdum`` and vbn (schematic, tt and ss_hot, ngspice
without the kit's ``ngbehavior`` setting) showed the cause:

- The buffered taps that the PFD compares differ from the measured taps by only 8 to 10 ps, so the
  offset is in the pump, not in the measurement.
- At lock the UP pulse is 196 ps and the DN pulse 173 ps at tt (402 and 205 ps at ss_hot), while
  an operating point of the pump at Vc = 0.75 V gives up and down currents within 4 % (456 and
  476 uA). The difference is charge, not current.
- ``vdum``, which each source's current flows into while its switch is off, sits 60 to 90 mV
  below Vc at tt from 60 ns on, and 0.43 to 0.52 V below it at ss_hot. Every switch change then
  shares the source node's charge with C1 at the wrong voltage.
- A DC sweep of a load current on ``vdum`` at tt moves it by 0.8 to 0.9 mV per uA: the unity-gain
  buffer holds the node only through about 1 kOhm (1/gm of its input pairs), so a few tens of uA of
  switch charge and current difference leave tens of mV.

Making every branch of the buffer five times stronger (input pairs two units) was tried in the
same development runs: at tt the loop did not hold lock (54 ps and still drifting at 200 ns) and at
ss_hot ``vdum`` still sat 0.5 V low for the first 90 ns, so the change was not taken in. The
static phase error and the ss_hot lock stay open in ``signoff/pending``; the fix needs a dummy node
whose holding impedance is far below 1 kOhm, or up and down sources whose difference is trimmed by
a loop slower than the main loop.

Cost of the loop bench
----------------------

The loop bench simulates 208 ns. ``signoff sim`` of it at tt (schematic) took 2582 s with other
ngspice runs on the machine, and the whole ``signoff run`` of a clean clone at commit 5770720 took
48.5 minutes for it beside the other eight runs. A development copy of the same deck, run directly
by ngspice at the same time, took about 25 minutes; 30 ns runs of the deck with and without the
kit's ngspice settings (``ngbehavior=hsa``, ``ng_nomodcheck``, the sign-off command's other lines)
ran at the same speed and gave the same waveforms to 0.3 uV, so that difference is not explained
yet. The time points are set by the chain's edges (about 70 a nanosecond), so the cost per
nanosecond is fixed by the circuit. The bench cannot be shortened yet: at tt the error still drifts
by about 1 ps every 10 ns a hundred nanoseconds after release (in the development runs the tail
follows ``vdum``, which drifts from 0.64 to 0.69 V over the same time), and a step earlier than
100 ns would fail the 5 ps spread of the lock decision. The run time stays over the 30 minutes of
design review R11 until the tail is removed or the two-run split of the specification is built.

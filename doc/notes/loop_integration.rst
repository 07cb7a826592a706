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

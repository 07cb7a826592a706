wiltap closed loop on transistors: preset start with a phase error, then a 100 ps reference step
.include $ROOT/cells/wiltap_chain.spice
.include $ROOT/cells/wiltap_dll.spice

* the corners differ in vdd: slow-hot-low, typical, fast-cold-high
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
* band that holds the target with the most margin at each corner in the delay_line bench, whose
* lockband must be the same
.param band = {slow == 1 ? 4 : (fast == 1 ? 7 : 4)}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4)}
.param trelease = 25n
* periods before the step and after it, by corner: each lock window of 20 periods must fall after
* the error has settled. At the 0.9 V preset the bands above start about 170 ps early at tt and
* 45 ps early at ss_hot in the delay_line sweep, and about 440 ps early at ff_cold. At ff_cold the
* error rang to +65 ps and, with 80 periods, still fell from 6.1 to 1.6 ps over the window, a spread
* over the 5 ps of the lock decision. A window that has not settled reads as not locked
.param nbefore = {slow == 1 ? 110 : (fast == 1 ? 100 : 100)}
.param nafter = {fast == 1 ? 52 : 64}
.param tstep = {2n + nbefore*1.25n + 1.1n}
.param tstop = {tstep + nafter*1.25n}

* supplies; the stand-in logic drivers have their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* preset start
* the run starts from an operating point, since a zero start leaves the pump's dummy buffer
* unbiased for hundreds of nanoseconds. lor reads high there with the reference still and keeps
* the preset switch open, so vc and vcf are held at the divider's half supply until the first
* reference edges clear lor
.ic v(xdut.vc)={vdd/2} v(xdut.vcf)={vdd/2}

* reference through 50 ohm; at tstep it moves 100 ps later, switched while both copies are low
vref0 early0 0 pulse(0 {vdd} 2n 60p 60p 565p 1.25n)
vref1 late1 0 pulse(0 {vdd} 2.1n 60p 60p 565p 1.25n)
bref refsrc 0 v = v(early0)*(1 - u(time - tstep)) + v(late1)*u(time - tstep)
rref refsrc ref_in 50

* logic outputs in the start-up order: preset, release, pump on, arm, strobe gate
vsband0 s_band0 0 dc {b0*vdd}
vsband1 s_band1 0 dc {b1*vdd}
vsband2 s_band2 0 dc {b2*vdd}
vsselon s_sel_on 0 dc {vdd}
vsseloff s_sel_off 0 dc 0
vspreset s_preset_en 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.1n} 0)
vspump s_pump_en 0 pwl(0 0 {trelease+0.2n} 0 {trelease+0.3n} {vdd})
vsarm s_pfd_arm 0 pwl(0 0 {trelease+0.5n} 0 {trelease+0.6n} {vdd})
vsstrobe s_strobe_en 0 pwl(0 0 {trelease+20n} 0 {trelease+20.1n} {vdd})
* kit buffers stand in for the logic's output drivers; every unselected leg shares one
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xdselon s_sel_on 0 0 vddl vddl sel_on sky130_fd_sc_hd__buf_2
xdseloff s_sel_off 0 0 vddl vddl sel_off sky130_fd_sc_hd__buf_2
xdpump s_pump_en 0 0 vddl vddl pump_en sky130_fd_sc_hd__buf_2
xdpreset s_preset_en 0 0 vddl vddl preset_en sky130_fd_sc_hd__buf_2
xdarm s_pfd_arm 0 0 vddl vddl pfd_arm sky130_fd_sc_hd__buf_2
xdstrobe s_strobe_en 0 0 vddl vddl strobe_en sky130_fd_sc_hd__buf_2
csel_off sel_off 0 60f

xdut ref_in strobe band0 band1 band2 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off pump_en preset_en pfd_arm strobe_en clk_div8 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 early late vc_low vc_high lor vdd 0 wiltap_dll
cstrobe strobe 0 100f
cdiv clk_div8 0 5f

* times for the control section
vtstep tstep_node 0 dc {tstep*1e9}

.tran 20p {tstop}
.control
set num_threads=1
run
let tstepns = v(tstep_node)[0]
let tstepnow = tstepns*1e-9
echo "step_time_ns = $&tstepns"
let tlock = tstepnow - 40*1.25e-9
meas tran ivdd avg i(vdd) from=$&tlock to=$&tstepnow
meas tran vddnow find v(vdd) at=$&tlock
let power_mw = -ivdd*vddnow*1e3
echo "power_mw = $&power_mw"
wrdata loop.txt v(xdut.tp0) v(xdut.xchain.tp16) v(xdut.vc) v(early) v(late) v(vc_low) v(vc_high) v(sig0) v(sig1) v(sig2) v(sig3) v(sig4) v(sig5) v(sig6) v(sig7) v(sig8)
.endc
.end

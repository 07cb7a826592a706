wiltap sbuf gate: set-reset strobe buffer on two interpolators, strobe_en walked across the strobe phase in 5 ps steps
.param per=1250p edge=200p high=700p
.param stop_en=8n resume=20n open_start=30n closed_start=42n walk_start=54n
.param phase_step=5p walk_cycles=125
.param walk_window={1.25*per}
.param walk_period={4*walk_window+2*phase_step}
.param walk_stop={walk_start+walk_cycles*walk_period}
* the last walk opening's pulses come up to about 1 ns after the walk, two periods less rise's
* high time after their samples
.param tstop={walk_stop+2n}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* mux outputs stand in through the mux leg's output resistance, both inputs of each interpolator
* on one phase as for an even code, and the falling-edge pair half a period after the rising-edge
* pair as in the DLL: four periods, a stop of the reference with the taps low, and a return at
* resume. The stand-ins are high 700 ps, as a tap of 56 % duty, so that a strobe that followed a
* falling edge would read 75 ps of duty error. Each pulse source adds in series to its first
* segment, because a long repeated pwl ends in a time step too small.
vmuxfirst mux_first 0 pwl(0 0 0.2n 0 0.4n {vdd} 0.9n {vdd} 1.1n 0 1.45n 0 1.65n {vdd} 2.15n {vdd}
+ 2.35n 0 2.7n 0 2.9n {vdd} 3.4n {vdd} 3.6n 0 3.95n 0 4.15n {vdd} 4.65n {vdd} 4.85n 0)
vmux mux_source mux_first pulse(0 {vdd} {resume} {edge} {edge} {high-edge} {per})
rmuxa mux_source mxa 200
rmuxb mux_source mxb 200
cwmxa mxa 0 5f
cwmxb mxb 0 5f
xinterp mxa mxb blend vdd 0 wiltap_interp
cwblend blend 0 3f
vmuxfirstf mux_first_f 0 pwl(0 0 0.825n 0 1.025n {vdd} 1.525n {vdd} 1.725n 0 2.075n 0 2.275n {vdd}
+ 2.775n {vdd} 2.975n 0 3.325n 0 3.525n {vdd} 4.025n {vdd} 4.225n 0 4.575n 0 4.775n {vdd} 5.275n {vdd}
+ 5.475n 0)
vmuxf mux_source_f mux_first_f pulse(0 {vdd} {resume+per/2} {edge} {edge} {high-edge} {per})
rmuxc mux_source_f mxc 200
rmuxd mux_source_f mxd 200
cwmxc mxc 0 5f
cwmxd mxd 0 5f
xinterpf mxc mxd blendf vdd 0 wiltap_interp
cwblendf blendf 0 3f

* strobe_en from a kit buffer: open before the stop and closed during it, as the logic does on
* lor, then held open, held closed, and walked. A walk cycle of five periods and 10 ps opens the
* gate twice, 2.5 periods apart and so half a period apart in phase, each window 1.25 periods
* long. Each opening and each closing moves 10 ps a cycle, the second of a cycle 5 ps off the
* grid of the first, so over the walk the openings together land at every phase of the strobe
* in 5 ps steps, and so do the closings. Each window must hold a sample of strobe_en clear of
* its edges. At ss and -40 C the flop of the former gate took a rising enable up to about 70 ps
* before its clock edge one sample late and a falling one up to 110 ps after it one sample early,
* which a window 156 ps over a period did not cover, so every window is 312 ps over.
vsenfirst s_en_first 0 pwl(0 {vdd} {stop_en} {vdd} {stop_en+50p} 0 {open_start} 0 {open_start+50p} {vdd}
+ {closed_start} {vdd} {closed_start+50p} 0)
vsenwalk s_en_walk s_en_first pulse(0 {vdd} {walk_start} 50p 50p {walk_window-50p} {walk_period})
vsen s_en s_en_walk
+ pulse(0 {vdd} {walk_start+2*walk_window} 50p 50p {walk_window-50p} {walk_period})
xden s_en 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
cwen en 0 5f

xdut blend blendf en strobe vdd 0 wiltap_sbuf
cstrobe strobe 0 100f

* phase boundaries for the post script, in ns
vmark_stop mark_stop 0 dc {stop_en*1e9}
vmark_open mark_open 0 dc {open_start*1e9}
vmark_closed mark_closed 0 dc {closed_start*1e9}
vmark_walk mark_walk 0 dc {walk_start*1e9}
vmark_stop_walk mark_stop_walk 0 dc {walk_stop*1e9}
vmark_step mark_step 0 dc {phase_step*1e12}
vmark_openings mark_openings 0 dc {2*walk_cycles}
vmark_end mark_end 0 dc {tstop*1e9}

* held phases first, at a 5 ps maximum step, which reads the duty error within 0.06 ps of 1 ps,
* where 10 ps is 0.4 ps off at ff_cold
.tran 1p {closed_start+0.5n} 0 5p
.control
set num_threads=1
run
wrdata sbuf_held.txt v(blend) v(blendf) v(en) v(strobe) v(vdd) v(s_en)
let stop_ns = v(mark_stop)[0]
let open_ns = v(mark_open)[0]
let closed_ns = v(mark_closed)[0]
let walk_ns = v(mark_walk)[0]
let walk_stop_ns = v(mark_stop_walk)[0]
let step_ps = v(mark_step)[0]
let openings = v(mark_openings)[0]
let tend = v(mark_end)[0]*1e-9
echo "stop_ns = $&stop_ns"
echo "open_start_ns = $&open_ns"
echo "closed_start_ns = $&closed_ns"
echo "walk_start_ns = $&walk_ns"
echo "walk_stop_ns = $&walk_stop_ns"
echo "phase_step_ps = $&step_ps"
echo "walk_openings = $&openings"

* whole run with the walk at a 25 ps maximum step, which at ff_cold reads the narrowest pulse
* 4.8 ps short of a 5 ps step in under a third of its time
tran 1p $&tend 0 25p
wrdata sbuf.txt v(blend) v(blendf) v(en) v(strobe) v(vdd) v(s_en)
.endc
.end

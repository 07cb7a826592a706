wiltap pfd timeout: lone reference edges on the chain's bias at lock, the PFD on its real loads
.param per=1250p tref=625p tedge=60p tarm=1.185n
* lock point of the run's corner and temperature, written in by benches/pfd_bench.py
.param startvc = 0.9
.param startbit0 = 0
.param startbit1 = 0
.param startbit2 = 1

* supplies: the pfd alone on vdd, the bias, pump and drivers on their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* tap buffer copy, the output stage of wiltap_d2s
.subckt tapbuf in out vddl
xp1 mid in vddl vddl sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp2 out mid vddl vddl sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends tapbuf

* logic output stand-in for the arm, a kit inverter
.subckt logicdrive in out vddl
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends logicdrive

* chain bias at the lock point
vvc vcs 0 {startvc}
xrbias vcs vbn vbp vddl 0 wiltap_rbias
cwvbn vbn 0 20f
cwvbp vbp 0 20f
vband0 band0 0 {startbit0*vdd}
vband1 band1 0 {startbit1*vdd}
vband2 band2 0 {startbit2*vdd}

* tap 0 and tap 1, and a tap 16 that stays low
vsref sref 0 pulse(0 {vdd} {tref} {tedge} {tedge} {per/2-tedge} {per})
vsrclk srclk 0 pulse(0 {vdd} {tref+234.375p} {tedge} {tedge} {per/2-tedge} {per})
vsfb sfb 0 dc 0
xdref sref ref vddl tapbuf
xdrclk srclk rclk vddl tapbuf
xdfb sfb fb vddl tapbuf
cwref ref 0 5f
cwrclk rclk 0 5f
cwfb fb 0 5f

* arm from the logic, slow and unrelated to the clocks
vsarm sarm 0 pwl(0 {vdd} {tarm} {vdd} {tarm+300p} 0)
xdarm sarm arm vddl logicdrive
rwarm arm armpin 200
cwarm armpin 0 5f

xdut ref fb rclk armpin up upb dn dnb vbn vbp band0 band1 band2 vdd 0 wiltap_pfd

* pump switches and wire, the pump enabled at a fixed vc
cwup up 0 5f
cwupb upb 0 5f
cwdn dn 0 5f
cwdnb dnb 0 5f
vvcfix vcfix 0 {startvc}
xcp up upb dn dnb vddl 0 0 vbn vcfix vddl 0 wiltap_cp

.options method=trap
.control
set num_threads=1

* every edge after the arm must give its own up pulse, read by benches/pfd_bench.py
tran 5p 12.5n 0 5p
wrdata lone.txt v(armpin) v(ref) v(up) v(dn)
meas tran isup avg i(vdd) from=3n to=12n
let supply = -isup*1e6
echo "timeout_supply_ua = $&supply"
.endc
.end

wiltap lock window: tap 16 walked past tap 0, both through tap converters loaded as in the loop
.param per=1250p step=5p tswing=150p
* walk start and length, written in by benches/pfd_bench.py: reads from first + 30 ps on
.param first = -105p
.param reads = 31
.csparam stop = {per*(reads + 8) + 50p}
* lock point of the run's corner and temperature, written in by benches/pfd_bench.py
.param startvc = 0.9
.param startbit0 = 0
.param startbit1 = 0
.param startbit2 = 1

* input stage of a signature flop, as wiltap_lockdet copies it
.subckt sigcopy d vdd
xpa a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xna a d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnb b a 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnt c vdd d 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt c 0 d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpe e c vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xne e c 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgi 0 b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgr 0 e 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sigcopy

* supplies: the lock detector alone on vdd
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* chain bias at the lock point
vvc vcs 0 {startvc}
xrbias vcs vbn vbp vddl 0 wiltap_rbias
cwvbn vbn 0 20f
cwvbp vbp 0 20f
vband0 band0 0 {startbit0*vdd}
vband1 band1 0 {startbit1*vdd}
vband2 band2 0 {startbit2*vdd}

* chain-like tap edges: each side swings from vddl down to vbp, the stage's low level, with about
* the stage's edge. Tap 16 runs a period 5 ps longer than tap 0 from first; the first six periods
* let the converters' coupling settle and are not read, so the reads span first + 30 ps on. The
* bench's settled-lock part puts a pwl source of tap 16's own errors in place of vs16.
vs0 s0 0 pulse(0 1 {per} {tswing} {tswing} {per/2-tswing} {per})
vs16 s16 0 pulse(0 1 {per+first} {tswing} {tswing} {per/2-tswing} {per+step})
bc0p c0p 0 v = v(vddl) - (v(vddl) - v(vbp))*(1 - v(s0))
bc0n c0n 0 v = v(vddl) - (v(vddl) - v(vbp))*v(s0)
bc16p c16p 0 v = v(vddl) - (v(vddl) - v(vbp))*(1 - v(s16))
bc16n c16n 0 v = v(vddl) - (v(vddl) - v(vbp))*v(s16)

* tap converters with their chain loads
xd0 c0p c0n tp0 tn0 tb0 vddl 0 wiltap_d2s
xd16 c16p c16n tp16 tn16 tb16 vddl 0 wiltap_d2s
xl0 tp0 sel_gate vddl 0 wiltap_tapdummy
xl16 tp16 sel_gate vddl 0 wiltap_tapdummy
* the dummies' enable-flop clocks off, held so by the logic's driver as in lock
xdsel_gate 0 0 0 vddl vddl sel_gate sky130_fd_sc_hd__buf_2

* tap 0 and tap 16 users as in wiltap_dll: the PFD, disarmed, and the signature flop input on
* tap 0, whose copy wiltap_lockdet carries on tap 16
xpfd tb0 tb16 0 0 up upb dn dnb vbn vbp band0 band1 band2 vddl 0 wiltap_pfd
cup up 0 12f
cupb upb 0 12f
cdn dn 0 12f
cdnb dnb 0 12f
xsig tb0 vddl sigcopy
cwtb0 tb0 0 5f
cwtb16 tb16 0 5f

xdet tb0 tb16 early late vbn band0 band1 band2 vdd 0 wiltap_lockdet
cwearly early 0 3f
cwlate late 0 3f

.options method=trap
.control
set num_threads=1

* reads + 7 periods at a 10 ps maximum step; benches/pfd_bench.py reads early and late before
* each tap 0 edge from the seventh on
tran 10p $&stop 0 10p
wrdata window.txt v(tb0) v(tb16) v(early) v(late)
meas tran isup avg i(vdd) from=10n to=20n
let supply = -isup*1e6
echo "lockdet_supply_ua = $&supply"
.endc
.end

wiltap pfd arming: first pairing after release against the start error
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

* clocks at zero start error. The control moves tap 1 and tap 16 for each error. Tap 16 runs
* from the reference's first edge, not three periods later as in the DLL, so that it has edges
* before the arm at every error while the PFD is still held in reset.
vsref sref 0 pulse(0 {vdd} {tref} {tedge} {tedge} {per/2-tedge} {per})
vsrclk srclk 0 pulse(0 {vdd} {tref+234.375p} {tedge} {tedge} {per/2-tedge} {per})
vsfb sfb 0 pulse(0 {vdd} {tref} {tedge} {tedge} {per/2-tedge} {per})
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

* pump switch gates and wire
cup up 0 12f
cupb upb 0 12f
cdn dn 0 12f
cdnb dnb 0 12f

.options method=trap
.control
set num_threads=1

* results live in the constants plot, so each run's plot can be dropped
let count = 14
let errs = vector(count)*100 - 650
let errs[0] = -625
let errs[count - 1] = 625
let tper = 1250e-12
let vhalf = 0
let vsup = 0
let timeout = 0
let err = 0
let ok = 0
let net = 0
let want = 0
let tfirst = 0
let tend = 0
let tsteady = 0
let tstop = 0
let reset_width = 0
let supply = 0
let net_p5 = 0
let net_m5 = 0
let i = 7
let way = 1
let mode = 1
let fine_way = 0
let edge = 0
let halvings = 1
let left = 0
let good_err = 0
let bad_err = 0
let side_done = 0
let at_limit = 0
let pair_lo = 0
let pair_hi = 0
let pair_early_at_limit = 0
let pair_late_at_limit = 0
let trials = 0

* the circuit is read once: each start error alters the two clock sources, and each transient
* starts from its own operating point
let rclk_zero = @vsrclk[pulse]
let fb_zero = @vsfb[pulse]
let rclk_now = rclk_zero
let fb_now = fb_zero

* up width of the first lone edge, fb held low, at a 5 ps maximum step
let fb_now[1] = fb_zero[0]
alter @vsfb[pulse] = [ $&fb_now ]
tran 5p 5.3n 0 5p
meas tran vmeas avg v(vdd) from=0 to=1n
let vsup = vmeas
let vhalf = vsup/2
meas tran tarmx when v(armpin)=$&vhalf rise=1
meas tran tcap when v(rclk)=$&vhalf rise=1 td=$&tarmx
meas tran wto trig v(up) val=$&vhalf rise=1 td=$&tcap targ v(up) val=$&vhalf fall=1 td=$&tcap
let timeout = wto*1e12
destroy all
let fb_now[1] = fb_zero[1]

* start error walked out from zero on a 100 ps grid from 50 ps, up to +625 ps and then down to
* -625 ps, the grid's ends moved in from 650 ps. An error past half a period gives the same tap 16 edges as one of the other sign, so
* a way that reaches 625 ps still paired stops there with its at_limit flag set. A wrong pairing
* comes from a tap 16 edge after the release, which is expected from the pairing edge out to
* half a period, so the grid does not step over one. Zero error always counts as paired.
* Near the pairing edge the first capture is partial and its charge needs a fine step: at
* ss_hot and -528 ps it reads -849 ps at a 2 ps maximum step, -844 ps at 5 ps and -599 ps at
* 25 ps. So the walk runs at 25 ps (50 points a period) to its first wrong pairing or its end,
* that point is read again at 5 ps, the walk goes on at 5 ps outward or back to the edge, and
* the edge is bisected once at 5 ps, to 50 ps, a fifth of the rows' margin.
while way <> 0
  let err = errs[i]
  if mode = 3
    let err = (good_err + bad_err)/2
  end
  let rclk_now[2] = rclk_zero[2] + err*1e-12/16
  let fb_now[2] = fb_zero[2] + err*1e-12
  alter @vsrclk[pulse] = [ $&rclk_now ]
  alter @vsfb[pulse] = [ $&fb_now ]
  if mode = 1
    tran 25p 5.3n 0 25p
  else
    tran 5p 5.3n 0 5p
  end
  let trials = trials + 1
  meas tran tarmx when v(armpin)=$&vhalf rise=1
  meas tran tcap when v(rclk)=$&vhalf rise=1 td=$&tarmx
  let tfirst = tcap + tper - (234.375 + err/16)*1e-12
  let tend = tfirst + 1.5*tper
  meas tran qup integ v(up) from=$&tcap to=$&tend
  meas tran qdn integ v(dn) from=$&tcap to=$&tend
  let net = (qup - qdn)/vsup*1e12
  let want = 2*err
  if err > timeout
    let want = 2*timeout
  end
  if err < -timeout
    let want = -2*timeout
  end
  let ok = 0
  if abs(err) < 10
    let ok = 1
  end
  if (net*err > 0) & (abs(net - want) <= 0.25*abs(want) + 15)
    let ok = 1
  end
  echo "err_ps $&err net_ps $&net correct $&ok mode $&mode"
  destroy all

  * next error: coarse walk (mode 1), fine walk (mode 2) or bisection (mode 3)
  let side_done = 0
  let at_limit = 0
  let edge = 0
  if (way > 0) & (i = count - 1)
    let edge = 1
  end
  if (way < 0) & (i = 0)
    let edge = 1
  end
  if mode = 3
    if ok = 1
      let good_err = err
    else
      let bad_err = err
    end
    let left = left - 1
    if left = 0
      let side_done = 1
    end
  end
  if mode = 2
    if fine_way = 0
      if ok = 1
        let fine_way = 1
      else
        let fine_way = -1
      end
    end
    if (fine_way > 0) & (ok = 1)
      let good_err = err
      let i = i + way
      if edge = 1
        let side_done = 1
        let at_limit = 1
      end
    end
    if (fine_way > 0) & (ok = 0)
      let bad_err = err
      let mode = 3
      let left = halvings
    end
    if (fine_way < 0) & (ok = 0)
      let bad_err = err
      let i = i - way
      if ((i = 6) & (way > 0)) | ((i = 7) & (way < 0))
        let good_err = 0
        let mode = 3
        let left = halvings
      end
    end
    if (fine_way < 0) & (ok = 1)
      let good_err = err
      let mode = 3
      let left = halvings
    end
  end
  if mode = 1
    if (ok = 1) & (edge = 0)
      let i = i + way
    else
      let mode = 2
      let fine_way = 0
    end
  end
  if side_done = 1
    if way > 0
      let pair_hi = good_err
      let pair_late_at_limit = at_limit
      let way = -1
      let i = 6
    else
      let pair_lo = good_err
      let pair_early_at_limit = at_limit
      let way = 0
    end
    let mode = 1
    let good_err = 0
  end
end

* reset pulse and supply current in lock
* single pulse widths and the dead zone read at a 5 ps maximum step, within 0.05 ps of 2 ps
alter @vsrclk[pulse] = [ $&rclk_zero ]
alter @vsfb[pulse] = [ $&fb_zero ]
tran 5p 5.8n 0 5p
meas tran tarmx when v(armpin)=$&vhalf rise=1
meas tran tcap when v(rclk)=$&vhalf rise=1 td=$&tarmx
let tsteady = tcap + 2*tper - 234.375e-12 - 200e-12
let tstop = tsteady + tper
meas tran wup trig v(up) val=$&vhalf rise=1 td=$&tsteady targ v(up) val=$&vhalf fall=1 td=$&tsteady
meas tran wdn trig v(dn) val=$&vhalf rise=1 td=$&tsteady targ v(dn) val=$&vhalf fall=1 td=$&tsteady
meas tran isup avg i(vdd) from=$&tsteady to=$&tstop
let reset_width = (wup + wdn)/2*1e12
let supply = -isup*1e6
destroy all

* dead zone check, net charge of one locked cycle at plus and minus 5 ps
let rclk_now[2] = rclk_zero[2] + 5e-12/16
let fb_now[2] = fb_zero[2] + 5e-12
alter @vsrclk[pulse] = [ $&rclk_now ]
alter @vsfb[pulse] = [ $&fb_now ]
tran 5p 5.8n 0 5p
meas tran qup integ v(up) from=$&tsteady to=$&tstop
meas tran qdn integ v(dn) from=$&tsteady to=$&tstop
let net_p5 = (qup - qdn)/vsup*1e12
destroy all
let rclk_now[2] = rclk_zero[2] - 5e-12/16
let fb_now[2] = fb_zero[2] - 5e-12
alter @vsrclk[pulse] = [ $&rclk_now ]
alter @vsfb[pulse] = [ $&fb_now ]
tran 5p 5.8n 0 5p
meas tran qup integ v(up) from=$&tsteady to=$&tstop
meas tran qdn integ v(dn) from=$&tsteady to=$&tstop
let net_m5 = (qup - qdn)/vsup*1e12
destroy all

let pair_early = -pair_lo
echo "pair_lo_ps = $&pair_lo"
echo "pair_early_ps = $&pair_early"
echo "pair_early_at_limit = $&pair_early_at_limit"
echo "pair_hi_ps = $&pair_hi"
echo "pair_late_at_limit = $&pair_late_at_limit"
echo "pair_trials = $&trials"
echo "timeout_first_ps = $&timeout"
echo "reset_ps = $&reset_width"
echo "net_p5_ps = $&net_p5"
echo "net_m5_ps = $&net_m5"
echo "supply_ua = $&supply"
.endc
.end

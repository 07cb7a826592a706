wiltap pfd arming: first pairing after release against the start error
.param per=1250p errps=0 fbon=1
.param tref=300p tedge=150p tarm=4.61n

* supplies, with their own for the stand-in drivers
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* tap buffer stand-in, a pulse source into a kit inverter
.subckt tapdrive in out vddl
xp out in vddl vddl sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends tapdrive

* clocks, inverted at the source so the pins rise at the stated times
vsref sref 0 pulse({vdd} 0 {tref} {tedge} {tedge} {per/2-tedge} {per})
vsrclk srclk 0 pulse({vdd} 0 {tref+234.375p+errps*1p/16} {tedge} {tedge} {per/2-tedge} {per})
vsfb sfb 0 pulse({vdd} {vdd*(1-fbon)} {tref+3*per+errps*1p} {tedge} {tedge} {per/2-tedge} {per})
xdref sref ref vddl tapdrive
xdrclk srclk rclk vddl tapdrive
xdfb sfb fb vddl tapdrive
cwref ref 0 5f
cwrclk rclk 0 5f
cwfb fb 0 5f

* arm from the logic, slow and unrelated to the clocks
vsarm sarm 0 pwl(0 {vdd} {tarm} {vdd} {tarm+300p} 0)
xdarm sarm arm vddl tapdrive
rwarm arm armpin 200
cwarm armpin 0 5f

xdut ref fb rclk armpin up upb dn dnb vdd 0 wiltap_pfd

* pump switch gates and wire
cup up 0 12f
cupb upb 0 12f
cdn dn 0 12f
cdnb dnb 0 12f

.options method=trap
.control
set num_threads=1

* results live in the constants plot, so each run's plot can be dropped
let count = 51
let errs = vector(count)*25 - 625
let nets = vector(count)*0
let good = vector(count)*0
let tper = 1250e-12
let vhalf = 0
let vsup = 0
let timeout = 0
let err = 0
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
let i = 0

* up width with no fb edge
alterparam errps = 0
alterparam fbon = 0
reset
tran 2p 9.2n 0 2p
meas tran vmeas avg v(vdd) from=0 to=1n
let vsup = vmeas
let vhalf = vsup/2
meas tran tarmx when v(armpin)=$&vhalf rise=1
meas tran tcap when v(rclk)=$&vhalf rise=1 td=$&tarmx
meas tran wto trig v(up) val=$&vhalf rise=1 td=$&tcap targ v(up) val=$&vhalf fall=1 td=$&tcap
let timeout = wto*1e12
destroy all

* start error swept over one period
while i < count
  let err = errs[i]
  alterparam errps = $&err
  alterparam fbon = 1
  reset
  tran 2p 9.2n 0 2p
  meas tran tarmx when v(armpin)=$&vhalf rise=1
  meas tran tcap when v(rclk)=$&vhalf rise=1 td=$&tarmx
  let tfirst = tcap + tper - (234.375 + err/16)*1e-12
  let tend = tfirst + 1.5*tper
  meas tran qup integ v(up) from=$&tcap to=$&tend
  meas tran qdn integ v(dn) from=$&tcap to=$&tend
  let net = (qup - qdn)/vsup*1e12
  let nets[i] = net
  let want = 2*err
  if err > timeout
    let want = 2*timeout
  end
  if err < -timeout
    let want = -2*timeout
  end
  if abs(err) < 10
    let good[i] = 1
  end
  if (net*err > 0) & (abs(net - want) <= 0.25*abs(want) + 15)
    let good[i] = 1
  end
  let ok = good[i]
  echo "err_ps $&err net_ps $&net correct $&ok"
  destroy all
  let i = i + 1
end

* contiguous correct window around zero
let hi = 25
while hi < count - 1
  if good[hi + 1] = 0
    break
  end
  let hi = hi + 1
end
let lo = 25
while lo > 0
  if good[lo - 1] = 0
    break
  end
  let lo = lo - 1
end
let pair_lo = errs[lo]
let pair_hi = errs[hi]

* reset pulse and supply current in lock
alterparam errps = 0
alterparam fbon = 1
reset
tran 2p 9.2n 0 2p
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
alterparam errps = 5
reset
tran 2p 9.2n 0 2p
meas tran qup integ v(up) from=$&tsteady to=$&tstop
meas tran qdn integ v(dn) from=$&tsteady to=$&tstop
let net_p5 = (qup - qdn)/vsup*1e12
destroy all
alterparam errps = -5
reset
tran 2p 9.2n 0 2p
meas tran qup integ v(up) from=$&tsteady to=$&tstop
meas tran qdn integ v(dn) from=$&tsteady to=$&tstop
let net_m5 = (qup - qdn)/vsup*1e12
destroy all

let pair_early = -pair_lo
echo "pair_lo_ps = $&pair_lo"
echo "pair_early_ps = $&pair_early"
echo "pair_hi_ps = $&pair_hi"
echo "timeout_ps = $&timeout"
echo "reset_ps = $&reset_width"
echo "net_p5_ps = $&net_p5"
echo "net_m5_ps = $&net_m5"
echo "supply_ua = $&supply"
.endc
.end

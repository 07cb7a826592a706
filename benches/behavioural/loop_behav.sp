wiltap behavioural closed loop: 16-stage vcdl locked to 3T, pfd, pump, filter

* loop figures
.param period=1250p
.param dstage=234.375p
.param kd=-75p
.param icp=500u
.param c1=10p
.param r2=2k
.param c2=1p
.param treset=100p
.param timeout=625p
.param tretime=150p

* run case, set by alterparam below
.param start_error=-250p
.param phase_step=100p
.param step_periods=200
.param dstart={dstage+start_error/16}

* run timing
.param tfirst=200p
.param trelease=20n
.param tswitch={tfirst+step_periods*period+1000p}

* voltage-controlled stage. the ramp climbs while the input is high and falls while it is low,
* at 0.5/D(vc) a second, so the output crosses mid-swing D after the input does. 2D stays under
* T/2, so every ramp reaches its rail before the next edge and carries no memory.
.subckt vcdl a b vc
bramp 0 r I = 1p*0.5/({dstart}+{kd}*(V(vc)-0.9))
+ *(0.5*(1+tanh((V(a)-0.9)/0.05))*min(1,100*(1-V(r)))
+ -0.5*(1-tanh((V(a)-0.9)/0.05))*min(1,100*V(r)))
cramp r 0 1p
bout b 0 V = 0.9*(1+tanh((V(r)-0.5)/0.03))
.ends vcdl

* reference, moved by phase_step in a low phase after step_periods periods
vra ra 0 PULSE(0 1.8 {tfirst} 50p 50p 575p {period})
vrb rb 0 PULSE(0 1.8 {tfirst+phase_step} 50p 50p 575p {period})
bref ref 0 V = time < {tswitch} ? V(ra) : V(rb)

* chain, tap 0 after stage 0
x0 ref tap0 vcf vcdl
x1 tap0 tap1 vcf vcdl
x2 tap1 tap2 vcf vcdl
x3 tap2 tap3 vcf vcdl
x4 tap3 tap4 vcf vcdl
x5 tap4 tap5 vcf vcdl
x6 tap5 tap6 vcf vcdl
x7 tap6 tap7 vcf vcdl
x8 tap7 tap8 vcf vcdl
x9 tap8 tap9 vcf vcdl
x10 tap9 tap10 vcf vcdl
x11 tap10 tap11 vcf vcdl
x12 tap11 tap12 vcf vcdl
x13 tap12 tap13 vcf vcdl
x14 tap13 tap14 vcf vcdl
x15 tap14 tap15 vcf vcdl
x16 tap15 tap16 vcf vcdl

* arm, released with the preset
varm arm 0 PWL(0 0 {trelease} 0 {trelease+50p} 1.8)

* arm retimed on tap 1 rising
aadc [tap1 arm] [t1_d arm_d] adcm
.model adcm adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aarm arm_d t1_d NULL NULL armq NULL dffarm
.model dffarm d_dff(clk_delay={tretime} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adac [armq] [arma] dacm
.model dacm dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p input_load=0)

* pfd states. the pfd is kept analog because bridged xspice flops see an edge only at the next
* time point, which left a dead zone of one time step. a state (0 to 1) is set while its input
* is high and a 20 ps follower still low, that is just after a rising edge, and a weak bistable
* term holds it at its rail.
.func hi(x) {0.5*(1+tanh((x-0.9)/0.05))}
.func half(x) {0.5*(1+tanh((x-0.5)/0.05))}
bfu 0 fu I = 1p*(V(tap0)/1.8-V(fu))/20p
cfu fu 0 1p
bfd 0 fd I = 1p*(V(tap16)/1.8-V(fd))/20p
cfd fd 0 1p
bup 0 up I = 1p*(hi(V(tap0))*(1-half(V(fu)))*(1-V(up))*(1-V(rst))-V(rst)*V(up))/2p
+ +1p*V(up)*(1-V(up))*(2*V(up)-1)/20p
cup up 0 1p
bdn 0 dn I = 1p*(hi(V(tap16))*(1-half(V(fd)))*(1-V(dn))*(1-V(rst))-V(rst)*V(dn))/2p
+ +1p*V(dn)*(1-V(dn))*(2*V(dn)-1)/20p
cdn dn 0 1p

* reset after both have been high for treset, one of them for T/2, or while disarmed. the reset
* latch clears only once up and dn are both low, so it never releases a half-cleared state.
bboth 0 tb I = 1p*(half(V(up)*V(dn))/{treset}-(1-half(V(up)*V(dn)))*V(tb)/10p)
ctb tb 0 1p
btu 0 tu I = 1p*(half(V(up))/{timeout}-(1-half(V(up)))*V(tu)/10p)
ctu tu 0 1p
btd 0 td I = 1p*(half(V(dn))/{timeout}-(1-half(V(dn)))*V(td)/10p)
ctd td 0 1p
.func low(x) {0.5*(1-tanh((x-0.05)/0.01))}
.func full(x) {0.5*(1+tanh((x-1)/0.01))}
bset set 0 V = 1-(1-full(V(tb)))*(1-full(V(tu)))*(1-full(V(td)))
brl 0 rl I = 1p*(V(set)*(1-V(rl))-(1-V(set))*low(V(up))*low(V(dn))*V(rl))/2p
crl rl 0 1p
brst rst 0 V = 1-(1-V(rl))*V(arma)

* pump with a soft compliance limit near the rails
bcp 0 vc I = {icp}*(V(up)*max(0,min(1,(1.8-V(vc))/0.2))-V(dn)*max(0,min(1,V(vc)/0.2)))

* preset to 0.9 V until release
bpre 0 vc I = time < {trelease} ? (0.9-V(vc))/100 : 0

* loop filter
cc1 vc 0 {c1}
rr2 vc vcf {r2}
cc2 vcf 0 {c2}

.control
set num_threads=1
set noaskquit

* start 250 ps early, then the reference 100 ps later
alterparam start_error=-250p
alterparam phase_step=100p
reset
tran 1p 400n 0 1p
meas tran up_first when v(up)=0.5 rise=1
meas tran dn_first when v(dn)=0.5 rise=1
meas tran dn_width trig v(dn) val=0.5 rise=1 targ v(dn) val=0.5 fall=1
wrdata loop_behav_early.txt v(tap0) v(tap16) v(vcf)

* start 250 ps late, then the reference 100 ps earlier
alterparam start_error=250p
alterparam phase_step=-100p
reset
tran 1p 400n 0 1p
meas tran up_first when v(up)=0.5 rise=1
meas tran dn_first when v(dn)=0.5 rise=1
meas tran up_width trig v(up) val=0.5 rise=1 targ v(up) val=0.5 fall=1
wrdata loop_behav_late.txt v(tap0) v(tap16) v(vcf)

* start 450 ps late, past the first pairing window
alterparam start_error=450p
alterparam phase_step=0
reset
tran 1p 300n 0 1p
meas tran up_first when v(up)=0.5 rise=1
meas tran dn_first when v(dn)=0.5 rise=1
meas tran dn_width trig v(dn) val=0.5 rise=1 targ v(dn) val=0.5 fall=1
wrdata loop_behav_outside.txt v(tap0) v(tap16) v(vcf)
.endc
.end

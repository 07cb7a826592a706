wiltap delay line: stage delay against control voltage in every band, and supply sensitivity in the band of lock
.include $ROOT/cells/wiltap_chain.spice
.include $ROOT/cells/wiltap_dll.spice

* the corners differ in vdd: slow-hot-low, typical, fast-cold-high
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
* band the loop locks in at each corner; the post script checks that it holds the target
.param lockband = {slow == 1 ? 4 : (fast == 1 ? 7 : 4)}

* bands 0 to 3, or 4 to 7 with upper = 1; benches/delay_run.py runs both halves side by side
.param upper = 0
.param localband = {lockband - 4*upper}

* The sweep snakes (the first band from 0.5 to 1.3 V, the next back down, and so on), so a band
* switch never comes with a step of vc. The first point of the run and of each band waits out the
* start or the band switch, every other point a 0.2 V step of vc through the bias pole. In the band
* of lock each point is followed by a short step of vdd, read at its end. r1 to r20 end the points
* and u1 to u20 the supply steps; benches/delay_post.py rebuilds the same schedule from the log.
.param first = 16n
.param switch = 14n
.param point = 7n
.param supply = 6n
.param supply_step = 20m
.param r1 = {0 + first}
.param u1 = {r1 + (localband == 0 ? supply : 0.2n)}
.param r2 = {u1 + point}
.param u2 = {r2 + (localband == 0 ? supply : 0.2n)}
.param r3 = {u2 + point}
.param u3 = {r3 + (localband == 0 ? supply : 0.2n)}
.param r4 = {u3 + point}
.param u4 = {r4 + (localband == 0 ? supply : 0.2n)}
.param r5 = {u4 + point}
.param u5 = {r5 + (localband == 0 ? supply : 0.2n)}
.param r6 = {u5 + switch}
.param u6 = {r6 + (localband == 1 ? supply : 0.2n)}
.param r7 = {u6 + point}
.param u7 = {r7 + (localband == 1 ? supply : 0.2n)}
.param r8 = {u7 + point}
.param u8 = {r8 + (localband == 1 ? supply : 0.2n)}
.param r9 = {u8 + point}
.param u9 = {r9 + (localband == 1 ? supply : 0.2n)}
.param r10 = {u9 + point}
.param u10 = {r10 + (localband == 1 ? supply : 0.2n)}
.param r11 = {u10 + switch}
.param u11 = {r11 + (localband == 2 ? supply : 0.2n)}
.param r12 = {u11 + point}
.param u12 = {r12 + (localband == 2 ? supply : 0.2n)}
.param r13 = {u12 + point}
.param u13 = {r13 + (localband == 2 ? supply : 0.2n)}
.param r14 = {u13 + point}
.param u14 = {r14 + (localband == 2 ? supply : 0.2n)}
.param r15 = {u14 + point}
.param u15 = {r15 + (localband == 2 ? supply : 0.2n)}
.param r16 = {u15 + switch}
.param u16 = {r16 + (localband == 3 ? supply : 0.2n)}
.param r17 = {u16 + point}
.param u17 = {r17 + (localband == 3 ? supply : 0.2n)}
.param r18 = {u17 + point}
.param u18 = {r18 + (localband == 3 ? supply : 0.2n)}
.param r19 = {u18 + point}
.param u19 = {r19 + (localband == 3 ? supply : 0.2n)}
.param r20 = {u19 + point}
.param u20 = {r20 + (localband == 3 ? supply : 0.2n)}
.param tstop = {u20 + 0.2n}

* supplies; the stand-in logic drivers keep the nominal supply
vdd vdd 0 pwl(0 {vdd} {r1} {vdd} {r1+0.1n} {vdd+(localband == 0 ? supply_step : 0)} {u1} {vdd+(localband == 0 ? supply_step : 0)} {u1+0.1n} {vdd} {r2} {vdd} {r2+0.1n} {vdd+(localband == 0 ? supply_step : 0)} {u2} {vdd+(localband == 0 ? supply_step : 0)} {u2+0.1n} {vdd} {r3} {vdd} {r3+0.1n} {vdd+(localband == 0 ? supply_step : 0)} {u3} {vdd+(localband == 0 ? supply_step : 0)} {u3+0.1n} {vdd} {r4} {vdd} {r4+0.1n} {vdd+(localband == 0 ? supply_step : 0)} {u4} {vdd+(localband == 0 ? supply_step : 0)} {u4+0.1n} {vdd} {r5} {vdd} {r5+0.1n} {vdd+(localband == 0 ? supply_step : 0)} {u5} {vdd+(localband == 0 ? supply_step : 0)} {u5+0.1n} {vdd} {r6} {vdd} {r6+0.1n} {vdd+(localband == 1 ? supply_step : 0)} {u6} {vdd+(localband == 1 ? supply_step : 0)} {u6+0.1n} {vdd} {r7} {vdd} {r7+0.1n} {vdd+(localband == 1 ? supply_step : 0)} {u7} {vdd+(localband == 1 ? supply_step : 0)} {u7+0.1n} {vdd} {r8} {vdd} {r8+0.1n} {vdd+(localband == 1 ? supply_step : 0)} {u8} {vdd+(localband == 1 ? supply_step : 0)} {u8+0.1n} {vdd} {r9} {vdd} {r9+0.1n} {vdd+(localband == 1 ? supply_step : 0)} {u9} {vdd+(localband == 1 ? supply_step : 0)} {u9+0.1n} {vdd} {r10} {vdd} {r10+0.1n} {vdd+(localband == 1 ? supply_step : 0)} {u10} {vdd+(localband == 1 ? supply_step : 0)} {u10+0.1n} {vdd} {r11} {vdd} {r11+0.1n} {vdd+(localband == 2 ? supply_step : 0)} {u11} {vdd+(localband == 2 ? supply_step : 0)} {u11+0.1n} {vdd} {r12} {vdd} {r12+0.1n} {vdd+(localband == 2 ? supply_step : 0)} {u12} {vdd+(localband == 2 ? supply_step : 0)} {u12+0.1n} {vdd} {r13} {vdd} {r13+0.1n} {vdd+(localband == 2 ? supply_step : 0)} {u13} {vdd+(localband == 2 ? supply_step : 0)} {u13+0.1n} {vdd} {r14} {vdd} {r14+0.1n} {vdd+(localband == 2 ? supply_step : 0)} {u14} {vdd+(localband == 2 ? supply_step : 0)} {u14+0.1n} {vdd} {r15} {vdd} {r15+0.1n} {vdd+(localband == 2 ? supply_step : 0)} {u15} {vdd+(localband == 2 ? supply_step : 0)} {u15+0.1n} {vdd} {r16} {vdd} {r16+0.1n} {vdd+(localband == 3 ? supply_step : 0)} {u16} {vdd+(localband == 3 ? supply_step : 0)} {u16+0.1n} {vdd} {r17} {vdd} {r17+0.1n} {vdd+(localband == 3 ? supply_step : 0)} {u17} {vdd+(localband == 3 ? supply_step : 0)} {u17+0.1n} {vdd} {r18} {vdd} {r18+0.1n} {vdd+(localband == 3 ? supply_step : 0)} {u18} {vdd+(localband == 3 ? supply_step : 0)} {u18+0.1n} {vdd} {r19} {vdd} {r19+0.1n} {vdd+(localband == 3 ? supply_step : 0)} {u19} {vdd+(localband == 3 ? supply_step : 0)} {u19+0.1n} {vdd} {r20} {vdd} {r20+0.1n} {vdd+(localband == 3 ? supply_step : 0)} {u20} {vdd+(localband == 3 ? supply_step : 0)} {u20+0.1n} {vdd})
vddl vddl 0 {vdd}

* reference through a 50 ohm source
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rref refsrc ref_in 50

* band switches at u5, u10 and u15
vsband0 s_band0 0 pwl(0 0 {u5} {0*vdd} {u5+0.1n} {1*vdd} {u10} {1*vdd} {u10+0.1n} {0*vdd} {u15} {0*vdd} {u15+0.1n} {1*vdd})
vsband1 s_band1 0 pwl(0 0 {u10} {0*vdd} {u10+0.1n} {1*vdd})
vsband2 s_band2 0 dc {upper*vdd}
vsselon s_sel_on 0 dc {vdd}
vsseloff s_sel_off 0 dc 0
vsoff s_off 0 dc 0
vsstrobe s_strobe_en 0 dc {vdd}

* kit buffers stand in for the logic's output drivers; every unselected leg shares one
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xdselon s_sel_on 0 0 vddl vddl sel_on sky130_fd_sc_hd__buf_2
xdseloff s_sel_off 0 0 vddl vddl sel_off sky130_fd_sc_hd__buf_2
xdoff s_off 0 0 vddl vddl off sky130_fd_sc_hd__buf_2
xdstrobeen s_strobe_en 0 0 vddl vddl strobe_en sky130_fd_sc_hd__buf_2
csel_off sel_off 0 60f

* pump, preset and pfd held off
xdut ref_in strobe band0 band1 band2 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off off off off strobe_en clk_div8 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 early late vc_low vc_high lor vdd 0 wiltap_dll
cstrobe strobe 0 100f
cdiv clk_div8 0 5f

* the loop is open: vc and the filtered copy that feeds rbias are both forced
vforce xdut.vc 0 pwl(0 0.5 {u1} 0.5 {u1+0.1n} 0.7 {u2} 0.7 {u2+0.1n} 0.9 {u3} 0.9 {u3+0.1n} 1.1 {u4} 1.1 {u4+0.1n} 1.3 {u5} 1.3 {u5+0.1n} 1.3 {u6} 1.3 {u6+0.1n} 1.1 {u7} 1.1 {u7+0.1n} 0.9 {u8} 0.9 {u8+0.1n} 0.7 {u9} 0.7 {u9+0.1n} 0.5 {u10} 0.5 {u10+0.1n} 0.5 {u11} 0.5 {u11+0.1n} 0.7 {u12} 0.7 {u12+0.1n} 0.9 {u13} 0.9 {u13+0.1n} 1.1 {u14} 1.1 {u14+0.1n} 1.3 {u15} 1.3 {u15+0.1n} 1.3 {u16} 1.3 {u16+0.1n} 1.1 {u17} 1.1 {u17+0.1n} 0.9 {u18} 0.9 {u18+0.1n} 0.7 {u19} 0.7 {u19+0.1n} 0.5)
vforcef xdut.vcf 0 pwl(0 0.5 {u1} 0.5 {u1+0.1n} 0.7 {u2} 0.7 {u2+0.1n} 0.9 {u3} 0.9 {u3+0.1n} 1.1 {u4} 1.1 {u4+0.1n} 1.3 {u5} 1.3 {u5+0.1n} 1.3 {u6} 1.3 {u6+0.1n} 1.1 {u7} 1.1 {u7+0.1n} 0.9 {u8} 0.9 {u8+0.1n} 0.7 {u9} 0.7 {u9+0.1n} 0.5 {u10} 0.5 {u10+0.1n} 0.5 {u11} 0.5 {u11+0.1n} 0.7 {u12} 0.7 {u12+0.1n} 0.9 {u13} 0.9 {u13+0.1n} 1.1 {u14} 1.1 {u14+0.1n} 1.3 {u15} 1.3 {u15+0.1n} 1.3 {u16} 1.3 {u16+0.1n} 1.1 {u17} 1.1 {u17+0.1n} 0.9 {u18} 0.9 {u18+0.1n} 0.7 {u19} 0.7 {u19+0.1n} 0.5)

* schedule for the post script
vfirst first_node 0 dc {first*1e9}
vswitch switch_node 0 dc {switch*1e9}
vpoint point_node 0 dc {point*1e9}
vsupply supply_node 0 dc {supply*1e9}
vsupplystep supplystep_node 0 dc {supply_step*1e3}
vlockband lockband_node 0 dc {lockband*1}
vupper upper_node 0 dc {upper*1}

.tran 20p {tstop}
.control
set num_threads=1
run
let first_value = v(first_node)[0]
echo "first_ns = $&first_value"
let switch_value = v(switch_node)[0]
echo "switch_ns = $&switch_value"
let point_value = v(point_node)[0]
echo "point_ns = $&point_value"
let supply_value = v(supply_node)[0]
echo "supply_ns = $&supply_value"
let supplystep_value = v(supplystep_node)[0]
echo "supply_step_mv = $&supplystep_value"
let lockband_value = v(lockband_node)[0]
echo "lockband = $&lockband_value"
let upper_value = v(upper_node)[0]
echo "upper = $&upper_value"
wrdata delay.txt v(xdut.tp0) v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6) v(xdut.tp7) v(xdut.tp8) v(xdut.tp9) v(xdut.tp10) v(xdut.tp11) v(xdut.tp12) v(xdut.tp13) v(xdut.tp14) v(xdut.tp15) v(xdut.xchain.tp16) v(ref_in)
.endc
.end

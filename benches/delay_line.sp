wiltap delay line: stage delay against control voltage in every band, and supply sensitivity in the band of lock
.include $ROOT/cells/wiltap_chain.spice
.include $ROOT/cells/wiltap_dll.spice

* the corners differ in vdd: slow-hot-low, typical, fast-cold-high
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
* band the loop locks in at each corner; the post script checks that it holds the target
.param lockband = {slow == 1 ? 4 : (fast == 1 ? 7 : 4)}

* The sweep snakes (band 0 from 0.5 to 1.3 V, band 1 back down, and so on), so a band switch
* never comes with a step of vc. The first point of the run and of each band waits out the start
* or the band switch, every other point a 0.2 V step of vc through the bias pole. In the band of
* lock each point is followed by a short step of vdd, read at its end. r1 to r40 end the points
* and u1 to u40 the supply steps; benches/delay_post.py rebuilds the same schedule from the log.
.param first = 16n
.param switch = 14n
.param point = 7n
.param supply = 6n
.param supply_step = 20m
.param r1 = {0 + first}
.param u1 = {r1 + (lockband == 0 ? supply : 0.2n)}
.param r2 = {u1 + point}
.param u2 = {r2 + (lockband == 0 ? supply : 0.2n)}
.param r3 = {u2 + point}
.param u3 = {r3 + (lockband == 0 ? supply : 0.2n)}
.param r4 = {u3 + point}
.param u4 = {r4 + (lockband == 0 ? supply : 0.2n)}
.param r5 = {u4 + point}
.param u5 = {r5 + (lockband == 0 ? supply : 0.2n)}
.param r6 = {u5 + switch}
.param u6 = {r6 + (lockband == 1 ? supply : 0.2n)}
.param r7 = {u6 + point}
.param u7 = {r7 + (lockband == 1 ? supply : 0.2n)}
.param r8 = {u7 + point}
.param u8 = {r8 + (lockband == 1 ? supply : 0.2n)}
.param r9 = {u8 + point}
.param u9 = {r9 + (lockband == 1 ? supply : 0.2n)}
.param r10 = {u9 + point}
.param u10 = {r10 + (lockband == 1 ? supply : 0.2n)}
.param r11 = {u10 + switch}
.param u11 = {r11 + (lockband == 2 ? supply : 0.2n)}
.param r12 = {u11 + point}
.param u12 = {r12 + (lockband == 2 ? supply : 0.2n)}
.param r13 = {u12 + point}
.param u13 = {r13 + (lockband == 2 ? supply : 0.2n)}
.param r14 = {u13 + point}
.param u14 = {r14 + (lockband == 2 ? supply : 0.2n)}
.param r15 = {u14 + point}
.param u15 = {r15 + (lockband == 2 ? supply : 0.2n)}
.param r16 = {u15 + switch}
.param u16 = {r16 + (lockband == 3 ? supply : 0.2n)}
.param r17 = {u16 + point}
.param u17 = {r17 + (lockband == 3 ? supply : 0.2n)}
.param r18 = {u17 + point}
.param u18 = {r18 + (lockband == 3 ? supply : 0.2n)}
.param r19 = {u18 + point}
.param u19 = {r19 + (lockband == 3 ? supply : 0.2n)}
.param r20 = {u19 + point}
.param u20 = {r20 + (lockband == 3 ? supply : 0.2n)}
.param r21 = {u20 + switch}
.param u21 = {r21 + (lockband == 4 ? supply : 0.2n)}
.param r22 = {u21 + point}
.param u22 = {r22 + (lockband == 4 ? supply : 0.2n)}
.param r23 = {u22 + point}
.param u23 = {r23 + (lockband == 4 ? supply : 0.2n)}
.param r24 = {u23 + point}
.param u24 = {r24 + (lockband == 4 ? supply : 0.2n)}
.param r25 = {u24 + point}
.param u25 = {r25 + (lockband == 4 ? supply : 0.2n)}
.param r26 = {u25 + switch}
.param u26 = {r26 + (lockband == 5 ? supply : 0.2n)}
.param r27 = {u26 + point}
.param u27 = {r27 + (lockband == 5 ? supply : 0.2n)}
.param r28 = {u27 + point}
.param u28 = {r28 + (lockband == 5 ? supply : 0.2n)}
.param r29 = {u28 + point}
.param u29 = {r29 + (lockband == 5 ? supply : 0.2n)}
.param r30 = {u29 + point}
.param u30 = {r30 + (lockband == 5 ? supply : 0.2n)}
.param r31 = {u30 + switch}
.param u31 = {r31 + (lockband == 6 ? supply : 0.2n)}
.param r32 = {u31 + point}
.param u32 = {r32 + (lockband == 6 ? supply : 0.2n)}
.param r33 = {u32 + point}
.param u33 = {r33 + (lockband == 6 ? supply : 0.2n)}
.param r34 = {u33 + point}
.param u34 = {r34 + (lockband == 6 ? supply : 0.2n)}
.param r35 = {u34 + point}
.param u35 = {r35 + (lockband == 6 ? supply : 0.2n)}
.param r36 = {u35 + switch}
.param u36 = {r36 + (lockband == 7 ? supply : 0.2n)}
.param r37 = {u36 + point}
.param u37 = {r37 + (lockband == 7 ? supply : 0.2n)}
.param r38 = {u37 + point}
.param u38 = {r38 + (lockband == 7 ? supply : 0.2n)}
.param r39 = {u38 + point}
.param u39 = {r39 + (lockband == 7 ? supply : 0.2n)}
.param r40 = {u39 + point}
.param u40 = {r40 + (lockband == 7 ? supply : 0.2n)}
.param tstop = {u40 + 0.2n}

* supplies; the stand-in logic drivers keep the nominal supply
vdd vdd 0 pwl(0 {vdd} {r1} {vdd} {r1+0.1n} {vdd+(lockband == 0 ? supply_step : 0)} {u1} {vdd+(lockband == 0 ? supply_step : 0)} {u1+0.1n} {vdd} {r2} {vdd} {r2+0.1n} {vdd+(lockband == 0 ? supply_step : 0)} {u2} {vdd+(lockband == 0 ? supply_step : 0)} {u2+0.1n} {vdd} {r3} {vdd} {r3+0.1n} {vdd+(lockband == 0 ? supply_step : 0)} {u3} {vdd+(lockband == 0 ? supply_step : 0)} {u3+0.1n} {vdd} {r4} {vdd} {r4+0.1n} {vdd+(lockband == 0 ? supply_step : 0)} {u4} {vdd+(lockband == 0 ? supply_step : 0)} {u4+0.1n} {vdd} {r5} {vdd} {r5+0.1n} {vdd+(lockband == 0 ? supply_step : 0)} {u5} {vdd+(lockband == 0 ? supply_step : 0)} {u5+0.1n} {vdd} {r6} {vdd} {r6+0.1n} {vdd+(lockband == 1 ? supply_step : 0)} {u6} {vdd+(lockband == 1 ? supply_step : 0)} {u6+0.1n} {vdd} {r7} {vdd} {r7+0.1n} {vdd+(lockband == 1 ? supply_step : 0)} {u7} {vdd+(lockband == 1 ? supply_step : 0)} {u7+0.1n} {vdd} {r8} {vdd} {r8+0.1n} {vdd+(lockband == 1 ? supply_step : 0)} {u8} {vdd+(lockband == 1 ? supply_step : 0)} {u8+0.1n} {vdd} {r9} {vdd} {r9+0.1n} {vdd+(lockband == 1 ? supply_step : 0)} {u9} {vdd+(lockband == 1 ? supply_step : 0)} {u9+0.1n} {vdd} {r10} {vdd} {r10+0.1n} {vdd+(lockband == 1 ? supply_step : 0)} {u10} {vdd+(lockband == 1 ? supply_step : 0)} {u10+0.1n} {vdd} {r11} {vdd} {r11+0.1n} {vdd+(lockband == 2 ? supply_step : 0)} {u11} {vdd+(lockband == 2 ? supply_step : 0)} {u11+0.1n} {vdd} {r12} {vdd} {r12+0.1n} {vdd+(lockband == 2 ? supply_step : 0)} {u12} {vdd+(lockband == 2 ? supply_step : 0)} {u12+0.1n} {vdd} {r13} {vdd} {r13+0.1n} {vdd+(lockband == 2 ? supply_step : 0)} {u13} {vdd+(lockband == 2 ? supply_step : 0)} {u13+0.1n} {vdd} {r14} {vdd} {r14+0.1n} {vdd+(lockband == 2 ? supply_step : 0)} {u14} {vdd+(lockband == 2 ? supply_step : 0)} {u14+0.1n} {vdd} {r15} {vdd} {r15+0.1n} {vdd+(lockband == 2 ? supply_step : 0)} {u15} {vdd+(lockband == 2 ? supply_step : 0)} {u15+0.1n} {vdd} {r16} {vdd} {r16+0.1n} {vdd+(lockband == 3 ? supply_step : 0)} {u16} {vdd+(lockband == 3 ? supply_step : 0)} {u16+0.1n} {vdd} {r17} {vdd} {r17+0.1n} {vdd+(lockband == 3 ? supply_step : 0)} {u17} {vdd+(lockband == 3 ? supply_step : 0)} {u17+0.1n} {vdd} {r18} {vdd} {r18+0.1n} {vdd+(lockband == 3 ? supply_step : 0)} {u18} {vdd+(lockband == 3 ? supply_step : 0)} {u18+0.1n} {vdd} {r19} {vdd} {r19+0.1n} {vdd+(lockband == 3 ? supply_step : 0)} {u19} {vdd+(lockband == 3 ? supply_step : 0)} {u19+0.1n} {vdd} {r20} {vdd} {r20+0.1n} {vdd+(lockband == 3 ? supply_step : 0)} {u20} {vdd+(lockband == 3 ? supply_step : 0)} {u20+0.1n} {vdd} {r21} {vdd} {r21+0.1n} {vdd+(lockband == 4 ? supply_step : 0)} {u21} {vdd+(lockband == 4 ? supply_step : 0)} {u21+0.1n} {vdd} {r22} {vdd} {r22+0.1n} {vdd+(lockband == 4 ? supply_step : 0)} {u22} {vdd+(lockband == 4 ? supply_step : 0)} {u22+0.1n} {vdd} {r23} {vdd} {r23+0.1n} {vdd+(lockband == 4 ? supply_step : 0)} {u23} {vdd+(lockband == 4 ? supply_step : 0)} {u23+0.1n} {vdd} {r24} {vdd} {r24+0.1n} {vdd+(lockband == 4 ? supply_step : 0)} {u24} {vdd+(lockband == 4 ? supply_step : 0)} {u24+0.1n} {vdd} {r25} {vdd} {r25+0.1n} {vdd+(lockband == 4 ? supply_step : 0)} {u25} {vdd+(lockband == 4 ? supply_step : 0)} {u25+0.1n} {vdd} {r26} {vdd} {r26+0.1n} {vdd+(lockband == 5 ? supply_step : 0)} {u26} {vdd+(lockband == 5 ? supply_step : 0)} {u26+0.1n} {vdd} {r27} {vdd} {r27+0.1n} {vdd+(lockband == 5 ? supply_step : 0)} {u27} {vdd+(lockband == 5 ? supply_step : 0)} {u27+0.1n} {vdd} {r28} {vdd} {r28+0.1n} {vdd+(lockband == 5 ? supply_step : 0)} {u28} {vdd+(lockband == 5 ? supply_step : 0)} {u28+0.1n} {vdd} {r29} {vdd} {r29+0.1n} {vdd+(lockband == 5 ? supply_step : 0)} {u29} {vdd+(lockband == 5 ? supply_step : 0)} {u29+0.1n} {vdd} {r30} {vdd} {r30+0.1n} {vdd+(lockband == 5 ? supply_step : 0)} {u30} {vdd+(lockband == 5 ? supply_step : 0)} {u30+0.1n} {vdd} {r31} {vdd} {r31+0.1n} {vdd+(lockband == 6 ? supply_step : 0)} {u31} {vdd+(lockband == 6 ? supply_step : 0)} {u31+0.1n} {vdd} {r32} {vdd} {r32+0.1n} {vdd+(lockband == 6 ? supply_step : 0)} {u32} {vdd+(lockband == 6 ? supply_step : 0)} {u32+0.1n} {vdd} {r33} {vdd} {r33+0.1n} {vdd+(lockband == 6 ? supply_step : 0)} {u33} {vdd+(lockband == 6 ? supply_step : 0)} {u33+0.1n} {vdd} {r34} {vdd} {r34+0.1n} {vdd+(lockband == 6 ? supply_step : 0)} {u34} {vdd+(lockband == 6 ? supply_step : 0)} {u34+0.1n} {vdd} {r35} {vdd} {r35+0.1n} {vdd+(lockband == 6 ? supply_step : 0)} {u35} {vdd+(lockband == 6 ? supply_step : 0)} {u35+0.1n} {vdd} {r36} {vdd} {r36+0.1n} {vdd+(lockband == 7 ? supply_step : 0)} {u36} {vdd+(lockband == 7 ? supply_step : 0)} {u36+0.1n} {vdd} {r37} {vdd} {r37+0.1n} {vdd+(lockband == 7 ? supply_step : 0)} {u37} {vdd+(lockband == 7 ? supply_step : 0)} {u37+0.1n} {vdd} {r38} {vdd} {r38+0.1n} {vdd+(lockband == 7 ? supply_step : 0)} {u38} {vdd+(lockband == 7 ? supply_step : 0)} {u38+0.1n} {vdd} {r39} {vdd} {r39+0.1n} {vdd+(lockband == 7 ? supply_step : 0)} {u39} {vdd+(lockband == 7 ? supply_step : 0)} {u39+0.1n} {vdd} {r40} {vdd} {r40+0.1n} {vdd+(lockband == 7 ? supply_step : 0)} {u40} {vdd+(lockband == 7 ? supply_step : 0)} {u40+0.1n} {vdd})
vddl vddl 0 {vdd}

* reference through a 50 ohm source
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rref refsrc ref_in 50

* band switches at u5, u10, .. u35
vsband0 s_band0 0 pwl(0 0 {u5} {0*vdd} {u5+0.1n} {1*vdd} {u10} {1*vdd} {u10+0.1n} {0*vdd} {u15} {0*vdd} {u15+0.1n} {1*vdd} {u20} {1*vdd} {u20+0.1n} {0*vdd} {u25} {0*vdd} {u25+0.1n} {1*vdd} {u30} {1*vdd} {u30+0.1n} {0*vdd} {u35} {0*vdd} {u35+0.1n} {1*vdd})
vsband1 s_band1 0 pwl(0 0 {u10} {0*vdd} {u10+0.1n} {1*vdd} {u20} {1*vdd} {u20+0.1n} {0*vdd} {u30} {0*vdd} {u30+0.1n} {1*vdd})
vsband2 s_band2 0 pwl(0 0 {u20} {0*vdd} {u20+0.1n} {1*vdd})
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
vforce xdut.vc 0 pwl(0 0.5 {u1} 0.5 {u1+0.1n} 0.7 {u2} 0.7 {u2+0.1n} 0.9 {u3} 0.9 {u3+0.1n} 1.1 {u4} 1.1 {u4+0.1n} 1.3 {u5} 1.3 {u5+0.1n} 1.3 {u6} 1.3 {u6+0.1n} 1.1 {u7} 1.1 {u7+0.1n} 0.9 {u8} 0.9 {u8+0.1n} 0.7 {u9} 0.7 {u9+0.1n} 0.5 {u10} 0.5 {u10+0.1n} 0.5 {u11} 0.5 {u11+0.1n} 0.7 {u12} 0.7 {u12+0.1n} 0.9 {u13} 0.9 {u13+0.1n} 1.1 {u14} 1.1 {u14+0.1n} 1.3 {u15} 1.3 {u15+0.1n} 1.3 {u16} 1.3 {u16+0.1n} 1.1 {u17} 1.1 {u17+0.1n} 0.9 {u18} 0.9 {u18+0.1n} 0.7 {u19} 0.7 {u19+0.1n} 0.5 {u20} 0.5 {u20+0.1n} 0.5 {u21} 0.5 {u21+0.1n} 0.7 {u22} 0.7 {u22+0.1n} 0.9 {u23} 0.9 {u23+0.1n} 1.1 {u24} 1.1 {u24+0.1n} 1.3 {u25} 1.3 {u25+0.1n} 1.3 {u26} 1.3 {u26+0.1n} 1.1 {u27} 1.1 {u27+0.1n} 0.9 {u28} 0.9 {u28+0.1n} 0.7 {u29} 0.7 {u29+0.1n} 0.5 {u30} 0.5 {u30+0.1n} 0.5 {u31} 0.5 {u31+0.1n} 0.7 {u32} 0.7 {u32+0.1n} 0.9 {u33} 0.9 {u33+0.1n} 1.1 {u34} 1.1 {u34+0.1n} 1.3 {u35} 1.3 {u35+0.1n} 1.3 {u36} 1.3 {u36+0.1n} 1.1 {u37} 1.1 {u37+0.1n} 0.9 {u38} 0.9 {u38+0.1n} 0.7 {u39} 0.7 {u39+0.1n} 0.5)
vforcef xdut.vcf 0 pwl(0 0.5 {u1} 0.5 {u1+0.1n} 0.7 {u2} 0.7 {u2+0.1n} 0.9 {u3} 0.9 {u3+0.1n} 1.1 {u4} 1.1 {u4+0.1n} 1.3 {u5} 1.3 {u5+0.1n} 1.3 {u6} 1.3 {u6+0.1n} 1.1 {u7} 1.1 {u7+0.1n} 0.9 {u8} 0.9 {u8+0.1n} 0.7 {u9} 0.7 {u9+0.1n} 0.5 {u10} 0.5 {u10+0.1n} 0.5 {u11} 0.5 {u11+0.1n} 0.7 {u12} 0.7 {u12+0.1n} 0.9 {u13} 0.9 {u13+0.1n} 1.1 {u14} 1.1 {u14+0.1n} 1.3 {u15} 1.3 {u15+0.1n} 1.3 {u16} 1.3 {u16+0.1n} 1.1 {u17} 1.1 {u17+0.1n} 0.9 {u18} 0.9 {u18+0.1n} 0.7 {u19} 0.7 {u19+0.1n} 0.5 {u20} 0.5 {u20+0.1n} 0.5 {u21} 0.5 {u21+0.1n} 0.7 {u22} 0.7 {u22+0.1n} 0.9 {u23} 0.9 {u23+0.1n} 1.1 {u24} 1.1 {u24+0.1n} 1.3 {u25} 1.3 {u25+0.1n} 1.3 {u26} 1.3 {u26+0.1n} 1.1 {u27} 1.1 {u27+0.1n} 0.9 {u28} 0.9 {u28+0.1n} 0.7 {u29} 0.7 {u29+0.1n} 0.5 {u30} 0.5 {u30+0.1n} 0.5 {u31} 0.5 {u31+0.1n} 0.7 {u32} 0.7 {u32+0.1n} 0.9 {u33} 0.9 {u33+0.1n} 1.1 {u34} 1.1 {u34+0.1n} 1.3 {u35} 1.3 {u35+0.1n} 1.3 {u36} 1.3 {u36+0.1n} 1.1 {u37} 1.1 {u37+0.1n} 0.9 {u38} 0.9 {u38+0.1n} 0.7 {u39} 0.7 {u39+0.1n} 0.5)

* schedule for the post script
vfirst first_node 0 dc {first*1e9}
vswitch switch_node 0 dc {switch*1e9}
vpoint point_node 0 dc {point*1e9}
vsupply supply_node 0 dc {supply*1e9}
vsupplystep supplystep_node 0 dc {supply_step*1e3}
vlockband lockband_node 0 dc {lockband*1}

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
wrdata delay.txt v(xdut.tp0) v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6) v(xdut.tp7) v(xdut.tp8) v(xdut.tp9) v(xdut.tp10) v(xdut.tp11) v(xdut.tp12) v(xdut.tp13) v(xdut.tp14) v(xdut.tp15) v(xdut.xchain.tp16) v(ref_in)
.endc
.end

wiltap delay line: stage delay against control voltage in every band
.include $ROOT/cells/wiltap_chain.spice
.include $ROOT/cells/wiltap_dll.spice

* supplies; the stand-in logic drivers have their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through a 50 ohm source
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rref refsrc ref_in 50

* the sweep snakes: band 0 at vc 0.5, 0.9 and 1.3 V, band 1 at 1.3, 0.9 and 0.5 V, and so on, so
* that a band switch never comes with a step of vc. Lengths from a tt run of the chain: after a
* band switch the taps lose edges for about 7 ns and settle in about 14 ns; after a 0.4 V step of
* vc the bias network settles with a time constant of about 3.4 ns. e1 to e24 are the ends of the
* points; benches/delay_post.py reads the stage delays at them.
.param first = 16n
.param switch = 15n
.param point = 10n
.param e1 = {first}
.param e2 = {e1+point}
.param e3 = {e2+point}
.param e4 = {e3+switch}
.param e5 = {e4+point}
.param e6 = {e5+point}
.param e7 = {e6+switch}
.param e8 = {e7+point}
.param e9 = {e8+point}
.param e10 = {e9+switch}
.param e11 = {e10+point}
.param e12 = {e11+point}
.param e13 = {e12+switch}
.param e14 = {e13+point}
.param e15 = {e14+point}
.param e16 = {e15+switch}
.param e17 = {e16+point}
.param e18 = {e17+point}
.param e19 = {e18+switch}
.param e20 = {e19+point}
.param e21 = {e20+point}
.param e22 = {e21+switch}
.param e23 = {e22+point}
.param e24 = {e23+point}
.param tstop = {e24 + 0.2n}

vsband0 s_band0 0 pwl(0 0 {e3} 0 {e3+0.1n} {vdd} {e6} {vdd} {e6+0.1n} 0 {e9} 0 {e9+0.1n} {vdd} {e12} {vdd} {e12+0.1n} 0 {e15} 0 {e15+0.1n} {vdd} {e18} {vdd} {e18+0.1n} 0 {e21} 0 {e21+0.1n} {vdd})
vsband1 s_band1 0 pwl(0 0 {e6} 0 {e6+0.1n} {vdd} {e12} {vdd} {e12+0.1n} 0 {e18} 0 {e18+0.1n} {vdd})
vsband2 s_band2 0 pwl(0 0 {e12} 0 {e12+0.1n} {vdd})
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
xdstrobe s_strobe_en 0 0 vddl vddl strobe_en sky130_fd_sc_hd__buf_2
csel_off sel_off 0 60f

* pump, preset and pfd held off
xdut ref_in strobe band0 band1 band2 sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off off off off strobe_en clk_div8 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 early late vc_low vc_high lor vdd 0 wiltap_dll
cstrobe strobe 0 100f
cdiv clk_div8 0 5f

* the loop is open: vc and the filtered copy that feeds rbias are both forced
vforce xdut.vc 0 pwl(0 0.5 {e1} 0.5 {e1+0.1n} 0.9 {e2} 0.9 {e2+0.1n} 1.3 {e4} 1.3 {e4+0.1n} 0.9 {e5} 0.9 {e5+0.1n} 0.5 {e7} 0.5 {e7+0.1n} 0.9 {e8} 0.9 {e8+0.1n} 1.3 {e10} 1.3 {e10+0.1n} 0.9 {e11} 0.9 {e11+0.1n} 0.5 {e13} 0.5 {e13+0.1n} 0.9 {e14} 0.9 {e14+0.1n} 1.3 {e16} 1.3 {e16+0.1n} 0.9 {e17} 0.9 {e17+0.1n} 0.5 {e19} 0.5 {e19+0.1n} 0.9 {e20} 0.9 {e20+0.1n} 1.3 {e22} 1.3 {e22+0.1n} 0.9 {e23} 0.9 {e23+0.1n} 0.5)
vforcef xdut.vcf 0 pwl(0 0.5 {e1} 0.5 {e1+0.1n} 0.9 {e2} 0.9 {e2+0.1n} 1.3 {e4} 1.3 {e4+0.1n} 0.9 {e5} 0.9 {e5+0.1n} 0.5 {e7} 0.5 {e7+0.1n} 0.9 {e8} 0.9 {e8+0.1n} 1.3 {e10} 1.3 {e10+0.1n} 0.9 {e11} 0.9 {e11+0.1n} 0.5 {e13} 0.5 {e13+0.1n} 0.9 {e14} 0.9 {e14+0.1n} 1.3 {e16} 1.3 {e16+0.1n} 0.9 {e17} 0.9 {e17+0.1n} 0.5 {e19} 0.5 {e19+0.1n} 0.9 {e20} 0.9 {e20+0.1n} 1.3 {e22} 1.3 {e22+0.1n} 0.9 {e23} 0.9 {e23+0.1n} 0.5)

* segment lengths for the post script
vfirst first_node 0 dc {first*1e9}
vswitch switch_node 0 dc {switch*1e9}
vpoint point_node 0 dc {point*1e9}

.tran 20p {tstop}
.control
set num_threads=1
run
let first_ns = v(first_node)[0]
let switch_ns = v(switch_node)[0]
let point_ns = v(point_node)[0]
echo "first_ns = $&first_ns"
echo "switch_ns = $&switch_ns"
echo "point_ns = $&point_ns"
wrdata delay.txt v(xdut.tp0) v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6) v(xdut.tp7) v(xdut.tp8) v(xdut.tp9) v(xdut.tp10) v(xdut.tp11) v(xdut.tp12) v(xdut.tp13) v(xdut.tp14) v(xdut.tp15) v(xdut.xchain.tp16)
.endc
.end

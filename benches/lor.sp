wiltap loss of reference: the loop in lock with the logic through d_cosim, then the reference stops
.include $ROOT/cells/wiltap_chain.spice
.include $ROOT/cells/wiltap_dll.spice

* reference periods: about ten fill the chain and settle the tap converters before the
* locked state is deposited at tlock, the rest run the closed loop in lock
* Turning the pump on pulls Vc down for about eight periods (pump_enable_kick note), so the loop
* gets 28 periods after tlock to pull back before the reference stops.
.param tfirst = 2n
.param nref = 40
.param tlock = 15n
.param tlast = {tfirst + (nref - 1)*1.25n}
.param tstop = {tlast + 2.05u}
.csparam vddc = {vdd}
.csparam tlockns = {tlock*1e9}

* supplies; the logic's output buffers have their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through 50 ohm, nref periods, then low
vref refsrc 0 pulse(0 {vdd} {tfirst} 60p 60p 565p 1.25n {nref})
rref refsrc ref_in 50

* start at the lock value of the band
* A bench conductance holds vc and vcf at vcset through the operating point and lets go within
* 10 ps, as .ic would. .ic takes no value that depends on the temperature, which only the control
* section can read, so vcset is altered there.
vvcset vcset 0 dc 0.9
vhold hold 0 pwl(0 1 10p 0)
bhold xdut.vc 0 i = 0.01*v(hold)*(v(xdut.vc) - v(vcset))
bholdf xdut.vcf 0 i = 0.01*v(hold)*(v(xdut.vcf) - v(vcset))

* logic through d_cosim
* The bridges switch in 10 ps. d_cosim delays every output by 300 ps, because it cuts the SPICE
* step back to a new output plus a third of its delay, and at 10 ps and 100 ps a step rejected
* after lor rose left SPICE behind the Verilog time ("time reversal", which voids the run). The
* logic itself has no gate delays.
abridge_in [clk_div8 sig8 sig7 sig6 sig5 sig4 sig3 sig2 sig1 sig0 early late vc_low vc_high lor]
+ [d_clk d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_early d_late d_vc_low d_vc_high d_lor] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
acosim [d_clk d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_early d_late d_vc_low d_vc_high d_lor]
+ [d_sela15 d_sela14 d_sela13 d_sela12 d_sela11 d_sela10 d_sela9 d_sela8 d_sela7 d_sela6 d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0
+  d_selb15 d_selb14 d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8 d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+  d_band2 d_band1 d_band0 d_pump_en d_preset_en d_pfd_arm d_strobe_en d_lock d_loss_of_lock d_cal_fail] logic
.model logic d_cosim(simulation="ivlng" sim_args=["logic.vvp"] delay=300p)
abridge_out [d_sela15 d_sela14 d_sela13 d_sela12 d_sela11 d_sela10 d_sela9 d_sela8 d_sela7 d_sela6 d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0
+  d_selb15 d_selb14 d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8 d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+  d_band2 d_band1 d_band0 d_pump_en d_preset_en d_pfd_arm d_strobe_en d_lock]
+ [s_sela15 s_sela14 s_sela13 s_sela12 s_sela11 s_sela10 s_sela9 s_sela8 s_sela7 s_sela6 s_sela5 s_sela4 s_sela3 s_sela2 s_sela1 s_sela0
+  s_selb15 s_selb14 s_selb13 s_selb12 s_selb11 s_selb10 s_selb9 s_selb8 s_selb7 s_selb6 s_selb5 s_selb4 s_selb3 s_selb2 s_selb1 s_selb0
+  s_band2 s_band1 s_band0 s_pump_en s_preset_en s_pfd_arm s_strobe_en s_lock] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

* kit buffers stand in for the logic's output drivers
xdsela0 s_sela0 0 0 vddl vddl sela0 sky130_fd_sc_hd__buf_2
xdsela1 s_sela1 0 0 vddl vddl sela1 sky130_fd_sc_hd__buf_2
xdsela2 s_sela2 0 0 vddl vddl sela2 sky130_fd_sc_hd__buf_2
xdsela3 s_sela3 0 0 vddl vddl sela3 sky130_fd_sc_hd__buf_2
xdsela4 s_sela4 0 0 vddl vddl sela4 sky130_fd_sc_hd__buf_2
xdsela5 s_sela5 0 0 vddl vddl sela5 sky130_fd_sc_hd__buf_2
xdsela6 s_sela6 0 0 vddl vddl sela6 sky130_fd_sc_hd__buf_2
xdsela7 s_sela7 0 0 vddl vddl sela7 sky130_fd_sc_hd__buf_2
xdsela8 s_sela8 0 0 vddl vddl sela8 sky130_fd_sc_hd__buf_2
xdsela9 s_sela9 0 0 vddl vddl sela9 sky130_fd_sc_hd__buf_2
xdsela10 s_sela10 0 0 vddl vddl sela10 sky130_fd_sc_hd__buf_2
xdsela11 s_sela11 0 0 vddl vddl sela11 sky130_fd_sc_hd__buf_2
xdsela12 s_sela12 0 0 vddl vddl sela12 sky130_fd_sc_hd__buf_2
xdsela13 s_sela13 0 0 vddl vddl sela13 sky130_fd_sc_hd__buf_2
xdsela14 s_sela14 0 0 vddl vddl sela14 sky130_fd_sc_hd__buf_2
xdsela15 s_sela15 0 0 vddl vddl sela15 sky130_fd_sc_hd__buf_2
xdselb0 s_selb0 0 0 vddl vddl selb0 sky130_fd_sc_hd__buf_2
xdselb1 s_selb1 0 0 vddl vddl selb1 sky130_fd_sc_hd__buf_2
xdselb2 s_selb2 0 0 vddl vddl selb2 sky130_fd_sc_hd__buf_2
xdselb3 s_selb3 0 0 vddl vddl selb3 sky130_fd_sc_hd__buf_2
xdselb4 s_selb4 0 0 vddl vddl selb4 sky130_fd_sc_hd__buf_2
xdselb5 s_selb5 0 0 vddl vddl selb5 sky130_fd_sc_hd__buf_2
xdselb6 s_selb6 0 0 vddl vddl selb6 sky130_fd_sc_hd__buf_2
xdselb7 s_selb7 0 0 vddl vddl selb7 sky130_fd_sc_hd__buf_2
xdselb8 s_selb8 0 0 vddl vddl selb8 sky130_fd_sc_hd__buf_2
xdselb9 s_selb9 0 0 vddl vddl selb9 sky130_fd_sc_hd__buf_2
xdselb10 s_selb10 0 0 vddl vddl selb10 sky130_fd_sc_hd__buf_2
xdselb11 s_selb11 0 0 vddl vddl selb11 sky130_fd_sc_hd__buf_2
xdselb12 s_selb12 0 0 vddl vddl selb12 sky130_fd_sc_hd__buf_2
xdselb13 s_selb13 0 0 vddl vddl selb13 sky130_fd_sc_hd__buf_2
xdselb14 s_selb14 0 0 vddl vddl selb14 sky130_fd_sc_hd__buf_2
xdselb15 s_selb15 0 0 vddl vddl selb15 sky130_fd_sc_hd__buf_2
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2
xdpump s_pump_en 0 0 vddl vddl pump_en sky130_fd_sc_hd__buf_2
xdpreset s_preset_en 0 0 vddl vddl preset_en sky130_fd_sc_hd__buf_2
xdarm s_pfd_arm 0 0 vddl vddl pfd_arm sky130_fd_sc_hd__buf_2
xdstrobe s_strobe_en 0 0 vddl vddl strobe_en sky130_fd_sc_hd__buf_2
xdlock s_lock 0 0 vddl vddl lock sky130_fd_sc_hd__buf_2
clock lock 0 5f

xdut ref_in strobe band0 band1 band2 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 pump_en preset_en pfd_arm strobe_en clk_div8 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 early late vc_low vc_high lor vdd 0 wiltap_dll
cstrobe strobe 0 100f
cdiv clk_div8 0 5f

* the maximum step only bounds the 2 us after the stop; while the chain runs its edges set the steps
.tran 20p {tstop} 0 1n
.control
set num_threads=1

* band and lock vc by corner and temperature, with their sources in the wiltap_lor note
* (loss-of-reference bench)
let band = 2
let vclock = 0.70
if $temp < 27
  let band = 0
  let vclock = 0.76
end
if vddc < 1.75
  let band = 3
  let vclock = 0.77
  if $temp < 27
    let band = 0
    let vclock = 1.2
  end
end
if vddc > 1.85
  let band = 7
  let vclock = 0.70
  if $temp > 27
    let vclock = 0.58
  end
end
alter vvcset dc = $&vclock
echo "start_band = $&band"
echo "start_vc = $&vclock"

* logic, compiled into the run folder
shell sh $ROOT/benches/cosim/build.sh -Pwiltap_ctrl_cosim.BAND=$&band -Pwiltap_ctrl_cosim.LOCK_NS=$&tlockns

run
wrdata lor.txt v(ref_in) v(xdut.xcp.pump_off) v(xdut.xcp.pump_on) v(lock) v(xdut.vc) v(xdut.vcf) v(lor) v(xdut.tp0) v(xdut.xchain.tp16) v(early) v(late) v(pump_en) v(preset_en)
.endc
.end

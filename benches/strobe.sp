wiltap strobe: the loaded chain at its lock point with the strobe path, walked through every code
.include $ROOT/cells/wiltap_chain.spice

* lock point of the run's corner and temperature, written in by benches/strobe_bench.py
.param startvc = 0.9
.param startbit0 = 0
.param startbit1 = 0
.param startbit2 = 0

* supplies: the bench's drivers stand for the logic and have their own
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference through 50 ohm
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rref refsrc ref_in 50

* vc drives wiltap_rbias directly, as the filtered copy vcf does in wiltap_dll
vvc vcf 0 dc {startvc}
cwvcf vcf 0 10f

* band from the logic's drivers
vsband0 s_band0 0 dc {startbit0*vdd}
vsband1 s_band1 0 dc {startbit1*vdd}
vsband2 s_band2 0 dc {startbit2*vdd}
xdband0 s_band0 0 0 vddl vddl band0 sky130_fd_sc_hd__buf_2
xdband1 s_band1 0 0 vddl vddl band1 sky130_fd_sc_hd__buf_2
xdband2 s_band2 0 0 vddl vddl band2 sky130_fd_sc_hd__buf_2

* chain with every tap converter and tap 16's dummy
xchain ref_in vcf band0 band1 band2 tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 refc vbn vbp vdd 0 wiltap_chain

* the tap buffers' users and the reference copy's one-shot and divider are loop blocks; their
* wires stay, and wiltap_lor's input inverter stands for the blocks on the reference copy
xlrefp lrd refc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlrefn lrd refc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwrefc refc 0 10f
cwtb0 tb0 0 5f
cwtb1 tb1 0 5f
cwtb2 tb2 0 5f
cwtb3 tb3 0 5f
cwtb4 tb4 0 5f
cwtb5 tb5 0 5f
cwtb6 tb6 0 5f
cwtb7 tb7 0 5f
cwtb8 tb8 0 5f
cwtb9 tb9 0 5f
cwtb10 tb10 0 5f
cwtb11 tb11 0 5f
cwtb12 tb12 0 5f
cwtb13 tb13 0 5f
cwtb14 tb14 0 5f
cwtb15 tb15 0 5f
cwtb16 tb16 0 5f

* strobe path
$STROBE_PATH

* leg selects and gate enable from the logic's drivers, their sources in the stimulus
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
xdstrobe s_strobe_en 0 0 vddl vddl strobe_en sky130_fd_sc_hd__buf_2
.include stimulus.spice

* DQS capture clock load
cstrobe strobe 0 100f

* the edges of the chain set the time points; the maximum step only bounds the quiet spans
.tran 20p {tstop} 0 25p
.control
set num_threads=1
* keep the read vectors only, so a walk holds no waveform of the other nodes
save v(ref_in) v(strobe) v(strobe_en) v(xchain.tp16) v(xpath.blend) v(xpath.blendf) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15)
run
rusage all
wrdata strobe.txt v(ref_in) v(strobe) v(strobe_en) v(xchain.tp16) v(xpath.blend) v(xpath.blendf) v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14) v(tp15)
.endc
.end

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

$TAP_LOAD

* the edges of the chain set the time points; the maximum step only bounds the quiet spans
.tran 20p {tstop} 0 25p
.control
set num_threads=1
* keep the read vectors only, so a walk holds no waveform of the other nodes
save $READ
run
rusage all
wrdata strobe.txt $READ
.endc
.end

.subckt wiltap_lor ref lor vdd vss

* delayed inverted reference
* l=0.3 sets the discharge pulse to 200 ps at ff_cold and 340 ps at ss_hot
xp0 d0 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0 d0 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 d1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 d1 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the wide stack gate
xp2 nd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 nd d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* discharge on the rising edge
* 4 um empties the timing node within the 200 ps pulse at ff_cold
xnt x ref mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb mid nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* timing node
* 75 kohm on 76 fF times out in 5.3 ns at ff_cold and 9.7 ns at ss_hot
xr vdd x vss sky130_fd_pr__res_high_po w=0.35 l=74
xc x vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* schmitt trigger
* n stack wider than the p stack puts the rising threshold near 0.65 vdd
xsp1 sa x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 y x sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2 y x sb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 sb x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum feedback gives about 0.7 V of hysteresis
xsfp sa y vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfn sb y vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
* drives the pump enable and the logic, about 20 fF
xpo lor y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno lor y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wiltap_lor

.subckt wiltap_rbias vc vbn vbp vdd vss

* tail current master
* three tail copies at three tail currents: the gm of the master and the 1.2 pF of tail gates set the bias pole near 1.2 ns
x1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=3 ad=1.334 as=1.334 pd=9.78 ps=9.78

* swing reference
* the loop sets vsg of xr1 across xrr, so the share is the load swing over a resistor and falls as the swing falls with temperature
* 104 squares of res_high_po, about 15 uA at tt; its body sits on vdd, so it is drawn over an n-well tied to vdd
xrr vdd rs vdd sky130_fd_pr__res_high_po w=0.35 l=36
* two load units, so its current density and vsg sit close to the stage loads' at full current
xr1 rd rs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wide and on its own well, so its vsg stays small and xn1 stays saturated at ss, 1.71 V and -40 C
xr2 nr rd rs rs sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference mirror in tail units
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xn1 rd nr vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
* three reference currents into the control mirror, about 45 uA a tail at tt
xnf mir nr vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=3 ad=1.334 as=1.334 pd=9.78 ps=9.78

* reference start-up
* with the reference off st is pulled high and pulls rd low, which turns xr2 on; running, nr holds st at vss
* two long pfets in series, well under 1 uA
xpu1 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 st vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt and wide, so nr at its lowest still holds st low against the pull-up
xnd st nr vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xst rd st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control share
* lvt so the share already conducts at vc = 0.5 V
x2 mir vc deg vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* degeneration sets the slope of current against vc, about 33 uA/V a tail at tt
xr3 deg vss vss sky130_fd_pr__res_high_po w=0.5 l=31.5
* one-to-three mirror of both shares into the master, so the branch carries one tail current
* l = 1 halves the rise of the x4 current with vdd against l = 0.5; the mir pole is near 0.8 ns
x3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
x4 vbn mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 m=3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* replica half-cell
* input held on and a tail equal to a whole stage tail, so vbp is the low level at full current
x5 vbp vdd rtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
x6 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
* both loads diode connected, same size as the stage loads
x7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
x8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wiltap_rbias

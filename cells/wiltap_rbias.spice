.subckt wiltap_rbias vc vbn vbp vdd vss

* tail current master
* same size as a plain tail, so every tail copies it one to one
x1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
* fixed share of the tail current, also the start-up path
xr1 vdd vbn vss sky130_fd_pr__res_high_po w=1 l=67

* control share
* lvt so the share already conducts at vc = 0.5 V
x2 mir vc deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* degeneration sets the slope of current against vc
xr2 deg vss vss sky130_fd_pr__res_high_po w=0.5 l=46
* mirror into the master
x3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
x4 vbn mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica half-cell
* input held on and a tail equal to a whole stage tail, so vbp is the low level at full current
x5 vbp vdd rtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
x6 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
* both loads diode connected, same size as the stage loads
x7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
x8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wiltap_rbias

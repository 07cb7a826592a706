.subckt wiltap_rbias vc vbn vbp vdd vss

* tail current master
* three tail copies at three tail currents: the gm of the master and the 1.2 pF of tail gates set the bias pole near 1.2 ns
x1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=3 ad=1.334 as=1.334 pd=9.78 ps=9.78

* fixed share
* self-biased core, 1:8 pair over a res_high_po, about 8 uA; it holds the share against vdd and rises with temperature
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=28
* long pmos mirror, so the share moves little with vdd
xp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fourteen core currents into the master, about 37 uA a tail at tt
xp3 vbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=14 ad=2.32 as=2.32 pd=16.58 ps=16.58

* core start-up
* with the core off st is pulled high and injects into nb; running, nb holds st at vss
* two long pfets in series, well under 1 uA
xpu1 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 st vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt and wide, so nb at 0.56 V (ss_hot) still holds st low against the pull-up
xnd st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xst pb st nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* temperature share
* one core current into 75 squares gives a ptat gate voltage near vt, so this share is under 1 uA at
* -40 C and about 16 uA a tail at 125 C; it cuts the corner spread of the stage delay
xp4 vpt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp vpt vss vss sky130_fd_pr__res_high_po w=0.35 l=75
x9 mir vpt dg3 vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xr9 dg3 vss vss sky130_fd_pr__res_high_po w=1 l=1.2

* control share
* lvt so the share already conducts at vc = 0.5 V
x2 mir vc deg vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* degeneration sets the slope of current against vc
xr2 deg vss vss sky130_fd_pr__res_high_po w=0.5 l=8.5
* one-to-one mirror into the master, wide enough that the mir pole stays under 1 ns
x3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
x4 vbn mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 m=3 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica half-cell
* input held on and a tail equal to a whole stage tail, so vbp is the low level at full current
x5 vbp vdd rtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
x6 rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
* both loads diode connected, same size as the stage loads
x7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
x8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends wiltap_rbias

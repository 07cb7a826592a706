.subckt small_top a y vdd vss
xfirst a mid vdd vss small_inv
xsecond mid y vdd vss small_pair m=2
cwire mid vss 3f
.ends small_top

.subckt small_pair a y vdd vss
xinv a y vdd vss small_inv
* filter on the output
xcap y vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xres y vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends small_pair

.subckt small_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8
+ w=2 l=0.15 m=2
.ends small_inv

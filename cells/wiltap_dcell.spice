.subckt wiltap_dcell inp inn outp outn vbn vbp band0 band1 band2 vdd vss

* first half
* pair at minimum length for gain at 800 MHz
xa1 midn inp srca vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 midp inn srcb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* split tail, long for flicker noise
xa3 srca vbn vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
xa4 srcb vbn vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
* source cap and resistor keep the differential dc gain under one, so duty errors decay along the chain
xa5 srca srcb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xa6 srca srcb vss sky130_fd_pr__res_high_po w=0.35 l=24
* symmetric loads, lvt at its shortest length to hold the swing
xa7 midn midn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa8 midn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa9 midp midp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa10 midp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* second half
* same pair and loads as the first half
xb1 outn midp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 outp midn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xb4 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb5 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb6 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* band loads
* band0 weight, 3.9 fF a side
xc1 outp bot1 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
xc2 outn bot2 sky130_fd_pr__cap_mim_m3_1 w=1.25 l=1.25
* switch at minimum length, its resistance is small against the cap
xs1 bot1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 bot2 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* band1 weight, 4.6 fF a side
xc3 midp bot3 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
xc4 midn bot4 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36
* switch at minimum length, its resistance is small against the cap
xs3 bot3 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4 bot4 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* band2 weight, 8.9 fF a side
xc5 midp bot5 sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95
xc6 midn bot6 sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95
* switch at minimum length, its resistance is small against the cap
xs5 bot5 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6 bot6 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends wiltap_dcell

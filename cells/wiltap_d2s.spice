.subckt wiltap_d2s inp inn outp outn buf vdd vss

* input pair
* minimum length keeps the gate load on the tap small
xm1 ap inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 an inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 28 uA from vm, long so the current holds while the tail dips at each crossing
xmt tail vm vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 22 kohm loads give 0.6 to 0.75 V of swing
xrl1 vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=21
xrl2 vdd an vss sky130_fd_pr__res_high_po w=0.35 l=21

* common mode neutralization
* Each pair output takes 2 fF (smallest capacitor) from both inputs. This cancels the charge the
* tail node draws at every crossing, which would otherwise move the edges with the single-ended
* shape of the tap.
xn1 inp ap sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xn2 inn ap sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xn3 inp an sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xn4 inn an sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* slicer threshold
* copy of the slicer inverter, so vm sits at its switching point
xpr vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 18 fF holds vm against the tail gate kick
xcm vm vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* level shift to the slicers
* The slicer inputs are ac coupled and relax to vm with 2.4 ns. When the taps stop, the output that
* was high falls 12 to 25 ns later and both then stay low, so no rising edge follows a stop. After a
* start the duty needs 6 to 10 cycles to settle within 15 ps.
* 20 fF against about 2.5 fF of slicer input keeps most of the swing
xc1 ap sp sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc2 an sn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* 110 kohm sets the 2.4 ns restore, long against the 625 ps half period
xrb1 sp vm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb2 sn vm vss sky130_fd_pr__res_high_po w=0.35 l=100

* slicers
* same size as the threshold copy
xps1 bn sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns1 bn sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2 bp sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns2 bp sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain
* pfet width trimmed to centre the duty of outp and outn over the corners
xpt1 cp bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
xnt1 cp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2 cn bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
xnt2 cn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* 20-80 % edges under 65 ps into 8 fF and the buffer input at ss_hot
xpo1 outp cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xno1 outp cp vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xpo2 outn cn vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xno2 outn cn vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

* tap buffer
* fanout of about four from outp into the last stage
xpb1 bi outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnb1 bi outp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* 20-80 % edges under 80 ps into 40 fF at ss_hot
xpb2 buf bi vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb2 buf bi vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* buffer input copy
* loads outn exactly as the tap buffer loads outp
xpd1 bd outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnd1 bd outn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.ends wiltap_d2s

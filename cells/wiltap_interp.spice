.subckt wiltap_interp a b out vdd vss

* blend pair, equal halves so b one phase after a lands midway
xpblenda half_a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnblenda half_a a vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpblendb half_b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnblendb half_b b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* series resistors set the level while the halves disagree near mid supply at every corner
xrblenda half_a blend vss sky130_fd_pr__res_high_po w=0.35 l=3.0
xrblendb half_b blend vss sky130_fd_pr__res_high_po w=0.35 l=3.0
* blend node capacitor, slows the blend past one phase step so both halves act on it
xcblend blend vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

* restoring inverter, sized for the strobe gate input
xprestore out blend vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrestore out blend vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

.ends wiltap_interp

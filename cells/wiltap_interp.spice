.subckt wiltap_interp a b out vdd vss

* blend halves, equal so b one phase after a lands midway, sized with the blend capacitor
xpblenda half_a a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnblenda half_a a vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xpblendb half_b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnblendb half_b b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* about 4 kohm each, holds the blend near mid supply while the halves disagree at every corner
xrblenda half_a blend vss sky130_fd_pr__res_high_po w=0.35 l=3
xrblendb half_b blend vss sky130_fd_pr__res_high_po w=0.35 l=3
* 8 fF, keeps the blend moving for longer than one phase step
xcblend blend vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* restoring inverter, nfet trimmed for equal rise and fall delay
xprestore out blend vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrestore out blend vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends wiltap_interp

.subckt wiltap_lpf vc vcf vss

* c1 11.7 pf as seven 28.7 um squares
* the seventh square keeps the loop gain at ff_cold under the point where the transistor loop
* undershoots a reference step by more than 5 ps
xc1a vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1b vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1c vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1d vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1e vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1f vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1g vc vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* r2 1.5 kohm so r2 c2 stays under 2 ns at res and cap high
xr2 vc vcf vss sky130_fd_pr__res_high_po w=2 l=8

* c2 1 pf
xc2 vcf vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends wiltap_lpf

.subckt wiltap_vcmon vc vc_low vc_high vdd vss

* divider 5:8:5 of equal 16.7 kohm units, taps at 0.5/1.8 and 1.3/1.8 of vdd
xdiv1 low_1 vss vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv2 low_2 low_1 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv3 low_3 low_2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv4 low_4 low_3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv5 tap_low low_4 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv6 mid_1 tap_low vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv7 mid_2 mid_1 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv8 mid_3 mid_2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv9 mid_4 mid_3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv10 mid_5 mid_4 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv11 mid_6 mid_5 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv12 mid_7 mid_6 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv13 tap_high mid_7 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv14 high_1 tap_high vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv15 high_2 high_1 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv16 high_3 high_2 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv17 high_4 high_3 vss sky130_fd_pr__res_high_po w=0.69 l=34
xdiv18 vdd high_4 vss sky130_fd_pr__res_high_po w=0.69 l=34

* bias, about 5 ua from 0.7 v across 140 kohm
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r pbias nbias vss sky130_fd_pr__res_high_po w=0.35 l=150
xbias_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator, pmos pair for a 0.5 v common mode
xlow_tail low_tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_in low_out vc low_tail low_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_ref low_diode tap_low low_tail low_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_ld low_diode low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_lo low_out low_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage at the load density to null systematic offset
xlow_gain low_gain low_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlow_src low_gain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_invp vc_low low_gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_invn vc_low low_gain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* high comparator, nmos pair for a 1.3 v common mode
xhigh_tail high_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_in high_diode vc high_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhigh_ref high_out tap_high high_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhigh_ld high_diode high_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_lo high_out high_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage at the load density to null systematic offset
xhigh_gain high_gain high_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhigh_src high_gain nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_invp vc_high high_gain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_invn vc_high high_gain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends wiltap_vcmon

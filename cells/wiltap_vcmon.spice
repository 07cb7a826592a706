.subckt wiltap_vcmon vc vc_low vc_high vdd vss

* high threshold, 29/38 of vdd from equal units
* The 10 mV window at ss_hot (1.3 V to vdd - 0.4 V) leaves no room for a separate reference, so
* the tap is ratiometric and the units are equal to keep the contact resistance out of the ratio.
* 38 units of about 4.3 kohm draw about 11 uA at tt.
xdiv1 vdd high_1 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv2 high_1 high_2 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv3 high_2 high_3 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv4 high_3 high_4 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv5 high_4 high_5 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv6 high_5 high_6 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv7 high_6 high_7 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv8 high_7 high_8 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv9 high_8 tap_high vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv10 tap_high low_1 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv11 low_1 low_2 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv12 low_2 low_3 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv13 low_3 low_4 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv14 low_4 low_5 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv15 low_5 low_6 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv16 low_6 low_7 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv17 low_7 low_8 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv18 low_8 low_9 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv19 low_9 low_10 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv20 low_10 low_11 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv21 low_11 low_12 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv22 low_12 low_13 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv23 low_13 low_14 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv24 low_14 low_15 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv25 low_15 low_16 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv26 low_16 low_17 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv27 low_17 low_18 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv28 low_18 low_19 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv29 low_19 low_20 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv30 low_20 low_21 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv31 low_21 low_22 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv32 low_22 low_23 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv33 low_23 low_24 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv34 low_24 low_25 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv35 low_25 low_26 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv36 low_26 low_27 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv37 low_27 low_28 vss sky130_fd_pr__res_high_po w=0.69 l=8
xdiv38 low_28 vss vss sky130_fd_pr__res_high_po w=0.69 l=8

* low threshold, referred to vss
* vdd falls and a pfet diode drop from vdd rises from ff_cold to ss_hot, so a weighted sum of the
* two holds the tap within 0.468 to 0.485 V over the corners.
xlow_diode low_ref low_ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 4 uA through the diode
xlow_load low_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=150
* weights of vdd, the diode node and vss
xlow_top vdd tap_low vss sky130_fd_pr__res_high_po w=0.35 l=250
xlow_mid low_ref tap_low vss sky130_fd_pr__res_high_po w=0.35 l=80
xlow_bot tap_low vss vss sky130_fd_pr__res_high_po w=0.35 l=72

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

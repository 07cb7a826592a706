.subckt wiltap_lockdet ref fb early late vbn band0 band1 band2 vdd vss

* ref input
* first inverter of the data path
xpx1ref ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnx1ref ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* window delay
* The clock node is discharged through a resistor and a copy of five chain tails on vbn, into a
* capacitor that switches with the band bits like the stage's own. The tail share narrows the
* window where the stage swing is large (ss_hot) and the resistor widens it there, so the sum
* holds within about 10 ps at the three corners.
* precharge wide enough to refill the node within the shortest tap low time, about 400 ps at ss
* and -40 C; a node left part-charged makes the latch repeat its last decision
xpwref ref_rc ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrwref ref_rc ref_rs vss sky130_fd_pr__res_high_po w=0.35 l=1.1
* switch wide enough that the tail copy sets the current
xnwref ref_rs ref ref_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntref ref_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
* fixed part and band weights in the stage's ratio, band0 at the smallest capacitor
xcwref ref_rc vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xcb0ref ref_rc ref_bot0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsb0ref ref_bot0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb1ref ref_rc ref_bot1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xsb1ref ref_bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb2ref ref_rc ref_bot2 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41
xsb2ref ref_bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clock and data restoring stages, equal
xpxcref ref_ck ref_rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnxcref ref_ck ref_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpxdref ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnxdref ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fb input
* first inverter of the data path
xpx1fb fb_b fb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnx1fb fb_b fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* window delay, as on ref
xpwfb fb_rc fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrwfb fb_rc fb_rs vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xnwfb fb_rs fb fb_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntfb fb_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcwfb fb_rc vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
xcb0fb fb_rc fb_bot0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsb0fb fb_bot0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb1fb fb_rc fb_bot1 sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
xsb1fb fb_bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb2fb fb_rc fb_bot2 sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41
xsb2fb fb_bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clock and data restoring stages, equal
xpxcfb fb_ck fb_rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnxcfb fb_ck fb_rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpxdfb fb_d fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnxdfb fb_d fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* signature flop input copy on fb
* tap 0 also drives signature bit 0, so tap 16 carries a copy of that input and both buffers see the same load
xpsa fsa fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xnsa fsa fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsb fsb fsa vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnsb fsb fsa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xntgs fsc vdd fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptgs fsc vss fb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsd fsd fsc vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnsd fsd fsc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* latch input gates that the copy drives
xmsi vss fsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsr vss fsd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* late flop
* true path, two stages
xpda_l dn_l fb_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda_l dn_l fb_d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpdb_l di_l dn_l vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xndb_l di_l dn_l vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* complement path, one slow stage so both latch inputs switch together
xpdc_l db_l fb_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xndc_l db_l fb_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail sets the latch current and the clock load
xmt_l ns_l ref_ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair wide enough to swamp the latch offset
xmi_l x1_l di_l ns_l vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr_l x2_l db_l ns_l vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on short keeps the low side driven after the data moves
xmsh_l x1_l vdd x2_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cross-coupled pair for fast regeneration
xmn1_l o1_l o2_l x1_l vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmn2_l o2_l o1_l x2_l vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp1_l o1_l o2_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_l o2_l o1_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum precharge for a light clock load
xmpo1_l o1_l ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpo2_l o2_l ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail node precharge sets how late the latch samples
xmpn_l ns_l ref_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand sr latch, near minimum to load the latch lightly
xms1_l ql_l o1_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2_l ql_l qb_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3_l ql_l o1_l ms_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4_l ms_l qb_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1_l qb_l o2_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2_l qb_l ql_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3_l qb_l o2_l mr_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4_l mr_l ql_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter drives the wire to the logic
xmop_l late ql_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_l late ql_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* early flop
* true path, two stages
xpda_e dn_e ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnda_e dn_e ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpdb_e di_e dn_e vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xndb_e di_e dn_e vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* complement path, one slow stage so both latch inputs switch together
xpdc_e db_e ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xndc_e db_e ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail sets the latch current and the clock load
xmt_e ns_e fb_ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair wide enough to swamp the latch offset
xmi_e x1_e di_e ns_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr_e x2_e db_e ns_e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* always-on short keeps the low side driven after the data moves
xmsh_e x1_e vdd x2_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cross-coupled pair for fast regeneration
xmn1_e o1_e o2_e x1_e vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmn2_e o2_e o1_e x2_e vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmp1_e o1_e o2_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_e o2_e o1_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum precharge for a light clock load
xmpo1_e o1_e fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpo2_e o2_e fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail node precharge sets how late the latch samples
xmpn_e ns_e fb_ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand sr latch, near minimum to load the latch lightly
xms1_e ql_e o1_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2_e ql_e qb_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3_e ql_e o1_e ms_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4_e ms_e qb_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1_e qb_e o2_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2_e qb_e ql_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3_e qb_e o2_e mr_e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4_e mr_e ql_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter drives the wire to the logic
xmop_e early ql_e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_e early ql_e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wiltap_lockdet

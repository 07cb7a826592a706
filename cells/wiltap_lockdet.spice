.subckt wiltap_lockdet ref fb early late vbn band0 band1 band2 vdd vss

* ref data path
* The data and clock paths are one discharge circuit, so their gate delays cancel and the window
* is the clock path's extra capacitance discharged by chain tails through the stage swing.
* precharge wide enough that the flop clock falls before the next edge at ss and -40 C
xpwrefd refd_rc ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch above the tails, wide enough that the tails set the current
xnwrefd refd_rc ref refd_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five chain tails on vbn, so current over capacitance follows the chain stage's
xntrefd refd_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
* The tail node's charge is shared onto the node as the switch closes. This 5 fF keeps that step
* under the swing at 125 C, so the data path still trips on the tail current.
xcfrefd refd_rc vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
* swing detector
* Two stage loads against one tail: the pfet carries a load's current at the stage swing, so the
* node trips once it has fallen by vdd less vbp, whatever the process and temperature.
xpkrefd refd_k refd_rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnkrefd refd_k vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
* nfet strong so the slow rise of the detector output switches it early
xpx1ref ref_b refd_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnx1ref ref_b refd_k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet strong for the rising output into the flop
xpxdref ref_d ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxdref ref_d ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ref clock path
* same devices as the data path
xpwrefc refc_rc ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwrefc refc_rc ref refc_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrefc refc_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
* the data path's 5 fF and 16.5 fF more, which set the window at the lock bands of the nine points
xcfrefc refc_rc vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
* The band1 and band2 weights (6.0 and 5.6 fF) carry the window from band to band. band0 has no
* weight, because the bands that include it lock cold, where the window is longest.
xcb1refc refc_rc refc_bot1 sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
xsb1refc refc_bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb2refc refc_rc refc_bot2 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xsb2refc refc_bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkrefc refc_k refc_rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnkrefc refc_k vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xpkbref ref_kb refc_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnkbref ref_kb refc_k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxcref ref_ck ref_kb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxcref ref_ck ref_kb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fb data path, as on ref
xpwfbd fbd_rc fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwfbd fbd_rc fb fbd_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntfbd fbd_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcffbd fbd_rc vss sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xpkfbd fbd_k fbd_rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnkfbd fbd_k vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xpx1fb fb_b fbd_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnx1fb fb_b fbd_k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxdfb fb_d fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxdfb fb_d fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fb clock path, as on ref
xpwfbc fbc_rc fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwfbc fbc_rc fb fbc_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntfbc fbc_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=5 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcffbc fbc_rc vss sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xcb1fbc fbc_rc fbc_bot1 sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
xsb1fbc fbc_bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb2fbc fbc_rc fbc_bot2 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xsb2fbc fbc_bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkfbc fbc_k fbc_rc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnkfbc fbc_k vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 m=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xpkbfb fb_kb fbc_k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnkbfb fb_kb fbc_k vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxcfb fb_ck fb_kb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxcfb fb_ck fb_kb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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

.subckt wiltap_cp up upb dn dnb pump_en preset_en lor vbn vc vdd vss

* enable gates
* minimum logic, enables have no timing need
xlive_p live lor vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlive_n live lor vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpumpoff_pa pump_off pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpoff_pb pump_off live vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpoff_na pump_off pump_en pump_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpoff_nb pump_stack live vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpon_p pump_on pump_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpumpon_n pump_on pump_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetoff_pa preset_off preset_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetoff_pb preset_off live vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetoff_na preset_off preset_en preset_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetoff_nb preset_stack live vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreseton_p preset_on preset_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreseton_n preset_on preset_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch drivers
xdrv_up_p1 up_mid up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_up_n1 up_mid up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_up_p2 up_gate_dum up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_up_n2 up_gate_dum up_mid vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xdrv_upb_p1 upb_mid upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_upb_n1 upb_mid upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_upb_p2 up_gate_out upb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xdrv_upb_n2 up_gate_out upb_mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_dn_p1 dn_mid dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_dn_n1 dn_mid dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv_dn_p2 dn_gate_out dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_dn_n2 dn_gate_out dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_dnb_p1 dnb_mid dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_dnb_n1 dnb_mid dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv_dnb_p2 dn_gate_dum dnb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_dnb_n2 dn_gate_dum dnb_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local bias
xbias_n pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_pd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_p nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbias_nd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* up source
xen_p up_top pump_off vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrc_p up_node up_gate up_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw_up vc up_gate_out up_node up_node sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsw_updum vdum up_gate_dum up_node up_node sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_n up_gate pump_on vbpc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_p up_gate pump_off vbpc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_off up_gate pump_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down source
xsw_dn vc dn_gate_out dn_node vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=10 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsw_dndum vdum dn_gate_dum dn_node vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 m=10 ad=0.464 as=0.464 pd=3.78 ps=3.78
xen_n dn_node pump_on dn_bot vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrc_n dn_bot vbn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 m=10 ad=1.305 as=1.305 pd=9.58 ps=9.58

* up bias diode
* up source mirrors 30 uA from vbn at 80/5.4, trimmed so up matches down at vc 0.8 V
xbp_d vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38
xbp_n vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dummy buffer, input pairs
xbf_na fold_a vc bfn_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbf_nb fold_b vdum bfn_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbf_nt bfn_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbf_pa sink_a vc bfp_tail bfp_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbf_pb sink_b vdum bfp_tail bfp_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbf_pt bfp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* dummy buffer, folded cascode
xbf_topa fold_a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbf_topb fold_b pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbf_cpa fold_mirror fcasp fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbf_cpb vdum fcasp fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbf_cna fold_mirror fcasn sink_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbf_cnb vdum fcasn sink_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbf_bota sink_a fold_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbf_botb sink_b fold_mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum_cap vdum vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode bias
xcasp_d fcasp fcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasp_n fcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasn_d fcasn fcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasn_p fcasn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset divider
xpre_top div_top preset_off vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpre_rt div_top div vss sky130_fd_pr__res_high_po w=2 l=13.5
xpre_rb div div_bot vss sky130_fd_pr__res_high_po w=2 l=13.5
xpre_bot div_bot preset_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_swn vc preset_on div vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpre_swp vc preset_off div vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends wiltap_cp

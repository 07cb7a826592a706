.subckt wiltap_pfd ref fb rclk arm up upb dn dnb vbn vbp band0 band1 band2 vdd vss

* arm retiming flop
* minimum clock buffers, they drive four pass-gate pairs only
xmclock_bar_p clock_b rclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclock_bar_n clock_b rclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclock_p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclock_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pass gates and inverters, arm is slow and has no timing of its own
xmmaster_pass_n arm clock_b master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmaster_pass_p arm clock master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmaster_inv_p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmmaster_inv_n master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_pass_n master_b clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_pass_p master_b clock_b slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_inv_p armed slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmslave_inv_n armed slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keepers on long channels, so a clock overlap cannot overturn the pass gates
xmmaster_keep_p master_fb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmaster_keep_n master_fb master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmaster_loop_n master_fb clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmmaster_loop_p master_fb clock_b master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_keep_p slave_fb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_keep_n slave_fb armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_loop_n slave_fb clock_b slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmslave_loop_p slave_fb clock slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready nodes
* three-high precharge, wide enough to refill the ready node well inside half a period
xmref_pre_a ref_top clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmref_pre_b ref_mid force ref_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmref_pre_c ref_ready ref ref_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmfb_pre_a fb_top clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmfb_pre_b fb_mid force fb_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmfb_pre_c fb_ready fb fb_mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* clear pull-downs sit in the reset loop, so they are wider than the force ones
xmref_clear ref_ready clear vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmfb_clear fb_ready clear vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmref_force ref_ready force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfb_force fb_ready force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge capture
* input device on top, so the stack node sits discharged and an edge pulls one node only
xmup_eval up_n ref up_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_hold up_stack ref_ready vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdn_eval dn_n fb dn_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdn_hold dn_stack fb_ready vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* lift sized to end the reset pulse quickly against the capture node's fanout
xmup_lift up_n ref_ready vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmdn_lift dn_n fb_ready vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* reset when both sides are set
* the series pull-up starts the reset pulse, so it is wide
xmclear_up clear_s up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmclear_dn clear dn_n clear_s vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pull-downs only end the pulse
xmclear_up_n clear up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclear_dn_n clear dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset while disarmed
* near minimum, arm and armed are slow and have no timing of their own
xmforce_armed force armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmforce_arm force arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmforce_armed_n force armed force_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmforce_arm_n force_a arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pulse timer
* busy taken straight from the capture nodes, so the timer recovers within half a period
xmbusy_up busy up_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbusy_dn busy dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbusy_up_n busy up_n busy_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbusy_dn_n busy_s dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* idle clears the trip node, a minimum inverter
xmidle_p idle busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidle_n idle busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer launch
* minimum complement of busy for the launch switch
xmlaunch_inv_p busy_b busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmlaunch_inv_n busy_b busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A switched copy of the replica half-cell: each side passes a whole stage tail into the stage's
* loads, so launch_p and launch_n swing from vdd to vbp like a chain stage output. Each side has a
* tail of its own, because one shared tail under rail-to-rail gates turns off while they cross.
xmlaunch_switch_n launch_n busy launch_tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlaunch_tail_n launch_tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmlaunch_switch_p launch_p busy_b launch_tail_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlaunch_tail_p launch_tail_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmlaunch_diode_n launch_n launch_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlaunch_load_n launch_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlaunch_diode_p launch_p launch_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmlaunch_load_p launch_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwlaunch_p launch_p vss 2f
cwlaunch_n launch_n vss 2f

* timer stage
* A chain stage on the chain's own bias and band bits, so the loop that holds the chain stage at
* 3T/16 also holds this stage's share of the timeout at every process and temperature.
xtimer launch_p launch_n stage_p stage_n vbn vbp band0 band1 band2 vdd vss wiltap_dcell
cwstage_p stage_p vss 2f
cwstage_n stage_n vss 2f

* trip
* An lvt pfet like the stage loads conducts once stage_n falls toward vbp, the low level that the
* replica sets, so the trip follows the stage swing at every corner. The node is dynamic, cleared by
* idle and charged by the pfet alone, because a static sink would have to be overcome by a current
* that the stage output cannot carry. The width centres the timeout between ff_cold and ss_hot.
xmtrip_p trip stage_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
* matches the pfet's load on stage_p
xmtrip_dummy vdd stage_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58
* idle clears the node at once, so the timer restarts within the half period that the stages take to recover
xmtrip_clear trip idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timeout pull-downs on both ready nodes, as wide as the clear ones
xmref_timeout ref_ready trip vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmfb_timeout fb_ready trip vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* outputs
* true outputs through an always-on pass gate to match the extra inverter of the bar outputs
xmup_pass_n up_n vdd up_t vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmup_pass_p up_n vss up_t vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmdn_pass_n dn_n vdd dn_t vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmdn_pass_p dn_n vss dn_t vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* first inverters sized so the bar outputs switch with the true ones
xmup_first_p up_a up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmup_first_n up_a up_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdn_first_p dn_a dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmdn_first_n dn_a dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drivers for about 10 fF of pump switch gate
xmup_drive_p up up_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmup_drive_n up up_t vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmupb_drive_p upb up_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmupb_drive_n upb up_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmdn_drive_p dn dn_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmdn_drive_n dn dn_t vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmdnb_drive_p dnb dn_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmdnb_drive_n dnb dn_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends wiltap_pfd

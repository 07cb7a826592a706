# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

# the stage SDCs written by the flow drop this, so the paths through set and clear pins (see
# wiltap_ctrl.sdc) are enabled again in every stage that repairs
set ::sta_preset_clear_arcs_enabled 1

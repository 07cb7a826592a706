wiltap vcmon trip points: vc swept up and down on the monitor alone
vdd vdd 0 {vdd}

* vc through the pump's output resistance; a dc sweep draws no current through it
vvc vc_source 0 0
rvc vc_source vc 10k
cvc vc 0 20f

* each output into a two-flop synchroniser's first input
xdut vc vc_low vc_high vdd 0 wiltap_vcmon
clow vc_low 0 3f
chigh vc_high 0 3f
xsynclow vc_low 0 0 vdd vdd sync_low sky130_fd_sc_hd__buf_2
xsynchigh vc_high 0 0 vdd vdd sync_high sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let supply = -i(vdd)*1e6
let top = v(vdd)
set top = "$&top"
echo "supply_ua = $&supply"
dc vvc 0 $top 0.5m
wrdata vcmon_up.txt v(vc) v(vc_low) v(vc_high) v(vdd)
dc vvc $top 0 -0.5m
wrdata vcmon_down.txt v(vc) v(vc_low) v(vc_high) v(vdd)
.endc
.end

.subckt wiltap_div8 in out vdd vss

* ripple toggle stages
* drive 1 flops, each sees one flop clock and its own d
xff0 in q0b vss vss vdd vdd q0 q0b sky130_fd_sc_hd__dfxbp_1
xff1 q0 q1b vss vss vdd vdd q1 q1b sky130_fd_sc_hd__dfxbp_1
xff2 q1 q2b vss vss vdd vdd q2 q2b sky130_fd_sc_hd__dfxbp_1

* clock buffer
* drive 4 for the clock tree root of the logic
xbuf q2 vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_4
.ends wiltap_div8

.subckt wiltap_sbuf rise fall en out vdd vss

* set pulse on the rising edge of rise
* The pulse lasts about three inverter delays and the nand's, 150 to 390 ps over the corners and
* temperature ends: long enough for the state node and its inverse to flip before the keeper
* returns, and clear of the reset pulse half a period later.
* minimum width, slightly long channels for the pulse width
xpsetd1 set_d1 rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsetd1 set_d1 rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsetd2 set_d2 set_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsetd2 set_d2 set_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsetd3 set_d3 set_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsetd3 set_d3 set_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nand of the input, its delayed inverse and the gate, the input on the top nfet because it comes last
* stack three times minimum for the leading edge, pfets only end the pulse
xpsetin set_b rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsetdl set_b set_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsetg set_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsetin set_b rise set_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnsetdl set_stack1 set_d3 set_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnsetg set_stack2 gate vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* always-on pass gate at minimum width
* The reset side needs one more inversion for its nfet. This pass gate gives the set side the
* same delay without inverting, so the strobe's high time is the spacing of the rising edges.
xnsetpass set_pulse_b vdd set_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsetpass set_pulse_b vss set_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the stop detector's pfet on the reset nand, so both nands carry the same
xpsetdummy vdd set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clock phases of the enable flop on rise, the same inverters as the gate flop's on fall, so
* that both interpolators carry the same load
xpsetclk set_clock_b rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnsetclk set_clock_b rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsetclkl set_clock set_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsetclkl set_clock set_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset pulse on the rising edge of fall, the same circuit with the gate input tied on
xpresd1 reset_d1 fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresd1 reset_d1 fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresd2 reset_d2 reset_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresd2 reset_d2 reset_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresd3 reset_d3 reset_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresd3 reset_d3 reset_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresin reset_b fall vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresdl reset_b reset_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresg reset_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnresin reset_b fall reset_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnresdl reset_stack1 reset_d3 reset_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnresg reset_stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* pulse inverter, pfet sized so this side's delay equals the pass gate side's in the drawn cell
* The drawn wiring slows this inverter more than the pass gate, so the pfet is 1.2 um against the
* 0.74 um that matched the bare schematic; 1.2 rather than 1.1 um centres the drawn cell's duty
* error over the corners and temperature ends since the flop on rise loads its clock copy.
xpreset reset_pulse reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnreset reset_pulse reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* state node
* pfet over three times the nfet, so that the rise with its slower input edge takes as long as the fall
xpstate state set_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnstate state reset_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* keeper, each half cut off by the pulse that drives against it so no pulse fights it
xpkeep keep_p state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkeepc state reset_pulse keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnkeepc state set_pulse_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnkeep keep_n state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe buffer, fanout near four a stage into 100 fF
* pfets two and a half times the nfets, so each node rises as fast as it falls and the set and
* reset paths hold equal shares of pfet and nfet delay
xpbuf1 state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnbuf1 state_b state vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpbuf2 out state_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnbuf2 out state_b vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* gate flop clock phases from fall
* one inverter is the flop's load on fall
* The pfet is three times minimum because clock_b carries about 8 fF of drawn wiring, through
* which a minimum pfet left clock_b short of the supply in fall's low phase at ss_hot.
xpclkb clock_b fall vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnclkb clock_b fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives four gate pairs, twice minimum
xpclk clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnclk clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable flop on the falling edge of rise, master transparent while rise is high
* en comes from the logic clock and can land in any flop's aperture. This flop takes that hazard
* and samples on rise's falling edge, so that its output has one and a half periods less rise's
* high time, over 1 ns for taps high 545 to 857 ps, to settle before the gate flop samples it. At ss_hot
* the drawn flop takes about 600 ps from clock to output, so a flop on rise's rising edge handed
* a changing level to the gate flop. Its devices are those of the gate flop, so that set_clock
* and set_clock_b carry the same load as clock and clock_b.
xnrmaster rise_master set_clock en vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprmaster rise_master set_clock_b en vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprmasterb rise_master_b rise_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrmasterb rise_master_b rise_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprmkeep rise_master_keep_p rise_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprmkeepc rise_master set_clock rise_master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrmkeepc rise_master set_clock_b rise_master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrmkeep rise_master_keep_n rise_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrslave rise_slave set_clock_b rise_master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprslave rise_slave set_clock rise_master_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprgate en_rise rise_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrgate en_rise rise_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprskeep rise_slave_keep_p en_rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprskeepc rise_slave set_clock_b rise_slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrskeepc rise_slave set_clock rise_slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrskeep rise_slave_keep_n en_rise vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate flop on fall, master transparent while fall is low
* The gate may move only in the strobe's low phase, so en_rise is sampled on the rising edge of
* fall, where the strobe falls, and the gate has settled half a period before the next set pulse.
* Static flops with keepers are used because a dynamic flop can hold a mid-level output.
* pass gate twice minimum, so that master settles within the short transparent phase at ss_hot
xnmaster master clock_b en_rise vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmaster master clock en_rise vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* forward inverter drives the slave pass gate and the keeper, twice the former size so that a
* master left near mid-supply at the sampling edge resolves through its drawn wiring in time
xpmasterb master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnmasterb master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked keeper at minimum length and twice minimum width, off while the pass gate is on
* An enable that lands at the sampling edge leaves master short of the rail, and through the
* drawn wiring a keeper of minimum width took it the rest of the way in about 500 ps at ss_hot.
xpmkeep master_keep_p master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpmkeepc master clock_b master_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmkeepc master clock master_keep_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnmkeep master_keep_n master_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave, transparent while fall is high
* pass gate twice minimum for a short clock to q
xnslave slave clock master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpslave slave clock_b master_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the gate inputs of the set nand and about 8 fF of drawn wiring
xpgate gate slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xngate gate slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper at minimum width and twice minimum length so the pass gate wins
xpskeep slave_keep_p gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpskeepc slave clock slave_keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnskeepc slave clock_b slave_keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnskeep slave_keep_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stop detector
* A stopped reference leaves fall with no rising edge to retime a closing strobe_en, and the first
* pulses after the return would pass the open gate. Each reset pulse fills the idle node, and
* with strobe_en low a long nfet empties it. After about 3.5 to 11 ns without a reset pulse, far
* longer than a period, both latches of the flop are cleared, so the gate closes before the
* return whichever level the taps stopped at.
* minimum inverter for the enable's complement
xpenb en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnenb en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the pfet refills 18 fF within one reset pulse at ff_cold, and the long nfet empties it
* by about 0.65 V a period at most, so a running strobe never reaches the clear threshold
xpidle idle reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* The long nfet stays on and a minimum switch under it follows en_b. Switched itself, its
* channel charge fell onto idle whenever strobe_en opened, about 1 V at ff_cold on the
* schematic, and the false clear that followed lost the opening.
xnidle idle vdd idle_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnidleen idle_tail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 fF, because the drawn idle route adds about 10 fF and the node must hold about 18 fF
xcidle idle vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* threshold pulled low by the wider nfet, so that the clear acts well below a running strobe's idle level
xpclear clear idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclear clear idle vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpclearb clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclearb clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* override the keepers, the master clear twice minimum against the master keeper's pfets
* Both flops are cleared. The taps can return with either input first, and a fall first would
* have the gate flop take a stale open enable from the flop on rise.
xnmclear master clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsclear slave clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrmclear rise_master clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprsclear rise_slave clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends wiltap_sbuf

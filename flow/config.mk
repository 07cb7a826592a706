export DESIGN_NAME = wiltap_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(WILTAP_ROOT)/rtl/*.sv))
# the stock Verilog reader stops on the RTL's SystemVerilog (functions with return, casts)
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hooks read the same file from WILTAP_SDC
export SDC_FILE   = $(WILTAP_FLOW)/wiltap_ctrl.sdc
export WILTAP_SDC = $(WILTAP_FLOW)/wiltap_ctrl.sdc

# The kit's adder map leaves the 16-bit step timer's increment as a ripple of half adders, the
# slowest path at the slow corner; unmapped, ABC restructures it (as in the flow's own gcd).
export ADDER_MAP_FILE :=

# repair at both ends; synthesis maps at the platform's typical library
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# port budgets follow the tree, so timing is repaired after CTS with the SDC sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WILTAP_FLOW)/post_cts.tcl

# conb_1 padding and the set and clear arcs, in every stage that repairs or legalises
export PRE_FLOORPLAN_TCL    = $(WILTAP_FLOW)/stage.tcl
export PRE_RESIZE_TCL       = $(WILTAP_FLOW)/stage.tcl
export PRE_DETAIL_PLACE_TCL = $(WILTAP_FLOW)/stage.tcl
export PRE_CTS_TCL          = $(WILTAP_FLOW)/stage.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WILTAP_FLOW)/stage.tcl
export PRE_DETAIL_ROUTE_TCL = $(WILTAP_FLOW)/stage.tcl

# Port buffers and clock tree from plain buffers, in large clusters. The default port buffer
# was a delay cell, and the default clustering built 37 clock buffers and 27 dummy loads for
# 209 flops, whose power the locked state pays at every cycle.
export BUFFER_PORTS_ARGS    = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
export CTS_CLUSTER_SIZE     = 30
export CTS_CLUSTER_DIAMETER = 100

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

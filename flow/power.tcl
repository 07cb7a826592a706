# usage: openroad -exit flow/power.tcl, with WILTAP_RESULTS, WILTAP_SDC, WILTAP_LIB and WILTAP_VCD set
read_db $::env(WILTAP_RESULTS)/6_final.odb
read_liberty $::env(WILTAP_LIB)
read_spef $::env(WILTAP_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(WILTAP_SDC)

read_vcd -scope locked_tb/dut $::env(WILTAP_VCD)

puts "== annotation"
report_activity_annotation

puts "== power"
report_power -digits 6

puts "== registers"
puts "flop_count = [llength [all_registers -cells]]"

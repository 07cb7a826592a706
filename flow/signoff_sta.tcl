# usage: openroad -exit flow/signoff_sta.tcl, with WILTAP_RESULTS, WILTAP_SDC and WILTAP_LIB set
# One corner a session, so that no latency of another corner mixes into the port budgets.
read_db $::env(WILTAP_RESULTS)/6_final.odb
read_liberty $::env(WILTAP_LIB)
read_spef $::env(WILTAP_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(WILTAP_SDC)

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== setup"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== worst"
puts "worst_setup_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst_hold_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

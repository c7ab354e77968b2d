# one Liberty corner a session, so that no clock latency mixes corners
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design $::env(FLOW_DESIGN)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

puts "== parasitics"
report_parasitic_annotation -report_unannotated
puts "== constraints"
check_setup -verbose
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== power"
report_power -digits 6
puts "== paths"
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4

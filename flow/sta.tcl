# One corner of the routed controller, with that corner's Liberty alone
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(NETLIST)
link_design lauvref_ctrl
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# rst_n is timed by recovery and removal, in the path group asynchronous
set sta_recovery_removal_checks_enabled 1

puts "== check_setup"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -digits 4

puts "== hold"
report_checks -path_delay min -digits 4

puts "== end"

# worst setup and hold slack of the routed avemdac_ctrl over the slow and fast
# corners, with a 5% derate, from the flow's final database and parasitics
set results $::env(AVEMDAC_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_DIR)/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
if { [file exists $results/6_final.spef] } {
  read_spef $results/6_final.spef
  puts "parasitics: $results/6_final.spef"
} else {
  source $platform/setRC.tcl
  estimate_parasitics -global_routing
  puts "parasitics: estimated from global routing"
}

set setup 1e30
set hold 1e30
foreach corner {slow fast} {
  set s [sta::worst_slack_scene [sta::find_scene $corner] max]
  set h [sta::worst_slack_scene [sta::find_scene $corner] min]
  set s [sta::time_sta_ui $s]
  set h [sta::time_sta_ui $h]
  puts [format "corner %s: setup %.3f ns, hold %.3f ns" $corner $s $h]
  set setup [expr {min($setup, $s)}]
  set hold [expr {min($hold, $h)}]
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]

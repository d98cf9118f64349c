set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas.log]

# TIMING
# Both Liberty corners in one session, with the flow's own extraction of the routed design on each.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "figure %s_setup_ns %.4f" $corner $setup]
  puts [format "figure %s_hold_ns %.4f" $corner $hold]
}
puts "figure antenna_nets $antenna_nets"

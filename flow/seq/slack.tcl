# Worst slacks of the routed seq at the slow and fast corners, and the router's violations

read_db $::env(SEQ_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SEQ_SLOW_LIB)
read_liberty -corner fast $::env(SEQ_FAST_LIB)
read_sdc $::env(SEQ_SDC)
read_spef -corner slow $::env(SEQ_RESULTS)/6_final.spef
read_spef -corner fast $::env(SEQ_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
}
report_checks -path_delay max -corner slow -format full_clock_expanded > $::env(SEQ_REPORTS)/seq_setup_slow.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded > $::env(SEQ_REPORTS)/seq_hold_fast.rpt

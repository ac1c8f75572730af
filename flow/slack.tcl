# =============================================================================
# slack.tcl  Derated slack of the routed decoder, one corner
# =============================================================================
read_liberty $::env(SLACK_LIBERTY)
read_verilog $::env(SLACK_RESULTS)/6_final.v
link_design gain_control
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_RESULTS)/6_final.spef

# ---- derates, early and late, cells and nets ----
set early [expr {1.0 - $::env(SLACK_DERATE)}]
set late  [expr {1.0 + $::env(SLACK_DERATE)}]
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind $early
  set_timing_derate -late  $kind $late
}

# ---- reports ----
puts "cells = [llength [get_cells *]]"
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4

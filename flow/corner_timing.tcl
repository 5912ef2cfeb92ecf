# ============================================================================
# corner_timing.tcl   derated slack of the routed logic at each corner
# ============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# The constraints carry the derate too. It is set again here, so the report
# does not depend on write_sdc keeping it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc report_text { args } {
  sta::redirect_string_begin
  {*}$args
  return [sta::redirect_string_end]
}

set report [open $::env(REPORTS_DIR)/6_corner_timing.rpt w]
puts $report "derate early 0.95 late 1.05"
puts -nonewline $report [report_text report_units]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach delay {max min} {
    puts $report [format "worst slack %s %.3f" $delay [worst_slack -$delay -corner $corner]]
  }
}
puts $report "end"
close $report

# ----------------------------------------------------------------------------
# Worst paths, for the reader
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      > $::env(REPORTS_DIR)/6_corner_${corner}_${delay}.rpt
  }
}

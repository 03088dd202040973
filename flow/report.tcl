# ==============================================================================
# report.tcl    slack and violations of the routed sequencer
# ==============================================================================

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# ------------------------------------------------------------------------------
# Routed design at both corners
# ------------------------------------------------------------------------------

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_db   $results/6_final.odb
read_sdc  $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
    puts [format "corner %s setup_slack_ns %.3f hold_slack_ns %.3f" $corner \
              [sta::worst_slack -corner $corner -max] [sta::worst_slack -corner $corner -min]]
}

# ------------------------------------------------------------------------------
# Antenna check
# ------------------------------------------------------------------------------

puts "antenna_nets [check_antennas -report_file $reports/final_antennas.log]"

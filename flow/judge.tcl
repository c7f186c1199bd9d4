# ============================================================================
# judge.tcl               one corner's slack and antennas on the routed block
# ============================================================================
# Only the corner's own Liberty is loaded, so no other corner's delays can
# mix into the clock latencies.
read_liberty $::env(JUDGE_LIBERTY)
read_db $::env(JUDGE_RESULTS)/6_final.odb
read_spef $::env(JUDGE_RESULTS)/6_final.spef
read_sdc $::env(JUDGE_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# check_setup gives 1 with no unclocked register, unconstrained endpoint,
# loop or missing clock.
puts "judge setup_checked = [check_setup -verbose]"
puts "judge endpoints = [llength [sta::endpoints]]"
puts "judge setup_ns = [format %.4f [worst_slack -max]]"
puts "judge hold_ns = [format %.4f [worst_slack -min]]"
puts "judge antenna_violations = [check_antennas]"

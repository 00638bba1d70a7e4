read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set check $::env(TIMING_CHECK)
report_checks -path_delay $check -group_path_count 3 -format full_clock_expanded -digits 3
puts "slack = [format %.4f [worst_slack -$check]]"

# antennas do not depend on the corner, so the setup session checks them alone
if {$check eq "max"} {
    check_antennas
}

read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIBERTY)
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05

if {[check_setup -verbose]} {
    puts "check_setup clean"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns $env(CORNER) [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns $env(CORNER) [sta::format_time [sta::worst_slack_cmd min] 4]"

read_liberty $::env(SOPAB_LIBERTY)
read_verilog $::env(SOPAB_NETLIST)
link_design sopab_tap
read_sdc $::env(SOPAB_SDC)

# The flow extracts one SPEF, from its nominal rules, so both corners read the same parasitics.
read_spef $::env(SOPAB_SPEF)
set_propagated_clock [all_clocks]

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ELECTRICAL LIMITS
# The counts crash OpenSTA unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"

# PATHS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay max -format end -group_path_count 40

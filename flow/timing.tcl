read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_RESULTS)/6_final.v
link_design kf_tune
read_sdc $env(FLOW_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay $env(FLOW_CHECK) -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack_ns = [format %.4f [worst_slack -$env(FLOW_CHECK)]]"
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

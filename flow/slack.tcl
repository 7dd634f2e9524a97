# One corner a session, so that no latency of the other corner leaks in.
set corner $::env(ENGINE_CORNER)
foreach liberty $::env(ENGINE_LIBERTY) { read_liberty $liberty }
read_db $::env(ENGINE_ODB)
read_sdc $::env(ENGINE_SDC)
read_spef $::env(ENGINE_SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINT CHECK
# An unclocked register or an unconstrained endpoint would drop out of the
# slack, so either stops the run.
if {![check_setup -verbose -no_input_delay -no_output_delay -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks]} {
  error "check_setup found unconstrained logic at $corner"
}

# PATHS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "setup slack at $corner: [format %.3f [worst_slack -max]]"
puts "hold slack at $corner: [format %.3f [worst_slack -min]]"

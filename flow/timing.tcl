# Routed logic timing at one corner with a 5% derate

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# derate cells and nets by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst paths and slacks
report_checks -path_delay min_max -format full_clock_expanded -digits 3
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

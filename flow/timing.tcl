# one library corner per session
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)

# The SPEF is read after the SDC, because a load set after it is timed
# wrongly until the parasitics are read again.
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5% derate, whatever the SDC sets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set check $::env(FLOW_CHECK)
report_checks -path_delay $check -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_worst_slack -$check -digits 4

# the range capture at E1, held by the latch clear through rel
report_checks -path_delay $check -from [get_ports range] -format full_clock_expanded -digits 3
if {[llength [find_timing_paths -path_delay $check -from [get_ports range]]] == 0} {
  error "no timed path from range"
}

read_db $::env(FLOW_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# routing left open
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"
check_antennas

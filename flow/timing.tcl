foreach library $::env(TIMING_LIB) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

puts "== check_setup"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4

puts "== end"

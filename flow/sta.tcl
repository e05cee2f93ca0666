read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts [format "setup_slack %.4f" [worst_slack -max]]
puts [format "hold_slack %.4f" [worst_slack -min]]

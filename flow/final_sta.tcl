# Final timing of the routed sequencer
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# Constrain with the propagated tree and the 5 % derates
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# List unconstrained endpoints and other setup problems; the section must stay empty
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints

# Report the worst slack of each path group, check and corner
foreach corner {slow fast} {
  puts "== corner $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== corner $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "== end"

# Keep the worst paths for the record
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 4 \
  > $::env(STA_REPORT)

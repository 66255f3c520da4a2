# Sign-off timing of the routed logic at one corner

read_liberty $::env(THALM_LIB)
read_db $::env(THALM_RESULTS)/6_final.odb

# Constraints with the tree built, then the extracted parasitics
set ::clock_tree_built 1
source $::env(THALM_SDC)
read_spef $::env(THALM_RESULTS)/6_final.spef

# Worst slacks
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# Worst path of each kind, for a miss
sta::set_report_path_format full_clock_expanded
foreach {kind delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
  sta::redirect_file_begin $::env(THALM_PATHS).$kind.rpt
  sta::report_path_ends [lrange $ends 0 0]
  sta::redirect_file_end
}

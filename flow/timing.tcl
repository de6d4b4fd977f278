# Routed logic timing at both corners
set results $::env(RESULTS_DIR)

# Load the corners and the routed block
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(TDC_ROOT)/flow/tdc_logic.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths for the log
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded
check_setup -verbose -unconstrained_endpoints

# Write one line a corner and check
foreach corner {slow fast} {
    puts "worst $corner setup [format %.4f [sta::worst_slack -corner $corner -max]] ns"
    puts "worst $corner hold [format %.4f [sta::worst_slack -corner $corner -min]] ns"
}

# Prindel controller timing at each corner
read_db $::env(RESULTS_DIR)/6_final.odb

# load both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

# time the routed design with the committed constraints
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose

# report the worst slack of each check and corner
foreach corner {slow fast} {
  puts [format "slack setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "slack hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

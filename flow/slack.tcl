# Worst slack of the final layout at one corner

# Load one corner alone
set corner $::env(SLACK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Print both checks
puts "slack $corner setup [worst_slack -max]"
puts "slack $corner hold [worst_slack -min]"

# OpenRCX writes 6_final.spef with the platform's rules at the end of the flow; that SPEF is timed here, one
# Liberty corner a session.
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_RESULTS)/6_final.spef
report_parasitic_annotation

# PATHS
set prefix $::env(REPORT_DIR)/signoff_$::env(REPORT_CORNER)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 \
    > ${prefix}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 \
    > ${prefix}_hold.rpt

# FIGURES
puts "slack setup [format %.4f [sta::worst_slack -max]]"
puts "slack hold [format %.4f [sta::worst_slack -min]]"

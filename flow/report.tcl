# Worst slack of the routed DWA at the slow and fast corners, on its own RC extraction
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# The clock buffers are named after the clock pin (clkbuf_0_in[7]), and OpenSTA cannot find a name
# with a bare bracket in SPEF, so their nets went unannotated. They are renamed in this session.
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[regexp {(^|[^\\])\[} $name]} {
        $inst rename [string map {[ _ ] _} $name]
    }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(REPORT_DIR)/dwa.spef
read_spef $::env(REPORT_DIR)/dwa.spef
report_parasitic_annotation

foreach corner {slow fast} {
    puts "slack $corner setup [sta::worst_slack -corner $corner -max]"
    puts "slack $corner hold [sta::worst_slack -corner $corner -min]"
}
report_checks -path_delay max -corner slow -digits 3
report_checks -path_delay min -corner fast -digits 3

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

puts [format "period %.4f" [get_property [get_clocks clk] period]]

foreach corner $::env(CORNERS) {
    puts [format "slack %s setup %.4f" $corner [sta::worst_slack -scene $corner -max]]
    puts [format "slack %s hold %.4f" $corner [sta::worst_slack -scene $corner -min]]

    # go against every access output
    report_checks -scenes $corner -path_delay min -rise_to [get_ports go] \
        -group_path_count 100 -endpoint_path_count 30 -format json > $::env(REPORTS_DIR)/7_order_$corner.json
    report_checks -scenes $corner -path_delay min -rise_to [get_ports go] -format full_clock_expanded \
        > $::env(REPORTS_DIR)/7_order_$corner.rpt

    report_checks -scenes $corner -path_delay max -format full_clock_expanded > $::env(REPORTS_DIR)/7_setup_$corner.rpt
    report_checks -scenes $corner -path_delay min -format full_clock_expanded > $::env(REPORTS_DIR)/7_hold_$corner.rpt
    report_clock_latency -scenes $corner > $::env(REPORTS_DIR)/7_latency_$corner.rpt
}

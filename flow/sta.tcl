# The routed flagic_ctrl timed at one corner (one corner loaded, as sign-off times it), with the
# RC extracted by the flow's final stage and a 5 % derate (early 0.95, late 1.05) on cell and net
# delays, clock paths too. flow/run.sh runs it once a corner:
#   STA_CORNER  corner name, STA_LIBS  its Liberty files, FLOW_RESULTS  the flow's results folder
# Prints setup_slack_ns_CORNER and hold_slack_ns_CORNER, then the worst paths.
foreach lib $env(STA_LIBS) {
    read_liberty $lib
}
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_RESULTS)/6_final.sdc
set_propagated_clock [get_clocks pclk]   ;# clk_filt is virtual: CLK is data to this logic
read_spef $env(FLOW_RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set corner $env(STA_CORNER)
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_slack_ns_%s = %.4f" $corner [sta::time_sta_ui $setup]]
puts [format "hold_slack_ns_%s = %.4f" $corner [sta::time_sta_ui $hold]]
puts "# unconstrained endpoints, design-rule violators and the worst paths at $corner:"
check_setup -verbose -unconstrained_endpoints
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

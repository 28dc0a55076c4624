set library $::env(TIMING_LIBRARY)
set results $::env(TIMING_RESULTS)
set report $::env(TIMING_REPORT)

# one library, the routed design, the flow's own constraints
read_liberty $library
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_cmd_units -time ns

if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked timing"
}

# report
set channel [open $report w]
puts $channel "library: [file rootname [file tail $library]]"
close $channel
report_parasitic_annotation -report_unannotated >> $report
report_checks -path_delay max -digits 3 -fields {slew cap} >> $report
report_checks -path_delay min -digits 3 -fields {slew cap} >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

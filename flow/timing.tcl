# ----------------------------------------------------------------------------
# timing.tcl   routed gvs_decoder timing at one Liberty corner
# ----------------------------------------------------------------------------

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(GVS_RESULTS)
set report   $::env(GVS_REPORT)

# Routed design and parasitics
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(GVS_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(GVS_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Lines and register data pins, timed for both setup and hold. The reset pins
# are left out because rst_n is a false path.
set resets {}
foreach pin [all_registers -async_pins] {
  lappend resets [get_full_name $pin]
}
set endpoints [all_outputs]
foreach pin [all_registers -data_pins] {
  if {[get_full_name $pin] ni $resets} {
    lappend endpoints $pin
  }
}
set timed 0
foreach endpoint $endpoints {
  if {[get_property $endpoint slack_max] < 1e6 && [get_property $endpoint slack_min] < 1e6} {
    incr timed
  }
}

# Summary
set out [open $report w]
puts $out "corner $::env(GVS_CORNER)"
puts $out "liberty [file tail $::env(GVS_LIBERTY)]"
puts $out "endpoints [llength $endpoints]"
puts $out "timed_endpoints $timed"
puts $out "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [worst_slack -min]]"
close $out

# Worst paths and design rules
report_checks -path_delay max -digits 4 -fields {slew cap fanout} >> $report
report_checks -path_delay min -digits 4 -fields {slew cap fanout} >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

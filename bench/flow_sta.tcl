read_liberty $::env(FLOW_STA_LIBERTY)
read_db $::env(FLOW_STA_RESULTS)/6_final.odb
read_spef $::env(FLOW_STA_RESULTS)/6_final.spef
read_sdc $::env(FLOW_STA_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# LOGIC CELLS
# Fill, decap, well taps and end caps are left out; antenna diodes count.
set dbu [[ord::get_db] getDbuPerMicron]
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts [format "logic cells %d area %.1f" $cells $area]
exit

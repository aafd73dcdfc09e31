# Routed timing at one corner

# Load the routed block with this corner's Liberty alone
foreach liberty $::env(VCO_CAL_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(VCO_CAL_ODB)
set ::clock_tree_built 1
source $::env(VCO_CAL_SDC)
read_spef $::env(VCO_CAL_SPEF)

# Refuse a register that no clock reaches
set registers [llength [all_registers]]
set clocked [llength [all_registers -clock [all_clocks]]]
if {$clocked != $registers} {
  error "corner_timing.tcl: [expr {$registers - $clocked}] of $registers registers have no clock"
}

proc section {report title} {
  set stream [open $report a]
  puts $stream "== $title"
  close $stream
}

# Write slacks, limit violators and the worst paths
set report $::env(VCO_CAL_REPORT)
file delete -force $report
section $report "corner $::env(VCO_CAL_CORNER)"
section $report "slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
section $report "limit violators"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 4 >> $report
section $report "paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report
section $report "end"

# Routed decoder slack at one corner

# Read the inputs
foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "sta.tcl: $name is not set"
  }
}
set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# Load constraints and parasitics
# Times are read and reported in ns whatever unit the Liberty file uses, because the SDC is in ns.
set_cmd_units -time ns
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# List constraint warnings
# An untimed endpoint would hide behind an infinite slack, so run.py fails on any of these lines.
foreach check [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  puts "sta-warning $corner [lindex $check 0] [lrange $check 1 end]"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -from [get_ports {phase[*] load}] -format full_clock_expanded -digits 3

# Core size
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "sta-core %.3f %.3f" [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]]

# Worst slacks
puts [format "sta-figure %s setup %.4f" $corner [sta::worst_slack -max]]
puts [format "sta-figure %s hold %.4f" $corner [sta::worst_slack -min]]

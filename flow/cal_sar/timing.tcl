# one corner alone, on the routed block with its own extraction
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)

proc report {path type} {
  sta::redirect_file_begin $path
  report_units
  report_checks -path_delay $type -group_path_count 1 -format full_clock_expanded -digits 4
  sta::redirect_file_end
}

set out $::env(TIMING_OUT)
report $out/setup.rpt max
report $out/hold.rpt min

# an endpoint without a constraint would have no slack to report
sta::redirect_file_begin $out/check.rpt
check_setup -verbose
sta::redirect_file_end

# cells and die
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
set die [$block getDieArea]
set units [$block getDefUnits]
set file [open $out/design.rpt w]
puts $file "cells $cells"
puts $file "die_um [expr {double([$die dx]) / $units}] [expr {double([$die dy]) / $units}]"
close $file

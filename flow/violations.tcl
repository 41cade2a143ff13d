read_db $::env(RESULTS_DIR)/6_final.odb
set block [ord::get_db_block]

# markers that the detailed router left in the design
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "violations: the design holds no routing DRC markers"
}

# placed logic, without fillers
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

set report [open $::env(PHELDO_REPORT) w]
puts $report "routing_drc = [$markers getMarkerCount]"
puts $report "antenna_nets = [check_antennas]"
puts $report "cells = $cells"
puts $report "area_um2 = [format %.1f $area]"
close $report

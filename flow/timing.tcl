set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# timing
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

check_antennas

# layout
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set die [$block getDieArea]
puts "cells $cells"
puts [format "stdcell_area_um2 %.2f" $cell_area]
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts [format "die_area_um2 %.2f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]

# routed timing and power of the logic at each corner, with the project's own constraints and derate
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)

# The flow's spef escapes the brackets in the clock buffers' names (after the port din[0]), and the
# reader then misses those nets, so a copy without the escapes is read.
set source [open $::env(RESULTS_DIR)/6_final.spef]
set spef [string map [list {\[} {[} {\]} {]}] [read $source]]
close $source
set copy [open $::env(RESULTS_DIR)/6_final_unescaped.spef w]
puts -nonewline $copy $spef
close $copy
read_spef $::env(RESULTS_DIR)/6_final_unescaped.spef
set_propagated_clock [all_clocks]

puts "== parasitics"
report_parasitic_annotation -report_unannotated

foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4
  puts "== power $corner"
  report_power -scene $corner -digits 6
}

# logic cells, without fill and taps
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
}
puts "== cells"
puts [format "cells %d area_um2 %.2f" $cells $area]

# ==============================================================================
# sta.tcl    Routed logic timed at one Liberty corner
# ==============================================================================
read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
read_spef    $::env(STA_SPEF)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# ------------------------------------------------------------------------------
# Cells and core
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts "design cells $cells"
puts [format "design cell_area_um2 %.1f" $cell_area]
puts [format "design core_area_um2 %.1f" $core_area]

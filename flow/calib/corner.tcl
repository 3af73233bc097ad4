read_liberty $::env(CALIB_LIBERTY)
read_db $::env(CALIB_ODB)
read_sdc $::env(CALIB_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CALIB_SPEF)

# 5% on cells and wires, early and late, as the constraints also set
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# cells of class CORE: taps, fillers and diodes aside
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] == "CORE"} {
        incr cells
    }
}
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $microns / $microns}]"

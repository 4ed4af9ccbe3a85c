# Size and power of the routed counter at the typical corner, for benches/flow.py.
# openroad -no_init -exit flow/power.tcl, with COUNTER_ODB, COUNTER_SDC, COUNTER_LIB and COUNTER_SPEF.
# Power is OpenSTA's vectorless estimate while counting on every cycle: CLKL at 20 MHz reaches
# every flop through the open clock gate, and every data net makes 0.5 transitions a cycle at a
# duty of 0.5, as the LFSR's bits do.

read_liberty $::env(COUNTER_LIB)
read_db $::env(COUNTER_ODB)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(COUNTER_SPEF)

set block [ord::get_db_block]
set cells 0
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts [format "cells = %d" $cells]
puts [format "cell_area_um2 = %.2f" [expr {$area / $micron / $micron}]]
puts [format "block_area_um2 = %.2f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]

set_power_activity -global -activity 0.5 -duty 0.5
puts [format "power_uw = %.3f" [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]]

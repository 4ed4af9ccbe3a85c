# Size and power of the routed counter at the typical corner, for benches/flow.py.
# openroad -no_init -exit flow/power.tcl, with COUNTER_ODB, COUNTER_SDC, COUNTER_LIB, COUNTER_SPEF
# and COUNTER_VCD.
# Power takes every pin's activity from the VCD of the routed netlist counting at full scale
# (tb/lfsr_counter_activity.sv), so the gated clock runs only on counted cycles.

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

read_vcd -scope lfsr_counter_activity/dut $::env(COUNTER_VCD)
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
if {![regexp {(?n)^vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0} {
    error "the VCD annotated no pin: $annotation"
}
if {[regexp {(?n)^unannotated\s+(\d+)} $annotation -> unannotated] && $unannotated > 0} {
    error "$unannotated pins have no activity from the VCD"
}
puts [format "annotated_pins = %d" $annotated]
puts [format "power_uw = %.3f" [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]]

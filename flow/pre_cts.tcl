# The tree is built for the gated clock alone. CLKL reaches its three sinks (the clock gate's
# latch and gate, and the SDOUT flop) straight from the level shifter.
set gated {}
foreach pin [get_pins -hierarchical */CLK] {
    set net [get_full_name [get_nets -of_objects $pin]]
    if {$net ne "CLKL" && $net ni $gated} { lappend gated $net }
}
if {[llength $gated] != 1} { error "the state flops' clock is not one net: $gated" }
puts "tree for the gated clock $gated"
set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets $gated"

Routed counter's clock tree and port buffers
============================================

What failed
-----------

The first run of the counter through the stock flow (65 cells, 2,773 µm² block) took
18.1 µW at the typical corner by OpenSTA's estimate, with every pin's activity from an
Icarus run of the routed netlist counting on 40 % of 2,000 cycles (full scale). The same
estimate on the synthesised netlist, before placement and with no wires, is 12.2 µW. The
clock tree (12 cells) took 5.9 µW of the 18.1, and the 21 buffers that the flow put at the
ports took 0.8 µW.

Cause
-----

The tree builder balanced the ungated sinks on CLKL (the clock gate's latch and OR gate and
the SDOUT flop) against the 14 state flops behind the gate. For that it put six buffers
and two delay buffers on CLKL, which switch on every cycle, and a dummy load. The two
groups act half a cycle apart (SDOUT on the rising edge, the state on the falling edge), so
nothing needs that balance. The flow also buffers every port by default, although the counter's ports face
the level shifter and the neighbouring channels a few micrometres away.

Fix
---

The tree is built without insertion delay, delay buffers or dummy loads, and the ports get
no buffers (flow/config.mk). The routed counter then has 38 cells, six of them in the tree,
and takes 14.9 µW by the same estimate, 3.2 µW of it in the clock nets and tree. The tree
still had three buffers on CLKL for its three sinks, so flow/pre_cts.tcl now builds it for the
gated clock alone, and CLKL reaches the clock gate and the SDOUT flop straight from the level
shifter. That leaves 35 cells and 13.1 µW, 1.4 µW of it in the clock nets and tree. Setup
slack at slow is 2.64 ns and hold slack at fast is 0.107 ns, at the clock gate's check (runs
of the flow bench by hand at each setting, the last one also
`signoff sim signoff/channel.toml flow`).

The power bench
---------------

The Liberty estimate of the synthesised counter, 12.2 µW, is twice the 5.7 µW that the
mapped counter drew on the kit's transistors in the same kind of frame
(logic_counter_clock_power.rst), so these figures compare the flow's settings, not the
silicon. The power bench used to simulate the counter as mapped by Yosys, with no
tree and no wires: 28.98 µW for the channel, 5.87 µW of it from VDDL, in the clean-clone CI
run at 749e645. We put the first routed counter (38 cells) in its place by hand, each net's
capacitance from the flow's SPEF lumped to ground, and ran the power bench at the typical
corner with `signoff sim`: 31.38 µW, 8.28 µW of it from VDDL, 1.38 µW over the power row's
limit. With the tree for the gated clock alone (35 cells) the same run gave 29.96 µW, 6.87 µW
of it from VDDL.

The power bench now simulates the routed counter. flow/routed_cells.py writes it from the
flow's final netlist and SPEF into build/rtl/lfsr_counter_cells.spice, in place of the Yosys
script of logic_cell_netlist_supplies.rst, and `make all` runs the flow for it. The row keeps
only 0.04 µW of margin.

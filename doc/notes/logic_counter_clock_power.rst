Counter power three times its budget with every flop clocked
============================================================

What failed
-----------

The first counter clocked all 15 flops on every cycle and held the state through
an enable multiplexer on each flop. Mapped onto the kit's cells (41 cells,
1116 µm²) and simulated on the kit's LV transistors at the typical corner, it took
12.1 µW from VDDL at 20 MHz and 1.2 V while counting on 40 % of 200 cycles (80
counts, decoded from STATE), and 7.4 µW with the clock running and nothing counted.
The architecture's power budget has 4 µW for the counter.

Cause
-----

The clock dominates. Each ``sg13g2_dfrbpq_1`` switches its internal clock
inverters and latches on every edge whether its data changes or not, and one clock
inverter drives 14 clock pins.

Fix
---

The 14 state flops are clocked through a latch-based clock gate that passes only
the edges that advance the state (count or shift), and every edge while RSTN is
low. The hold multiplexers go away. The mapped counter has 29 cells (914 µm²) and
takes 5.7 µW in the same run, 0.7 µW with the clock running and nothing counted.
That is still above the budget's 4 µW, and stays listed as a miss. SDOUT's flop is
clocked on every rising edge, because the MSB must be on SDOUT before SHIFT can be
seen.

The figures come from ngspice runs of the cell netlist
``build/rtl/lfsr_counter_cells.spice`` on the kit's transistors, with no layout
parasitics: the deck ``tests/cases/lfsr_counter_power.sp`` (2 fF on each output,
ideal sources with 0.2 ns edges on the inputs, current averaged over the 200
cycles), run by hand in a folder holding the kit's ``.spiceinit`` and a link to the
netlist, with PDK=ihp-sg13g2. It takes about 12 minutes, too long for the tests. The
gated counter's run stopped at 6.4 µs with ``timestep too small`` until the deck
set ``method=gear reltol=1e-4``. The
energy that CLKL's source delivers into the gated counter's clock pins (8.0 fF from
the Liberty, 0.23 µW at 20 MHz) is not in them.

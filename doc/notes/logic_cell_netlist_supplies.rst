Cell netlist written with open supply pins and the wrong pin order
==================================================================

What failed
-----------

The first Yosys netlist of the counter on kit cells left every cell's VDD and VSS
open (nodes ``_NC0`` onwards), and Yosys could only take the pin order of each cell
from its Liberty entry, which differs from the kit's SPICE subcircuits (for
example ``sg13g2_mux2_1`` is ``A1 S X A0`` in the Liberty and ``X A0 A1 S VDD VSS``
in SPICE).

Cause
-----

write_spice writes a cell's pins in the port order of a module of that name and
writes a pin with no connection as a new open node. The kit's Verilog cell models
do not parse in Yosys, and the Liberty has no supply pins. ``add -global_input``,
which connects a port to every instance, skips blackbox modules, and Yosys reads a
module with an empty body as a blackbox.

Fix
---

``flow/lfsr_counter_cells.ys`` declares the cells that ABC picks with the SPICE pin
order, supplies included, lifts their blackbox flag while ``add -global_input``
connects VDDL and VSS, and sets it again before writing. The Makefile runs Yosys
with ``-e 'Guessing order of ports|did not match'`` so that a new cell without a
declaration stops the build, and fails if ``_NC`` appears in the netlist. The
netlist counts 5 pulses on the kit's transistors at the typical corner
(``tests/test_counter_cells.py``).

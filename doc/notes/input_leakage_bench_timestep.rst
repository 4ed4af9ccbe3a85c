Leakage bench stopped at the first clock edge
=============================================

What failed
-----------
The leakage bench, with 10 ns as the print step of a 220 us transient, stopped at the
typical corner with "timestep too small" at the first rising clock edge (node clk),
while the slow and fast corners ran.

Cause
-----
After 5 us of idle the step had grown far past the 1 ns clock edge, and the step
control could not recover at the edge where the comparator latch and the packet phases
switch together.

Fix
---
A 1 ns print step, which also starts the step control small. The run then completed at
all three corners in the scratch copy with stand-in bias sources.

Later the clock cycles were moved to just after the operating point, where the step is
still small, and the print step went back to 5 ns (leakage_bench_settling.rst).

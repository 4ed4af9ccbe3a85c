Channel bench took 13 minutes a run
===================================

What failed
-----------
The first channel bench (typical corner, 274 cycles, counter in d_cosim) had not finished
after 9 minutes with a print step of 0.2 ns, and the power bench with the counter on the
kit's cells took 26 minutes, against about 9 CPU-minutes a run in the plan's budget.

Cause
-----
ngspice caps its time step at the print step when no maximum step is given, so 0.2 ns
forced 250 points a cycle whether or not anything switched. The counter on kit cells costs
about 17 ms a point.

Fix
---
A print step of 1 ns lets the step control follow the edges, which the sources mark as
breakpoints. The channel bench then took 12.5 CPU-minutes a run, 2 of them for the trim
search, and the power bench measures 80 cycles after a 30-cycle settle instead of 100
after 60. Both are still above the plan's budget line.

DAC sweep without an operating point
====================================

What failed
-----------
The first dac bench run at the typical corner stopped at code 0: the charges of the first
packets were 0.17, 0.15 and 1.87 fC. The log showed that gmin stepping and source stepping
had both failed, so ngspice had started from a transient operating point.

Cause
-----
Between packets node S is held only by junction leakage, M2 at cutoff and the off-current
of S2. Once S2 was lengthened to 1 um the DC solution for S rested on a few femtoamperes,
and without the input stage and the comparator on the other nodes the Newton iteration
did not find it.

Fix
---
The benches give S an initial condition near VG (VDD - 1.2 V), which is where the kick
leaves it between packets, so the operating point is found with S held there and the
first packets start close to their steady state. A node set alone was not enough: code 3
failed again in the same way. A run whose log says that source stepping failed now fails,
so a transient operating point can no longer pass as a result.

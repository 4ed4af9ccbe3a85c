Packet charge moving with the time step
=======================================

What failed
-----------
The same packet run at the fast corner gave 3.3268 fC with a 20 ps step limit and
3.3220 fC with 1 ns, a 0.15 % difference, which is a sixth of a DAC step.

Cause
-----
ngspice's charge tolerance chgtol defaults to 1e-14 C, ten times the whole packet. The
truncation error control then accepts steps that lose a fraction of a femtocoulomb on the
10 fF and 20 fF nodes during the spill.

Fix
---
The packet benches set chgtol=1e-16. The charge then agrees within 0.01 % between 20 ps and
1 ns step limits, and the run takes less time than the 20 ps limit did. A looser reltol
of 1e-3 halved the time again but moved one DAC step by 1.2 % of its size, so reltol stays
at 1e-4. The charge is integrated inside the simulation (a current-controlled source into
1 fF), not from the saved points.

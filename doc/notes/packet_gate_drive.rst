Switch gates kicked by the non-overlap stages
=============================================

What failed
-----------
In the first phase generator the two long-L stages ran from VDD to VLOW and drove the gates
of S1 and S2 themselves, and the kick capacitor hung on the S1 gate. At the rising clock
edge the S1 gate rose to 4.05 V, 0.42 V above VDD at the fast corner, before it fell. Through
the kick capacitor this lifted S, and M2 passed 360 nA into INT for about a nanosecond
after S2 had opened. A later version with long-L driver transistors, meant to slow the
switch edges, pushed the gates 0.5 V past either rail.

Cause
-----
The long-L nMOS of each stage is also the input of the other stage. When its gate rises
its channel forms from the output node, which is not held at that moment, and with a few
femtofarads on that node the coupling is a large share of the swing. A long-L driver
couples its own input edge into the small gate node in the same way.

Fix
---
The non-overlap stages now run from VDD to VSS. Their outputs AB and BB pass through
minimum inverters that restore the edges, and two minimum inverters from VDD to VLOW drive
only the S1 and S2 gates, so VLOW sees nothing but the two switch gates. The kick
capacitor hangs on AB, whose overshoot no longer reaches a switch, and any charge it moves
on S reaches the packet only through the next spill's weak memory of its start. In a
scratch run at the fast corner and 70 C, counting a switch as on above 0.5 V of gate drive,
S2 closed 1.55 ns after S1 opened and S1 closed 1.76 ns after S2 opened.

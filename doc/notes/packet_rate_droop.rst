Packet charge rising with the gap between packets
=================================================

What failed
-----------
After S2 opens, M2 stays in weak inversion and keeps draining node S into INT until the
next packet. With node S carrying about 20 fF (the n-well of M2 to substrate, estimated
at 9 fF, the gate of M2 and the junctions), the next spill starts from a lower S, its
share with X starts closer to the end point, and the spill ends lower. In a scratch run
of the packet generator alone (fast corner, 70 C, VG and VLOW from sources, no kick
capacitor) the steady-state charge per packet was 3.327 fC with packets two cycles apart
and 3.523 fC with packets ten cycles apart, 5.9 % more. A gap of 100 cycles gave 3.863 fC.

Cause
-----
The charge that M2 drains from S between packets grows with the logarithm of the gap, and
it is put back from X at the next spill. The start of the spill then depends on the gap,
and with S larger than X the spill never gets far enough from its start to forget it.
Limiting S to about 10 fF does not remove this: the well of a 2 um long M2 alone is near
that, and the gate of M2 and its mismatch need some area.

Fix
---
M2 is turned off between packets. A 4 fF MIM capacitor CK couples node S to AB, the
non-overlap node that is high from before S2 closes until after it opens. When AB falls
after the spill, S drops by about 0.6 V (0.75 V at the fast corner), so M2 sits near
zero VSG and S keeps its charge through the gap. AB rises again before S2 closes, so S
returns to its end point before it meets X, and CK carries no net charge. With the kick
the same scratch run gave 3.0240 fC at a gap of two cycles and 3.0247 fC at ten. The
packet_rate row holds this at gaps of 2, 10, 100 and 1,000 cycles.

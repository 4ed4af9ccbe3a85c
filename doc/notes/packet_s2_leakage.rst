S2 off-current charging node S in long gaps
===========================================

What failed
-----------
With the kick capacitor in place and S2 at the minimum 0.45 um length, the first
packet_rate run (fast corner, 70 C) gave 4.2635 fC per packet at a gap of two cycles and
4.3172 fC after a gap of 100 cycles, 1.2 % more. Between packets node S rose by 5.6 mV
over the 5 us gap instead of falling.

Cause
-----
With S1 on, X sits at VDD, and S2 holds VDD across its channel with its gate at VDD. At
70 C on fast devices a 0.15/0.45 um S2 leaks about 16 pA from X into S, and M2, held off
by the kick, passes only part of it. The charge collects on S and reaches INT with the
next spill. It is INT leakage (the specification holds 10 pA at the fast corner), and
16 pA alone is over it.

Fix
---
S2 is 1 um long, which cuts its off-current to about 1.2 pA at 70 C on fast devices
(0.34 pA at 2 um, but with twice the channel charge). What remains is leakage, not a
change of the packet, so the packet_rate bench subtracts the packet generator's DC
current into INT with DEC low, times the window, before it compares the gaps, and prints
that current as leak_pa.

This fix is partial. The DC current (0.42 pA) is taken at the operating point, where the
deck's initial condition holds S, so it leaves out what S collects in a long gap. The
packet_rate run at the fast corner gave 4.0661 fC at a gap of 2 cycles, 4.0634 fC at 10
and 4.0663 fC at 100, but 4.0979 fC at 1,000, 0.78 % more. The excess, about 32 aC in
50 us, is about 0.6 pA more than was subtracted. At that rate the input is 0.1 nA, and
0.6 pA over a 2 ms frame is a quarter of a count, but the row as written still misses.
In the present circuit, with S2 split at M, a split of S's current by device puts the
excess on the junction of M2's own source, not on S2 (doc/notes/packet_rate_s_junction.rst).

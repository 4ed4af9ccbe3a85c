Packets that do not settle in the packet and dac benches
========================================================

What failed
-----------
With M2 of 64 um2 on its own well, the packet bench gave no figure at the fast and slow
corners: four consecutive packets (4.6123, 4.6065, 4.6110 fC, fast) did not settle
geometrically, and eight did not either (5.00484, 5.00600, 5.00676 fC, slow).

Cause
-----
Two slow nodes. At the end of each spill G2's edge lifted node M, which floats until SH
turns on, 0.6 V above W, and SH then dumped that charge into W. W rippled about 25 mV a
packet, and the follower's exponential law turned the ripple into a shift of W's mean
(7 mV over eight packets at the slow corner). VG recovers from each packet through the
DAC's output resistance (about 0.5 MOhm) and CVG (1.9 pF) with a 1 us time constant, so
consecutive packets keep drifting by up to 0.02 % a packet for about 100 cycles.

Fix
---
CM (5 fF, M to W) keeps M within 0.15 V of W, and CW (100 fF, W to VSS) holds W; the first
three packets then agree within 0.03 %. The benches take five packets, and a series
whose last two changes are below 0.1 % of its value is taken as settled at its last packet
(the VG drift is common to every code of a DAC sweep). Series that change faster must still
settle geometrically.

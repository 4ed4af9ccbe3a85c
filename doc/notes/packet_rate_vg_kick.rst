Packet charge following the packet rate through VG
==================================================

What failed
-----------
With M2 of 64 um2 on its own well, the packet_rate bench at the fast corner gave 5.0512 fC
at a gap of 1 cycle and 5.0144 fC at a gap of 10, 0.73 % against the 0.2 % row. VG, read
just before a spill, sat 2.7 mV lower at a gap of 1 than at a gap of 100.

Cause
-----
CK kicks S up by about 0.7 V when AB rises and down when it falls. M2's gate-to-source
capacitance (about 15 fF for 64 um2) couples each kick onto VG. The two kicks cancel over
a cycle, but VG recovers only through the DAC's 1 us time constant, so at one packet a
cycle VG spends the spill displaced and the displacement depends on the rate.

Fix
---
CC, 5 fF from A (the complement of AB) to VG, puts an equal and opposite kick on VG. With
the trim DAC in place (own runs, code 16), a gap of 1 against a gap of 20 then differs by
0.02 % at the fast corner and 0.18 % at the slow corner.

This fix is partial. A gap of 20 cycles is only about one VG time constant, so that
comparison understates the effect. Against VG at rest, a packet on every cycle leaves VG
2.06 mV high at the slow corner, code 31, and 2.60 mV high at the fast corner, code 0: a
fixed 5 fF over-cancels at the ends of the code range. The packet_rate bench at the fast
corner gives 1.12 to 1.14 %, with the charge 0.42 % lower at a gap of 1 than at a gap of 10.
CC of about 2.5 to 3 fF is the next step, checked at codes 0 and 31 at both corners
(doc/design_review.rst, F3).

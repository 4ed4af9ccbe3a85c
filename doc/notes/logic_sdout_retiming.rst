Chained channels lose a bit when SDOUT changes on the shift edge
================================================================

What failed
-----------

Channel A's SDOUT drives channel B's SDIN, and both shift on the falling edge of
their own CLKL. With SDOUT taken straight from STATE[13], it changes just after A's
falling edge. The two-channel bench ``tb/shift_chain_tb.sv`` (0.3 ns from A's
SDOUT to B's SDIN) was run on a copy of the counter with that SDOUT. With B's CLKL
0.6, 5, 12.5 or 20 ns late, B captured A's next bit instead of the current one, so
the first of A's bits was lost and a 0 came in at the end. A's 80 counts then read
as 81, a plausible count rather than a decoding error. With B's CLKL early or on
time, it passed. A slower clock does not help, because the race is between
two copies of the same edge.

Cause
-----

Launch and capture on the same clock edge leave a hold margin of only the
clock-to-output delay, less the skew between the two level shifters and the column
clock.

Fix
---

SDOUT is a flop on the rising edge of CLKL that takes STATE[13]. The neighbour
samples it half a period after it changes, so skew of either sign up to nearly half
a period (25 ns at 20 MHz) is tolerated. The MSB is on SDOUT from the rising edge
before the first shift edge, and the k-th falling edge with SHIFT high samples bit
14 - k of the state held before shifting. ``tests/test_counter_rtl.py`` runs the
chain with B's CLKL at 0, ±0.6, ±5, ±12.5 and ±20 ns and decodes both counts
(80 and 12,345) from B's SDOUT.

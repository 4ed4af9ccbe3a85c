Comparator dynamic current over budget
======================================

What failed
-----------
The first comparator drew 1.3 uA from VDD besides its 0.5 uA tail at the typical corner,
with DEC held low and the clock at 20 MHz, which is about 4.3 uW against the 3 uW of the
power budget.

Cause
-----
Every cycle the reset recharges the discharged latch output, both inner nodes of the
latch and the tail node, which the input pair also pulls up to about 2 V. The latch had
0.6 um input devices, a 1 um clocked tail and reset devices on the inner nodes.

Fix
---
Input pair and cross-coupled devices at the minimum width of 0.3 um, clocked tail at
0.5 um, and no reset devices on the inner nodes (they recharge through the cross-coupled
nMOS to a threshold below VDD, the same on both sides). The extra current fell to
0.96 uA (3.2 uW), still slightly over the budget line. With DEC toggling on every cycle
the comparator bench reads 2.24 uA in all at the typical corner, tail included.

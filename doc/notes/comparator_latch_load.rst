Comparator decisions stuck on one side
======================================

What failed
-----------
In the first comparator the NAND SR latch was driven straight from the two regenerative
latch outputs. With INT 2 mV either side of VREF (typical corner), DEC stayed high on
every cycle: the latch output OA fell on every rising edge, whatever the sign of the input.

Cause
-----
The SR latch loaded the two outputs unequally. The output whose NAND gate was about to
switch carried the Miller charge of that gate, and the load depended on the state that
DEC already held, so the latch resolved towards the old decision. The preamplifier gives
only about 1.5 times the input, so a few femtofarads of imbalance outweighed 6 mV.

Fix
---
Each latch output drives one minimum inverter, and the SR latch (now NOR) hangs on the
inverter outputs. Both latch outputs see the same gate load in either state. In the
scratch bench at the typical, slow and fast corners, DEC then followed INT on every edge
with 2 mV of overdrive.

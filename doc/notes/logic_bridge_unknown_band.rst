Counter counts twice per edge behind an adc_bridge with an unknown band
=======================================================================

What failed
-----------

With the d_cosim counter's input bridge set to ``in_low = 0.3 vddl`` and
``in_high = 0.7 vddl``, the deck ``tests/cases/lfsr_counter_cosim.sp`` counted 46
where 23 pulses had been given, and the shifted-out bits were garbled.

Cause
-----

adc_bridge gives an unknown level while its input lies between ``in_low`` and
``in_high``. Every CLKL edge therefore reaches Icarus as 1 to x to 0, and Verilog
treats both 1 to x and x to 0 as falling edges. The state advanced twice on each
counted edge, and shifted twice on each shift edge.

Fix
---

``spice/lfsr_counter_cosim.spice`` uses one threshold at half VDDL
(``in_low = in_high = 0.5 vddl``), so the bridge never gives an unknown level. The
deck then decodes 23 from STATE and from SDOUT at VDDL of 1.08, 1.2 and 1.32 V
(``tests/test_cosim.py``).

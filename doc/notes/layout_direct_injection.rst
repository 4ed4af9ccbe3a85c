Direct-injection layout, first DRC run
======================================

What failed
-----------
The first GDS from layout/direct_injection.py passed LVS and failed the kit's DRC on six
rules: NW.e1 (0.62 um of NWell round the n-tap inside ThickGateOx), TGO.a (0.27 um of
ThickGateOx beyond the p-tap's Activ), M1.d (the IN and VDD terminals were single
contact strips of 0.08 um²) and M2.d, M3.d, M4.d (the via stack's own pads are 0.058 um²).

Cause
-----
The kit's ntap1 draws only 0.24 um of NWell round its Activ, which is the thin-oxide
rule, and the PCell's source and drain strips and the via stack's pads are drawn at the
minimum width, below the minimum areas.

Fix
---
A larger NWell round MCU's n-tap, one ThickGateOx box over all the devices and taps,
Metal1 strips extended on IN and VDD, and 0.4 um pads on Metal2 to Metal4 at both via
stacks. The second run passed DRC, LVS and extraction.

Offset and power of the drawn comparator
========================================

What failed
-----------
The first extraction of layout/comparator.py passed DRC and LVS, but in the power bench DEC
stayed high on every cycle. A slow ramp of INT across VREF put the trip point of the
extracted comparator at +33 mV, against +1 mV for the same netlist with its wiring
capacitors removed. After the fixes below it is -14.8 mV (typical corner,
`signoff run signoff/comparator.toml`), and the power from VDD is 17.6 uW against 6.5 uW
for the schematic in the same bench. The channel's comparator bench, which steps INT 2 mV
either side of VREF, gets no DEC edge at the slow corner with the extracted netlist.

Cause
-----
Every net reaches the channel between the rows on its own Metal3 track, about 20 um long.
The latch nodes OA and OB and the preamplifier outputs PA and PB regenerate from a few
millivolts, and their neighbours differ: in the first order OB lay next to CLK (3.7 fF)
and OA next to PB (3.0 fF), so each clock edge and each latch swing kicked one side only.
PA and PB are held by diode loads at 0.25 uA and recover over tens of nanoseconds from a
kick of a few hundred millivolts. The wiring also adds about 10 fF to each of OA, OB,
SET, RESET, DEC and DECB, which the 0.3 um latch devices charge slowly, so the power
rises with the switched charge and with the crowbar current of the slow edges.

Fix
---
So far: node S moved onto a Metal2 bar under the latch, PA, INT, VREF and PB placed
together at the bottom of the channel, CLK between OA and OB, and empty tracks beside
PA, PB, OA and OB. The remaining -14.8 mV comes from the unequal lengths of the tracks
(PB and OB reach further right than PA and OA). Still to do: route PA, PB, OA, OB, DA and
DB locally on Metal1 and Metal2 inside a mirrored latch, so that the long tracks carry
only CLK, DEC, SET, RESET and the inputs.

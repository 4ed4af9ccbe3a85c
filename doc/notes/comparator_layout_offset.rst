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
First: node S moved onto a Metal2 bar under the latch, PA, INT, VREF and PB placed
together at the bottom of the channel, CLK between OA and OB, and empty tracks beside
PA, PB, OA and OB. That left -14.8 mV from the unequal lengths of the tracks.

Redraw (layout/comparator.py): the input pair (A B B A with dummies) sits at the tail's right
end; MC, then the latch and its SR logic sit beside it, the B half drawn as the mirror image
of the A half about one axis (the script builds it from the A half with A and B exchanged),
in the nMOS and the pMOS row alike. A channel track now holds several nets side by side, each
only as long as its own strips and gates (SET and RESET share one track, each on its half);
PA and PB are drawn to the same span; OA and OB mirror each other in x with empty tracks
around them and two empty tracks between PB and OA (with one, OA took 0.46 fF from PB and OB
nothing from PA, and the trip point was -2.9 mV); CLK runs on the top track.
Figures at typical, `signoff run signoff/comparator.toml` (DRC, LVS, pex, row pass): trip point
-0.9 mV (the ramp resolves 2 mV), wiring 53.5 fF (was 64.7), comparator_power 15.5 uW.

Still open
----------
Power: 15.5 uW against 6.5 uW for the schematic. The extracted netlist with no wiring
capacitors draws 5.8 uW; without the capacitors on OA, OB, SET and RESET only, 8.0 uW;
without those on DEC and DECB only, 12.3 uW. The Metal2 stubs of OA and OB, about 3 to 4 um
each across the channel, carry most of it: the latch and its inverters want their drains and
gates joined on Metal1 inside the rows rather than through the shared channel.
Offset at slow: with the comparator's layout key in signoff/channel.toml its bench (INT 2 mV
either side of VREF) gets no DEC edge at the slow corner; at 6 mV either side DEC comes 4.85 ns
after the clock. The key stays commented out until that holds.

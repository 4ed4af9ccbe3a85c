Switch gate wiring pumps VLOW
=============================

What failed
-----------
The second cut of the packet generator, extracted and run in the packet bench's deck for ten
packets (code 16, typical corner, 3.3 V, 27 C, trim DAC as schematic), gave packets of 6.32,
6.19, 6.00, 5.67, 5.00, 3.45, 1.66, 0.42 and 0.23 fC after the first: X was no longer filled
to VDD before the spill (3.09 V at the fifth window, 2.85 V at the sixth). The same deck
with the schematic netlist gave 4.825 fC from the third packet on. The signoff run of the
second cut refused the series as not settling geometrically at every point.

Cause
-----
S1, S2A, S2B and SH take their gates G1 and G2 from inverters that pull down to VLOW, so each
cycle VLOW takes back the whole charge of both gate nets, about 2 V times their capacitance.
The DAC's VLOW follower only pulls up; its sink MLS took 0.25 µA, 12.5 fC a cycle at a packet
every cycle. In the second cut the drivers MD1 to MD4 sat at the logic rows' left ends, and G1
and G2 ran 27 µm on neighbouring tracks to the switches, then 14 µm up to SH and S2B beside MF:
12.2 and 11.2 fF of wiring, 5.8 fF of it between the two. VLOW rose by 30 to 40 mV a cycle, the
switch gates no longer came low enough, and S1 stopped filling X. In a scratch waveform the
low level of G1 was 1.76 V against 1.26 V in the schematic.

Extracted wiring of the switch gates (signoff extraction, build/so_pg*/netlists):

===========================================================  ========  ========
Layout                                                       G1        G2
===========================================================  ========  ========
Second cut                                                   12.2 fF   11.2 fF
Drivers beside the switches, SH and S2B in a W-well island   4.9 fF    4.1 fF
  right of S1, tracks apart
As above, G1 and G2 tracks at the pMOS row, nMOS drivers     4.3 fF    3.9 fF
  4 µm left of the pMOS ones (third cut)
As above, with 0.9 µm of G1 beside X (drawn block)           4.6 fF    3.9 fF
Third cut, VLOW's track run between G1 and G2 to the island  5.9 fF    5.6 fF
  (not kept)
===========================================================  ========  ========

The last line was tried on the reading that a coupling to VLOW costs nothing; it does, since
G1's rising edge pushes the same charge into VLOW through it that its falling edge takes back.
With the drivers moved (4.9 and 4.1 fF) VLOW still rose by about 29 mV a cycle at the tenth
packet of a scratch run, 37 mV with VLOW's track between G1 and G2: about 0.12 µA, some 6 fC a
cycle, more than the sink. The schematic with its 0.5 fF estimates settled VLOW 15 mV above
its start, which puts its gate charge at about 4.5 fC a cycle (an estimate from the
follower's subthreshold slope, not a run).

Fix
---
The third cut of layout/packet_generator.py (above), and the trim DAC's VLOW sink MLS at
four times its width (20 µm / 4 µm in four fingers, about 1 µA from VBN). With it a ten-packet
scratch run of the third cut (G1 and G2 4.3 and 3.9 fF, C0 = 2.4 µm) holds VLOW at 1.2276 V
from the second packet on and the packets settle (5.2209 fC); the schematic with the same sink
gives VLOW 1.1858 V and 4.813 fC (4.825 fC with the 0.25 µA sink). The larger sink draws about 0.75 µA more
from VDD, about 2.5 µW at 3.3 V.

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

The first value was too large. A gap of 20 cycles is only about one VG time constant, so
that comparison understates the effect. Against VG at rest, a packet on every cycle left VG
2.06 mV high at the slow corner, code 31, and 2.60 mV high at the fast corner, code 0, and
the packet_rate bench at the fast corner gave 1.12 to 1.14 %, with the charge 0.42 % lower
at a gap of 1 than at a gap of 10.

CC is now 1.2 um square, about 2.4 fF. Own runs of the packet_rate bench's decks with CC of
1.15, 1.2 and 1.3 um put the null near 1.17 um at the fast corner. With 1.2 um:

========================  ===========  ===========  ===========  =========================
Corner                    Gap of 1     Gap of 10    Gap of 100   Run
========================  ===========  ===========  ===========  =========================
fast, 70 C                5.14489 fC   5.14604 fC   5.14971 fC   packet_rate bench
slow, 0 C                 5.02470 fC   5.02801 fC   5.02898 fC   own run of its decks
typical, 27 C             5.09710 fC   5.09934 fC   5.10036 fC   own run of its decks
========================  ===========  ===========  ===========  =========================

All come from the schematic with the bench's stand-in for the DAC. Its tap is a fixed
520 kOhm, not rppd, so the tap drop follows the reference current: 0.59 V at the fast
corner and 0.48 V at the slow corner, near codes 29 and 9 rather than mid-span. At the code
ends, with the tap set to the drop of code 0 at the fast corner and of code 31 at the slow
corner (own runs of the same decks), gaps of 1 and 10 cycles differ by 0.02 % and 0.06 %,
and VG with a packet on every cycle sits within 0.03 mV of rest. From a gap of 10 to a gap
of 100 the charge still rises by 0.07 % at the fast corner, which is the junction current
of M2's source (doc/notes/packet_rate_s_junction.rst).

The drawn S carries 2.2 fF of wiring to VG (doc/notes/packet_layout_charge.rst), which adds
to the coupling through M2. By hand scaling (0.7 V on S against the 3.6 V swing of A) the
extracted layout will want about 0.4 fF more CC; this is not simulated yet.

Drawn block
-----------
On the extracted packet generator (layout/packet_generator.py, CC drawn at 1.2 um) the same
bench gave 5.6518, 5.6597, 5.6662 and 5.6678 fC at gaps of 1, 2, 10 and 100 cycles, with VG
0.50 mV above rest at a gap of 1 and 0.06 mV at 10 (`signoff sim signoff/packet_generator.toml
packet_rate --corner fast`; the gap of 1,000 cycles had not finished when the run was read):
about 0.28 % from a gap of 1 to a gap of 100, so on the drawn block CC over-cancels again.
The smallest MIM capacitor (1.14 um, about 2.1 fF) would take back about an eighth of CC;
a smaller CC raises the slow corner's largest DAC step, which is 0.9964 % of its 1 % limit.
Not fixed; the row stands on signoff/pending.

The bench's stand-in for VLOW did not match the trim DAC: a source 2.25 V below VDD through
270 kOhm with 200 fF, where the DAC has its follower MLF from the string's foot, the 1 uA
sink MLS and CL (0.26 pF). In decks of the bench at the fast corner, 70 C, on the block
extracted at 6a0d060, VLOW sat 2.25 V below VDD in the stand-in and rose 149 mV with a
packet on every cycle; the DAC's own branch sits 2.09 V below VDD and rose 55 mV. The bench
now builds VLOW from the DAC's branch, device for device. The rate dependence from a gap of
1 to a gap of 10 cycles then splits as follows (packet at a gap of 1 and of 10 cycles,
uncorrected for leakage, which adds under 0.001 fC at these gaps):

=================================================  ===========  ===========  ========
VG and VLOW in the deck                            Gap 1 (fC)   Gap 10 (fC)  Change
=================================================  ===========  ===========  ========
stand-in as it was                                 5.6518       5.6674       0.28 %
DAC's VLOW branch                                  5.6573       5.6778       0.36 %
VLOW held by an ideal source                       5.6624       5.6805       0.32 %
VLOW and VG held by ideal sources                  5.6566       5.6691       0.22 %
as above, MFB doubled (180 nA into W)              5.7141       5.7296       0.27 %
=================================================  ===========  ===========  ========

So VG's rise and VLOW's rise account for about 0.14 % of the change, and most of it remains
with both held. A stronger follower on W makes it worse. What carries the rest was not
found; not fixed.

Redrawn block: VG, VLOW and W together
--------------------------------------
On the block with the phase logic redrawn (extracted at c5d55e4), decks of the bench at the
fast corner, 70 C, with 150 packets at a gap of 1 and 15 at a gap of 10 after the bench's
settling packets, were run by hand with ngspice and one node at a time held by an ideal
source at its level at rest or at a gap of 10 (VG 2.61447 V, VLOW 1.54676 V, W 3.048613 V).
Steady packet, uncorrected for leakage:

=======================================  ===========  ===========  ========
Held by an ideal source                  Gap 1 (fC)   Gap 10 (fC)  Change
=======================================  ===========  ===========  ========
nothing (the bench's deck)               5.6502       5.6698       0.35 %
VLOW                                     5.6458       5.6637       0.32 %
VG                                       5.6448       5.6604       0.28 %
W                                        5.6593       5.6748       0.27 %
VG, VLOW and W                           5.6427       5.6439       0.02 %
=======================================  ===========  ===========  ========

So the loss is carried by the three bias nodes together, none of them above 0.07 % alone,
and nothing else in the block: with all three held the packet moves by 0.02 %. The phase
logic's timing is not part of it: the spill began 28.86 ns after the rising edge at both
gaps (9 ps apart) and ended at the next rising edge. W is not static: at the end of the
spill it sat 11.6 mV above rest at a gap of 10 and 6.2 mV above at a gap of 1; each packet
kicks it through M2's source junction (S moves by about 0.7 V with CK) and through CM, and
the follower brings it back in about one cycle. X ended the spill 1.7 mV lower at a gap of
1 than at 10, though the packet was smaller, so the difference does not come through X's
end level alone. Ways to a fix that these runs point to, none of them tried: a larger CW,
or a capacitor that puts the opposite of S's kick on W as CC does for VG, together with CC
tuned for the drawn block and a larger CL for VLOW. Each changes the drawn block and moves
the DAC window, whose step at the slow corner is 0.9947 % of its 1 % row.

How much capacitance the fix would need was tried on the same decks by hand, with ideal
capacitors added in the deck (an exploration, not a design): from a gap of 1 to a gap of 10
the change was 0.267 % with 300 fF more on W (CW is about 130 fF), 0.273 % with 1 pF more
from VLOW to VDD (CL is about 0.26 pF), 0.195 % with both, and 0.166 % with 1 pF on W and
1 pF on VLOW. The row also takes the rise from a gap of 10 to 1,000 (about 0.08 % in the
sign-off runs), so capacitance alone on W and VLOW does not bring it under 0.2 %; VG's share
(CC for the drawn block) is needed as well.

On the trim DAC's schematic
---------------------------
The bench's stand-in (ideal resistors of 520 and 79 kOhm for the string, no tap switches, a
copy of P0) is gone. The bench now instantiates the trim DAC's schematic at code 16, its
five inputs driven through 1 kOhm from VDD or ground as in the packet bench, so VG, VBP and
VLOW come from the DAC, through its tap switches. Code 16 puts the tap at mid-span, where
the string's impedance at VG is highest. INT is held at the VREF that the DAC makes at the
run's corner (1.2668 V at the fast corner, 70 C) by a controlled source from VREF, with the
ammeter vpacket still in INT's path.

Run time
~~~~~~~~
Decks of the bench at the fast corner with 15 packets at a gap of 10 cycles (154 cycles),
run by hand side by side at reltol 1e-4: 84 s with the stand-in and 184 s with the DAC, at
the same number of time points (33,770 and 33,647), so the DAC takes about 55 % of every
time point. Found in the bench, without replacing the DAC:

- reltol 3e-4, as in the packet bench: the gap of 1 cycle took 297 s instead of 394 s
  (48,339 time points instead of 67,546) and the gap of 10 cycles 122 s instead of 184 s.
  The steady packet moved by 0.004 % at a gap of 1 and 0.007 % at a gap of 10, and the
  change from a gap of 1 to a gap of 10 read 0.395 % against 0.392 % at 1e-4.
- Two runs at a time, the gap of 1,000 cycles in one and the other four gaps one after
  another in the other, which ended 15.6 minutes into the sign-off run below.

Tried and not kept:

- Two packets at the gap of 1,000 cycles instead of three (2,004 cycles instead of
  3,004). A hand run of the bench's deck gave 5.16341, 5.17745 and 5.18055 fC
  (uncorrected) for the packets after gaps of 2, 1,000 and 1,000 cycles: the third still
  moves by 0.06 %, 0.22 times the step before it, so the extrapolation needs it.
- A maximum time step of 5 ns in place of the print step's 1 ns: at a gap of 100 cycles
  22 % fewer time points and 16 % less time, but the last packet moved from 5.06724 to
  5.08178 fC (0.29 %).
- ngspice's KLU solver: no operating point (gmin and source stepping failed).

The gap of 1,000 cycles (3,004 cycles, 400,225 time points, 133 a cycle) took 2,112 s by
hand beside one other deck, and 1,976 s in the run below.

Results
~~~~~~~
``signoff sim signoff/packet_generator.toml packet_rate --corner fast`` on the extracted
packet generator with the trim DAC's schematic: rate_pct 0.4977 % against at most 0.2 %,
in 33 min 0 s (48 min 21 s of CPU). Charges to five places from the same run's logs, read
with the bench's own functions (the run prints four):

======  ==========  ========================  ===========  ============
Gap     Packet      VG before the last        Into S       From a gap
(cyc.)  (fC)        packet, from rest (mV)    (pA)         of 1
======  ==========  ========================  ===========  ============
1       5.03478     +0.296                    0.721
2       5.04576     +0.172                    0.721        0.218 %
10      5.05356     +0.053                    0.722        0.373 %
100     5.05507     −0.040                    0.722        0.403 %
1,000   5.05984     −0.040                    0.737        0.498 %
======  ==========  ========================  ===========  ============

The DC current into INT (leak_pa) was 1.694 pA and INT sat at 1.2668 V. The charges are
lower than with the stand-in (5.6501 fC at a gap of 1) because its tap drop was that of
about code 29 and INT sat at 1.2 V. The change from a gap of 1 to a gap of 10 is 0.37 %,
against 0.35 % on the stand-in in the hand runs above, and from a gap of 100 to a gap of
1,000 the packet still rises by 0.09 % (0.09 % on the stand-in), so the figure is now set
at a gap of 1,000 cycles. The row stays unmet. The node-by-node runs above were made on the
stand-in and were not repeated on the DAC; the fix they point to (W and VLOW held stiffer,
CC for the drawn block) is still to be drawn.

On the present layout W's tap Metal1 ends 0.29 um below the VG bar (rule M1.e), which takes
0.085 fF off VG to W in the extraction (16.48 fF in all,
doc/notes/packet_layout_m1e.rst). The clean-clone CI run at 44b9dbd gave
5.03478 fC at a gap of 1 and 5.06024 fC at a gap of 1,000 (5.04586, 5.05358 and 5.05545 at
2, 10 and 100): 0.5057 %.

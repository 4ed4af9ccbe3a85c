DAC step and range not held together across corners
===================================================

What failed
-----------
The range row needs a mean step of at least 0.968 % of the mid-span packet, and the step
row needs the largest step at most 1.000 %. On the first build the mean step ran from
0.946 % at the fast corner to 1.002 % at the slow corner, so the fast corner missed
dac_range (14.66 %) and the slow corner missed dac_step (1.006 %).

Cause
-----
The step is C_X times IREF times one unit, a resistor ratio. The mid-span charge is C_X
times the mid-span tap drop plus an offset: VSG(P0) less VSG(M2) at the end of the spill,
the switch charge that S1 and S2 leave on X, and S2's drop at the end of the spill. Any
part of the offset that moves with process or temperature moves the step's share.

Attempts
--------
The spread of the mean step over the corners is given as ± about the centre. Each entry
comes from scratch runs of the trim DAC and the packet generator, codes 0 and 31, eight
packets a code, at the slow corner at 0 C, the fast corner at 70 C and the typical corner
at 0 and 70 C (schematics).

=====  ==========================================================  ===========================
No.    Change                                                      Spread of the mean step
=====  ==========================================================  ===========================
1      First build: P0 of 4 x 1 um fingers at 2.7 times M2's end   ±2.8 % (first build's dac
       density, S2 a single 1 um switch                            bench)
2      M2 of 64 um2 on its own well W, P0 of 35 units at e times   ±2.4 %; at 27 C alone
       M2's end density, S2 as a T-switch                          ±0.6 %, so temperature
                                                                   dominates
2a     as 2, S2 four times wider                                   ±3.0 %
2b     as 2, S2's gate low level taken from VG, not VDD            ±2.0 %
2c     as 2, M2, MF and P0 at L = 3 um                             ±2.2 %
3      as 2, with W held by 100 fF and M by 5 fF (CW, CM)          ±1.4 %
3a     as 3, P0 of 60, 80, 100 and 120 units                       ±1.05, 0.86, 0.69, 0.63 %
=====  ==========================================================  ===========================

The offset's code dependence sets the temperature term: M2 ends each spill at a current
that grows with the code (78 nA at code 0 and 91 nA at code 31 at 0 C, 96 and 115 nA at
70 C, typical corner), so VSG(M2) at the end of the spill grows with the code, and more so
when hot. A P0 below e times M2's end density gives the offset a negative temperature
coefficient that partly cancels it.

Fix
---
P0 is 100 units of M2's device (about 0.9 times M2's end density), W is held by CW and M
by CM, and the string's unit (38.05 um) and base (847.6 um) put the mean step at about
0.973 % at the fast corner and 0.99 % at the slow corner. The dac bench runs the 32 codes
in one ngspice session and prints the fitted offset and C_X. The drift from 27 C is about
-1 % at 70 C on the typical corner (packet bench), inside the 5 % row. The larger P0 also
needs its bias mirrors in more units, so the trim DAC's pMOS area is about 1,300 um2.

Drawn packet generator
----------------------
With the extracted packet generator (G1 drawn beside X, CC of 2.4 fF) the largest step at the
slow corner came out 1.0014 % against at most 1 % (dac bench, `signoff sim` at slow). The
string's unit went from 38.05 to 37.82 um (0.6 % less), which moves every step's share down by
about 0.5 %: largest step 0.9964 % slow, 0.9896 % typ, 0.9798 % fast; range 15.38 %, 15.23 % and
15.02 % (dac bench at each corner, `--samples 0`, extracted packet generator, trim DAC as
schematic). The fast corner's range is then 0.02 % above its limit, the window's least margin.

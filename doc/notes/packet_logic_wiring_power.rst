Phase logic wiring and the power row
====================================

What failed
-----------
The power bench with the packet generator, input stage and comparator extracted gave
33.99 uW at the typical corner against the specification's 30 uW (VDD 28.08 uW, VDDL
5.91 uW). The last run before the packet generator was drawn gave 23.59 uW.

Cause
-----
The drawn phase logic carried about 80 fF of full-swing wiring. Its nMOS and pMOS stood in
two rows 8 um apart, every terminal reached a Metal3 track across that channel on a Metal2
stub, and the tracks ran the width of the block: AB from x = 7.9 to 56.3 um to reach CK, A
from CC on the far left to the drivers, B across the 21 um of MFB that stood between the
logic and MD1 to MD4. Wiring per net in the extracted netlist (sum of its Cw elements):

=====  =======  =====  =======  =====  =======
Net    fF       Net    fF       Net    fF
=====  =======  =====  =======  =====  =======
AB     18.7     B      10.9     A2     2.7
BB     13.8     P      10.2     CLK    5.0
A      13.1     DECB   9.9      DEC    2.6
=====  =======  =====  =======  =====  =======

A scratch run of the dac bench's deck at typ, 27 C, code 0, with a packet on every cycle
(20 MHz), drew 8.83 uA into the packet generator's VDD pin; with every extracted wiring
capacitor on a logic net deleted it drew 2.71 uA. That is about 306 fC a packet, or about
8 uW at 40 nA (8 M packets a second).

Fix
---
The phase logic is redrawn in layout/packet_generator.py. Its devices stand in columns, each
an nMOS under a pMOS on one gate poly, with the nMOS row 0.62 um clear of the VDD well, so
that outputs and neighbouring strips join on Metal1 in the gap between the rows. Only DECB,
BB and AB (above the pMOS row, Metal3) and CLK (in the gap, Metal2) run tracks, of 5 to
11 um. MA6 and MB4 (L = 4 um) stand on end below their columns, and AB leaves for CK down
MB4's gate poly on a track at the bottom of the block. The inverter that makes A stands next
to MD2 and reaches its gate on Metal1, the one that makes B sits at the end of the logic
above B's track, and CC moved from the far left to below C0, at the end of A's track. MFB
moved to the left end of the pMOS row. The block keeps its outline (59.98 x 37.20 um).

Extracted wiring (`signoff run signoff/packet_generator.toml --only drc,lvs,pex`, DRC clean,
LVS matched):

===============================  ===========  ===========
Net                              Before       After
===============================  ===========  ===========
AB                               18.69 fF     10.54 fF
BB                               13.78 fF     3.88 fF
A                                13.11 fF     5.63 fF
B                                10.85 fF     4.52 fF
P                                10.20 fF     1.37 fF
DECB                             9.94 fF      2.88 fF
A2, A1, B1, N1                   3.16 fF      1.08 fF
Sum of the ten logic nets        79.73 fF     29.90 fF
CLK, DEC                         7.61 fF      2.33 fF
G1, G2                           4.60, 3.91   4.60, 3.96
===============================  ===========  ===========

The same scratch run on the new extracted block draws 5.22 uA (was 8.83 uA).

Step share
----------
With less load the phase logic is faster. At typ the spill (S2 closed) started 2.7 ns
earlier and ended 0.9 ns earlier, and the gap from S1 opening to S2 closing fell from
4.1 to 2.1 ns (2.2 ns at the fast corner). The packet rose by about 0.15 fC at every code,
an offset of about +12 mV, and the dac bench on the extracted block missed dac_range. The
old netlist with its logic wiring deleted showed most of the same rise (4.694 against
4.578 fC at code 0 in the scratch run above), so it follows the logic's speed, not the new
geometry. G1's Metal3 beside X (G1_BESIDE_X, doc/notes/packet_layout_step_share.rst) is
therefore shortened from 0.90 to 0.62 um, widened away from X to the least Metal3 area, and
G1 to X falls from 0.236 to 0.172 fF. Nothing else in the switch region moved.

`signoff sim signoff/channel.toml dac --corner typ,slow,fast --samples 0` (extracted
packet generator, trim DAC as schematic):

===================  ===========  ===========  ===========  ===========
Run                  Corner       range_pct    step_pct     offset_mv
===================  ===========  ===========  ===========  ===========
Before (6a0d060)     typ          15.23        0.9896       -6.11
                     slow         15.38        0.9964       -11.44
                     fast         15.02        0.9798       0.95
New logic, G1 0.90   typ          14.88        0.9663       5.91
                     slow         15.01        0.9789       1.01
                     fast         14.68        0.9525       12.93
New logic, G1 0.62   typ          15.24        0.9888       -6.68
                     slow         15.37        0.9978       -11.19
                     fast         15.04        0.9770       0.24
===================  ===========  ===========  ===========  ===========

C_X is 10.55, 11.37 and 9.67 fF at typ, slow and fast, as before. The window is as narrow
as it was, with the range at 15.04 % against at least 15 % at fast and the step at
0.9978 % against at most 1 % at slow.

Other runs on the new block
---------------------------
- Power: `signoff sim signoff/channel.toml power -j 1` (packet generator, input stage and
  comparator extracted) gives 29.24 uW at typ, of which VDDL is 5.92 uW, against 33.99 uW
  before. The power row is met, with 0.76 uW to spare.
- dac_step_mismatch: the same dac command without `--samples 0` gives a largest step of
  0.9922 % over the 10 samples at typ (0.9973 % before). The run was stopped when it
  reached its samples at slow and fast, which have no figure.
- The switch_overlap fault, planted by `signoff run signoff/channel.toml --only faults`,
  still fails dac_range on the extracted block: 14.63 % at slow, 14.42 % at typ and 14.22 %
  at fast. The clean run that the same check starts afterwards was stopped, so the check
  itself has no verdict here.
- Not run on the new block: the packet, packet_rate, leakage, channel and noise benches.
  The faster logic moves the edges of A and AB, which CC and CK turn into kicks on VG and
  S, so the packet_rate figure may move.

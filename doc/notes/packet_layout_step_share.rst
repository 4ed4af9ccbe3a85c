DAC step share of the drawn packet generator
============================================

What failed
-----------
With the third cut keyed into the channel (C0 = 2.37 µm, no G1 beside X), the dac bench
missed dac_step at two corners (`signoff sim signoff/channel.toml dac --corner C`,
extracted packet generator, trim DAC as schematic):

======  ===========  ==========  ==========  ==========
Corner  range_pct    step_pct    c_x_ff      offset_mv
======  ===========  ==========  ==========  ==========
fast    16.20 %      1.0547 %    9.48        −34.5
slow    16.59 %      1.0766 %    11.17       −46.1
======  ===========  ==========  ==========  ==========

Before layout the same bench gave 15.08 % and 0.977 % at fast, 15.30 % and 0.997 % at slow
(schematic with estimated loads): the mean step's share of the mid-span packet rose by
about 7 %.

Cause
-----
The step is C_X times IREF times one unit of the string, the mid-span packet C_X times the
mid-span tap drop plus an offset, so a charge in the packet that does not grow with the code
moves the share. The drawn wiring couples G2 to X (0.13 fF) and to M (0.13 fF). When S2
closes, G2 falls by VDD − VLOW and takes about 0.43 fC a packet from X and M; when S2 opens
the charge comes back to nodes that are then cut off. Scratch runs of the packet deck at
the fast corner, codes 0 and 31, six packets, extracted netlist edited:

=================================================  =======  =======  ==========
Netlist                                            Code 0   Code 31  Mean step
=================================================  =======  =======  ==========
Third cut as extracted                             3.852    5.341    1.046 %
G2's wiring to X and M removed                     4.280    5.765    0.954 %
G1 to X raised from 0.035 to 0.30 fF               4.385    5.923    0.963 %
=================================================  =======  =======  ==========

G1 rises when S1 opens, after X is full and before S2 closes, so a coupling from G1 to X
gives X the charge back (0.53 to 0.58 fC for the 0.265 fF added).

Fix
---
G1 runs on Metal3 beside X's run to C0, 0.21 µm from it, from S1's gate back for
G1_BESIDE_X of layout/packet_generator.py; it also shields X from part of G2's gate stub.
Its length was set by the dac bench on the extracted block (`signoff sim signoff/channel.toml
dac --corner C --samples 0`, trim DAC as schematic):

============  =========  ===========  ===========  ===========  ===========  ===========  ===========
G1 beside X   G1 to X    fast range   fast step    typ range    typ step     slow range   slow step
============  =========  ===========  ===========  ===========  ===========  ===========  ===========
none          0.035 fF   16.20 %      1.0547 %     not run      not run      16.59 %      1.0766 %
1.035 µm      0.267 fF   14.84 %      0.9662 %     15.04 %      0.9781 %     15.21 %      0.9871 %
0.91 µm       0.238 fF   14.997 %     0.9782 %     15.21 %      0.9887 %     15.37 %      0.9982 %
0.90 µm       0.236 fF   15.009 %     0.9786 %     15.22 %      0.9926 %     15.38 %      0.9970 %
============  =========  ===========  ===========  ===========  ===========  ===========  ===========

The G1-to-X figures are the extracted coupling capacitors; G2 to X fell from 0.130 to about
0.09 fF with the Metal3 beside it. The drawn block kept 0.90 µm until its phase logic was
redrawn with less wiring, and keeps 0.62 µm since (doc/notes/packet_logic_wiring_power.rst).
The window is as narrow as it was before layout (15.08 % and 0.997 % then): the mean step's
share still runs about 2.5 % higher at the slow corner (0 C) than at the fast one (70 C),
and the rows together leave about 3.3 %, less the largest step's excess over the mean (0.6
to 0.9 %). The step's temperature term (doc/notes/trim_step_spread.rst) is what would widen
it.

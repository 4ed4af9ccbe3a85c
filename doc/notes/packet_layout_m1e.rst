Packet generator: Metal1 beside the VG bar (M1.e)
=================================================

What failed
-----------
The Metal1 on W's tap beside MF, 1.13 µm wide, ran up to the top of MF's Activ, 0.185 µm
below the 0.31 µm VG bar, over 1.13 µm at (26.385, 21.922). M1.e asks for 0.22 µm where one
line is wider than 0.3 µm and the run is longer than 1.0 µm. The kit's KLayout deck, run by
``signoff run signoff/packet_generator.toml`` and by ``run_drc.py`` without the density rules
(deep and flat), reported nothing.

Cause
-----
The deck checks M1.e as a separation between Metal1 and its wide part. In a test layout drawn
here it flagged 0.185 µm between a 1.13 µm block and a 0.16 µm line, and not between the same
block and a 0.31 µm line: where both lines are wide, the pair is not reported.

Fix
---
The tap's Metal1 ends 0.07 µm above its top contact, 0.29 µm below the bar
(``layout/packet_generator.py``). A KLayout space check run by hand, not part of CI, finds no
two Metal1 edges closer than 0.22 µm, and no two Metal2 to Metal5 edges closer than 0.24 µm,
over a run of more than 1 µm in any of the three drawn blocks.

The extraction has 0.085 fF less from VG to W (16.48 fF in all). In the clean-clone CI run at
44b9dbd packet_rate reads 0.5057 % (0.4977 % before), dac_step 0.9948 % at slow (0.9946 %),
packet_charge as before.

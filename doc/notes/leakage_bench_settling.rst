Leakage bench measured the detector node settling
=================================================

What failed
-----------
The leakage bench read 37.8 pA at the fast corner against 10 pA. Its operating point had
failed (gmin and source stepping both failed) and ngspice had gone on from a transient
operating point, with IN at 0.41 V instead of its DC level. IN then charged the
detector's 100 fF through M1 in weak inversion, at C·n·UT/t, for the whole window: IN
rose 33.6 mV in 100 us, so 33.6 pA of the figure left INT through M1 and was settling,
not leakage. This current falls only as 1/t (4 pA after 1 ms), so no longer hold cures it.
The run also took 15 CPU-minutes.

Cause
-----
The measures written with ``par()`` expressions (INT above VREF, the clamp current) are
behavioural sources in ngspice, and they are part of the operating-point solve. With them
the DC solution failed at the fast corner. Without them the same deck converged by gmin
stepping, with IN at 0.64 V and INT's slope a tenth of what it was.

Fix
---
* Every measure is a plain ``find`` or ``avg`` and the arithmetic is in ``param``, so the
  operating point converges at every corner and IN starts at its DC level. The bench
  prints ``in_drift_mv_per_ms`` beside ``int_drift_mv_per_ms`` to show it (below
  0.003 mV/ms at all three corners).
* The charge collected on S is added (review case C1). S's capacitance comes from a
  0.5 fC step injected in 10 ns, because a slow test current is bent by whatever S draws
  near its level. The first cut of that step had 1 ns ramps on a 10 ns flat top, so it put
  in 0.55 fC and read C_S 10 % low. The stand-in test in tests/test_leakage_measures.py
  caught it.
* The four clock cycles that clear DEC come right after the operating point, while the
  time step is still small, so the run needs a 5 ns print step instead of 1 ns. The
  window is 50 us (INT moves 4.5 mV at the 10 pA limit). A run is about 40 CPU-seconds.

Tried and dropped: no shunt, and a 1 POhm shunt. Both converged at some corners only
(no shunt failed at fast, 1 POhm at slow), so the 10 TOhm shunt stays. It sits on inner
device nodes too, and draws 0.24 pA from INT and its clamp sense node, about 1.5 pA at
the typical corner in all. At the fast corner it also takes most of S2's off-current off
node S: a scratch copy without the shunt, which converged there, put 1.22 pA on S and
0.08 pA out of INT (1.14 pA in all, against 0.99 pA with the shunt).

Results
-------
``signoff sim signoff/channel.toml leakage --corner C``, with direct_injection extracted
from its layout and the other blocks on their schematics:

.. list-table::
   :header-rows: 1

   * - Corner
     - Into INT (pA)
     - Onto S (pA)
     - leak_pa
     - IN drift (mV/ms)
   * - fast, 70 C
     - −1.15
     - 0.16
     - 0.99
     - −0.0003
   * - typ, 27 C
     - −1.51
     - −0.02
     - 1.52
     - −0.0004
   * - slow, 0 C
     - −10.97
     - 10.67
     - 0.29
     - −0.003

At the slow corner S sits at 0.64 V after the kick, 0.58 V below INT, and M2's drain
junction to its well (the well is on S) is forward biased, so 11 pA flows from INT onto S.
The charge comes back to INT with the next packet, so the sum is small, but the junction
should not conduct. M2's well on its own follower node W, as planned, takes the well off S
and ends it; this is the packet generator's.

Current on INT by device
------------------------
A scratch copy of the fast deck (schematics, no shunt, converged operating point) with a
0 V source in series with every device terminal on INT, averaged from 20 to 70 us.
Positive is current out of INT.

.. list-table::
   :header-rows: 1

   * - Terminal
     - pA
   * - M1 drain
     - 0.002
   * - MCU source
     - 0.106
   * - MCU well (on INT)
     - 0.010
   * - MCL source
     - −0.006
   * - comparator input gate
     - −0.004
   * - M2 drain (packet generator)
     - −0.042
   * - S2 into S (packet generator)
     - 1.27 onto S

No terminal of the input stage draws more than 0.11 pA, so nothing in direct_injection
was changed for leakage. S2's off-current is the one term above 1 pA, and the T-switch in
the packet generator addresses it. Junction leakage of the n-well of MCU to the substrate
is in no model (the kit's MOS model has no well diode and extraction adds none).

The shunt's current in the figure
---------------------------------

What failed
~~~~~~~~~~~
The figure held the 10 TOhm shunt's current. With INT at about 1.28 V the shunts on INT's
nodes, inner device nodes included, drew about 1.2 pA, so INT read −1.21 pA at the typical
and slow corners, where the devices leak femtoamperes, and +0.32 pA at the fast corner,
70 C, where the devices put about 1.5 pA into INT. leak_pa read 0.50 pA at the fast corner
(``signoff sim`` before this change) and 1.64 pA at the typical one (the sum of the
10 TOhm readings below), though off-currents rise twenty to thirty times at 70 C.

Cause
~~~~~
ngspice's rshunt puts the resistor from every node to ground, and the bench cannot go
without it (above). The current it draws is V/R summed over every node that INT or S
reaches, which the deck cannot list: the extracted and the kit's device models have inner
nodes of their own.

Fix
~~~
The deck runs the same transient twice, at 10 and at 5 TOhm (``foreach`` in its control
block), and takes each current to no shunt as twice its value at 10 TOhm less its value at
5 TOhm: every shunt current doubles and the devices' currents stay. The bench prints INT's
and S's parts with their signs (``int_pa``, ``s_pa``), the readings at 10 TOhm beside them
(``int_pa_shunted``, ``s_pa_shunted``), and the clamp margin taken the same way. The row's
figure stays ``leak_pa``, the magnitude of the sum.

The operating point at 5 TOhm latched DEC high at the fast corner: the first clock cycles
spilled and left S at 1.62 V instead of 2.43 V, so S's junctions were at another bias in
the two runs and ``s_pa`` came out −0.25 pA. DEC now starts low by ``.ic``, as the four
clock cycles leave it, and the bench prints ``s_shift_mv``, S's level at 20 us in the
second run less the first (−0.38 to −0.55 mV at the three corners).

The stand-in tests in tests/test_leakage_measures.py put S at 1.5 V and check that the
shunts' 0.24 pA on INT and 0.15 pA on S are taken out, with either sign of the sum.

How straight the line is: a copy of the fast deck run at 10, 5 and 2.5 TOhm by hand gave
INT 0.3249, −0.9143 and −3.3941 pA, S 0.1774, −0.3012 and −1.3018 pA and the clamp
294.20, 295.62 and 298.47 pA. INT's two slopes agree within 0.06 % and the two-point and
three-point values of INT's part within 0.002 pA; S's level moves by 1.7 mV between 10 and
2.5 TOhm, which bends its line, and a quadratic through the three runs gives S's part as
0.641 pA against 0.656 pA from the bench's two runs, 0.015 pA apart.

Results
~~~~~~~
``signoff sim signoff/channel.toml leakage --corner C``, input stage, comparator and packet
generator extracted, trim DAC schematic; currents in pA, positive into INT or onto S:

=============  ===========  ========  ==========  =======  =======  ================  ========
Corner         INT at       INT       S at        S        leak_pa  clamp_margin_pa   Wall
               10 TOhm                10 TOhm
=============  ===========  ========  ==========  =======  =======  ================  ========
fast, 70 C     0.325        1.564     0.177       0.656    2.220    292.78            2 min 51 s
typ, 27 C      −1.208       0.018     −0.430      −0.000   0.018    16.17             2 min 29 s
slow, 0 C      −1.211       −0.005    −0.358      −0.000   0.005    0.89              3 min 17 s
=============  ===========  ========  ==========  =======  =======  ================  ========

The fast figure is now the largest, as the off-currents say it should be. The dark clamp
margin at the slow corner is 0.89 pA where the shunt made it 2.27 pA: the shunt had
counted as current drawn from INT. A run takes twice as long as before (1 min 23 s at
the fast corner with one transient).

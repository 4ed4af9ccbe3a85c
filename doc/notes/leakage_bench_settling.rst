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

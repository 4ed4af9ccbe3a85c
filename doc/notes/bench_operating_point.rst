Channel and leakage benches stopped at the operating point
==========================================================

What failed
-----------
The channel bench at the slow corner and at the fast corner at 0 C, and the leakage bench
at the typical and fast corners, stopped before the transient: gmin stepping, source
stepping and the transient operating point all failed ("The operating point could not be
simulated successfully"). The channel bench at the typical corner and the packet bench,
whose INT is held by a source, ran.

Cause
-----
While a spill phase is open (DEC high and CLK low in DC), S1 is off and M2 is in weak
inversion, so X and S are tied to the rest of the circuit only by capacitors and
femtoampere leakage, and the latches of the comparator and the phase logic have more than
one DC solution. An operating point with 10 TOhm from every node to ground put X at 23 mV
and S at 263 mV.

Fix
---
The three decks that simulate the whole loop set ``.option rshunt=1e13``. 10 TOhm draws
0.12 pA from INT at 1.2 V, which the leakage figure includes and which moves the 200-cycle
count by about 1e-4 of a packet. Tried first and dropped: 100 TOhm (still failed at the
fast corner at 0 C), node sets on INT, IN and VREF (converged at some corners only), and a
supply ramp from zero with no operating point (VREF took more than 3 us to come up, which
would have doubled the settling part of every channel run).

Channel bench at typ, 70 C on the redrawn packet generator
-----------------------------------------------------------
In the clean-clone CI run at 72dcd10, with the packet generator's phase logic redrawn, the
channel bench found no operating point at typ, 70 C: dynamic and true gmin stepping and
source stepping failed, and the transient's operating point stopped with 'timestep too
small'. The deck started only INT and IN by ``.ic``, where the power bench also starts W and M
near their working level. With the power bench's initial conditions for W and M added, the
same deck (ngspice run by hand in a copy of the run folder, 0.3 us) found its operating point
by dynamic gmin stepping, and the channel bench now starts W and M the same way. The whole
13.7 us run of that deck with the fix gave a count of 82 and a settling time of 1.362 us. No
whole CI run has had the fix yet.

Channel bench at slow, 70 C with W and M started near their level
-------------------------------------------------------------------
The clean-clone CI run at c5d55e4, with W and M started by ``.ic``, found no operating point
at slow, 70 C: ngspice printed 'Transient solution failed' with every node at nan, so the
settling measure failed and count_corners had no figure there. ``signoff sim`` of the bench
at that corner failed the same way. On copies of the seven channel decks, run up to 20 ns by
hand: with W and M by ``.nodeset`` in place of ``.ic``, six found their operating point and
fast, 0 C did not; ``itl1=500`` with more gmin and source steps failed at all three corners
tried; no initial conditions at all failed at slow, 70 C and fast, 0 C. With 1 TOhm from
every node in place of 10 TOhm, and the same ``.ic``, all seven found their operating point
by dynamic gmin stepping, so the channel deck now sets ``rshunt=1e12``. It draws at most
1.2 pA from INT at 1.2 V, 0.003 % of the 40 nA photocurrent. The bench also fails now when
ngspice falls back to a transient operating point, as the packet bench does, so a run that
starts from a guessed state is never counted. ``signoff sim`` of the channel bench at all
seven runs then gave counts of 79 to 82.

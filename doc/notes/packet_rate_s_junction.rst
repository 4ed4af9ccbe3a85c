Junction current of M2's source in long packet gaps
===================================================

What failed
-----------
With CC cut to 2.4 fF (doc/notes/packet_rate_vg_kick.rst), the packet charge at gaps of
1, 2, 10 and 100 cycles agrees within 0.09 % at the fast corner and 70 C, but a gap of
1,000 cycles still carries 0.6 % more: 5.1449 fC at a gap of 1 and 5.1808 fC at 1,000, a
rate figure of 0.70 % (packet_rate bench, schematic). The charge grows with the gap at
about 0.69 pA beyond the DC current that the bench takes out.

Cause
-----
The current comes from the junction of M2's own source. Between packets CK holds S about
0.7 V below W, so the p+ source of M2 is reverse biased in its well and conducts from W
into S. S keeps that charge, and the next spill delivers it to INT. S's current was split
by device at its level in the gap (S 2.342 V, W and M 3.048 V, from a transient 25 to
49 us into a gap of 1,000 cycles; fast, 70 C, own runs):

=================================  ============
Path into S                        Current
=================================  ============
M2, source junction                0.689 pA
M2, gate-edge part of that         0.675 pA
S2B (off, junction and GIDL)       0.005 pA
M2, channel (out of S)             0.005 pA
=================================  ============

0.69 pA over 900 cycles (45 us) is 31 aC, which is the whole step from a gap of 100 to a
gap of 1,000 cycles (5.1546 to 5.1857 fC with CC of 2.7 fF, own runs of the bench's decks).
The gate-edge part scales with M2's width (32 um) and grows about linearly with the
reverse bias: 0.08 pA at 0.05 V, 0.43 pA at 0.40 V, 0.52 pA at 0.50 V and 0.69 pA at
0.71 V. Earlier notes put this current on S2's off-current (doc/notes/packet_s2_leakage.rst);
since S2 was split at M, S2B carries less than 1 % of it.

The bench subtracts the generator's current into INT at the start of the run
(leak_pa, 2.17 pA here, mostly M2's drain junction and GIDL). For that operating point
the deck's initial condition holds S at VDD − 1.2 V, so the current into S goes into the
hold and is not part of leak_pa. The junction flows whenever S is kicked down, so at any
packet rate it is a DC current into INT of about 0.7 pA, inside the 10 pA leakage row, but
the bench counts it as a change of the packet.

Attempts
--------
A shallower kick (CK 1.2 um, about 2.4 fF, with CC 1.3 um; own runs of the bench's decks)
cut the step from a gap of 100 to a gap of 1,000 cycles from 0.60 % to 0.42 %. The
smaller kick on S then needs less CC (about 1.6 fF by scaling), below the smallest MIM
capacitor (1.14 um, 2.1 fF), so the gap of 1 came out 0.23 % below a gap of 100. It was
not taken. Meeting 0.2 % this way needs the junction below about 0.25 pA, a reverse bias
of about 0.25 V, at which M2 conducts about 24 pA from S and the spill start droops
(doc/notes/packet_rate_droop.rst).

Open
----
Not fixed. No change of CK or CC removes the junction, because M2's body must stay on W
(its gate-to-bulk capacitance would carry a kick of the well onto VG). Two ways remain.
A narrower M2 of the same area has less gate edge: 16/4 um gives 0.35 pA at the same
levels (own DC run), still about 0.3 %, and 0.2 % needs M2 no wider than about 10 um, with
MF, P0 and the bias mirrors redrawn to the new unit and the DAC window rechecked. A first
look with M2 and MF of 8/8 um (own runs of the bench's decks with the stand-in's P0 at the
same unit, untrimmed, Q0 4.06 fC) cut the step from a gap of 100 to a gap of 1,000 cycles
to 0.20 %, but the packets at long gaps settled slowly (ratio 0.47 a packet), and VG sat
1.4 mV low at a gap of 1 (0.21 % more charge than at a gap of 10), so CC would have to
grow to about 4 fF. Or the
bench's DC reading includes the current into S at its gap level, since the junction flows
at every packet rate.

Fix
---
The junction is leakage into INT, not a change of the packet: it flows whenever S is kicked
down, at every packet rate, and the integration_leakage row holds it (the leakage bench adds
the current into S to INT's). The packet_rate bench now reads it as it reads the current into
INT: for each gap an operating-point run holds S at its level before the last window (a
source on S in place of the initial condition) and prints that source's current, s_gapN_pa,
and the bench takes the sum of both DC currents out of every window. The circuit is
unchanged.

``signoff sim signoff/channel.toml packet_rate --corner fast`` (schematic): current into S
0.682 to 0.690 pA at the five gaps, into INT 2.171 pA; packet charge 5.1449, 5.1449, 5.1457,
5.1463 and 5.1466 fC at gaps of 1, 2, 10, 100 and 1,000 cycles; rate_pct 0.034 % against
0.2 %.

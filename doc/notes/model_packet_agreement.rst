Model packet 1.6 to 1.8 % above the transistors
===============================================

What failed
-----------
The first channel model put the packet at the trim code 1.84 % above the packet bench's
transient at the typical corner (5.0352 against 4.9442 fC at code 7), against the 1 % of
model_agreement. The model takes Q0 = C_X (VDD − V_X,end) + q_switch, with V_X,end where the
spill leaves X on M2's DC characteristic.

Cause
-----
The model's spill ended at too low a current: 79 nA at code 16 where a transient spill of
the same block ends at 101 nA (the noise bench's spill deck, typ, INT at VREF), so X ended
about 5 mV low. Two things hold M2 on longer in the loop than its DC curve says:

- M2's gate VG and well W are not still during a spill. A transient of the island alone,
  discharged from 2 µA through M2 with the clock stopped (typ, code 16, own deck), took W
  down 14 mV and VG down 3.7 mV while S fell 100 mV. Both lower M2's threshold as S falls.
- They also start each spill away from their DC levels. In the switch run W stood 9.5 mV
  above its DC level and VG 1.4 mV below it when S2 closed, left there by the kicks of S
  through CK on every cycle.

Both are the same movements of W and VG that carry the packet_rate row
(doc/notes/packet_rate_vg_kick.rst).

Fix
---
The spill's equations now take M2 on its DC curve with its source level shifted by the gate's
and the well's departures: their levels when S2 closes, read in the switch run, and their
following of S through the spill, from a 10 MHz small-signal run of the held spill (W follows
by 0.065 and VG by 0.014 at typ) with M2's body factor from a 10 mV step of W at DC (0.34).
The packet bench's transient is the comparison, and none of these terms is read from it.

Attempts, each run of the model bench by hand at typ, 27 C, on the extracted packet generator:

=====  ===================================================================  ===============  ==========
Try    Model of the end of the spill                                        Transient INT    Error
=====  ===================================================================  ===============  ==========
1      one node, C n UT / t with the island's capacitance at 1 MHz at X      1.2 V            X 13 mV low
       (41 fF, W free)                                                                       at code 16
2      X, M and S with S2A and S2B from the DC sweep, S's capacitance        1.2 V            1.84 %
       against M2's current at 10 MHz, W free                                                at code 7
3      as 2, the capacitance probed at 3 MHz with W held                    1.2 V            1.59 %
                                                                                             at code 7
4      as 3, with VG and W started and moved as above                       VREF             0.41 %
                                                                                             at code 8
=====  ===================================================================  ===============  ==========

The first try was a node comparison only (the model's X at the end of the spill against a
transient spill at code 16, 2.775 against 2.788 V); the others compare the whole packet.
With the fourth, the clean-clone CI run at 194036e gave 0.31 to 0.43 % at the row's three
points (0.43 % at typ, code 8), and the run at 33d8d86, with six cycles in the switch run,
0.36 to 0.45 % there and 0.23 to 0.53 % at the other temperature points the bench ran.

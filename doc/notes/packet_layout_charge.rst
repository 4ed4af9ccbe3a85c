Packet charge of the drawn packet generator
===========================================

What failed
-----------
layout/packet_generator.py passed DRC, LVS and extraction in a first configuration of kind
analog (the schematic then had no CC and no estimated loads), but its packet_charge row got
no figure, so that configuration is not kept yet. In the first
trim step (code 16, 3.3 V, 27 C, typical) the extracted block gives packets of 6.56, 6.51
and 6.48 fC, which the packet bench refuses as not settling geometrically (ratio 0.63
against at most 0.5). The same deck with the schematic netlist, estimated loads removed,
gives 4.78, 4.73 and 4.73 fC (hand run of the signoff deck with ngspice, typical corner).
The trim DAC spans about +-15 %, so the 39 % step cannot be trimmed out.

Cause (partly found)
--------------------
Extracted wiring capacitance, summed from build/signoff/packet_generator/netlists:

| Node | Schematic estimate | Extracted | Largest parts |
|---|---|---|---|
| S | 2 fF | 6.4 fF | 2.2 fF to VG, 1.5 fF to VSS, 0.8 fF each to VDD, W and INT |
| X | 0.5 fF | 2.0 fF | 0.9 fF to VDD, 0.8 fF to VSS |
| W | 30 fF to VSS | 1.1 fF to VSS, 15.9 fF to VG | the poly gate bar between MF and M2 |

S runs on a Metal2 bar across M2's gates and out 5 um to CK's via stack; X runs 5 um on
Metal3 to C0's via stack, whose Metal5 pad sits beside C0's lower plate (VDD). The
extraction draws no junction between the W well and the substrate. Adding 30 fF from W
to VSS in the extracted netlist left the packets at 6.57 to 6.49 fC, so W's load is not
the cause; S and X are the candidates, not yet separated by a run each.

Fix (open)
----------
Bring C0 and CK over the switches (they need not clear the devices, only CVG), take S off
the Metal2 bar over M2's gates (S strips joined on Metal1 at the Activ's edge away from the
gate bar), add CC (5 fF from A to VG, added to the schematic after this drawing), trim C0 so
that X totals about 10 fF with its extracted wiring, and rerun the row. Listed in
signoff/pending under layout_packet_generator.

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
Extracted wiring capacitance of the first cut, summed from build/signoff/packet_generator/netlists:

| Node | Schematic estimate | Extracted | Largest parts |
|---|---|---|---|
| S | 2 fF | 6.4 fF | 2.2 fF to VG, 1.5 fF to VSS, 0.8 fF each to VDD, W and INT |
| X | 0.5 fF | 2.0 fF | 0.9 fF to VDD, 0.8 fF to VSS |
| W | 30 fF to VSS | 1.1 fF to VSS, 15.9 fF to VG | the poly gate bar between MF and M2 |

S ran on a Metal2 bar across M2's gates and out 5 um to CK's via stack; X ran 5 um on
Metal3 to C0's via stack, whose Metal5 pad sits beside C0's lower plate (VDD). The
extraction draws no junction between the W well and the substrate. Adding 30 fF from W
to VSS in the extracted netlist left the packets at 6.57 to 6.49 fC, so W's load is not
the cause; S and X are the candidates, not yet separated by a run each.

The second cut (below) shows that the 2.2 fF from S to VG did not come from the Metal2 bar:
with the bar gone, S still has 2.0 fF to VG, and INT, whose wiring now stays off the gates
entirely, has 1.7 fF to VG. Both are most likely the Metal1 strips of M2 beside its eight 4 um gates, which the
extraction adds to the device's own overlap capacitance (inferred from INT's figure, not
separated by a run). That part is set by M2's shape, not by the routing.

Second cut
----------
The script now follows the current schematic: CC (1.8 um, VG to A), CM (1.8 um, M to W) and
CW (8 um, W to VSS) are drawn, C0 is 2.4 um and MFB 9 fingers of 4/2. Changes to the wiring:

- S: M2's sources join on a Metal1 bar 0.5 um past the Activ's upper edge, away from the VG
  gate bar and 0.3 um clear of the gates' end caps; M2's drains (INT) go by Via1 up to a Metal2
  bar 1.8 um above that edge. S runs along the bar to above S2B, where CK's via stack stands,
  and down 8.8 um on Metal2 to S2B's source, off every gate.
- X: C0's via stack stands 0.75 um right of S1, and X runs 2.1 um on Metal3 to it (was 7.3 um).
  CVG's right edge moves left so that TopMetal1 clears the stack.
- M: CM's via stack sits on the Metal3 jog between S2A and SH; CM's lower plate takes W from
  the W bar's right end.
- W: the W well holds M2, MF, S2B and SH and is its own net; the W bar runs left to CW's via
  stack, left of CVG. CC sits below CW, its top plate joined to CVG's on TopMetal1, its lower
  plate fed from the A track.
- S, X, W and M are labelled in the top cell.

DRC, LVS and extraction pass (`signoff run CONFIG --only drc,lvs,pex --out build/pgcheck`,
with a configuration of kind analog that is not kept: this layout against the schematic
netlist with the estimated loads CW1..CW8 removed, the trim DAC's netlist included). The
block is 59.21 x 37.20 um, 2,202.6 um2 (was 47.8 x 37.2 um), mostly from MFB's six more fingers.

Extracted wiring capacitance of the second cut, every capacitor on the net summed from
build/pgcheck/netlists/packet_generator.spice:

| Node | First cut | Second cut | Largest parts (second cut) |
|---|---|---|---|
| S | 6.4 fF | 6.6 fF | 2.0 to VG, 1.8 to VSS, 1.2 to W, 0.8 to INT, 0.4 to VDD, 0.4 to AB |
| X | 2.0 fF | 1.9 fF | 0.9 to VDD, 0.5 to VSS, 0.2 to VG, 0.2 to M |
| W | 1.1 to VSS, 15.9 to VG; total not summed | 31.8 fF | 17.1 to VG, 5.1 to VSS, 4.7 to VDD, 1.7 to VBP, 1.2 to S, 0.9 to M |
| M | not summed | 3.1 fF | 0.9 to W, 0.7 to VDD, 0.5 to VSS, 0.5 to G1 |
| VG | not summed | 35.9 fF | 17.1 to W, 9.5 to VSS, 4.7 to VDD, 2.0 to S, 1.7 to INT |

So moving S off the gate bar did not shorten S's load: the Metal1 bar along M2 (23 um) and
the 8.8 um drop to S2B add about as much to VSS, W and INT as the old Metal2 bar did, and
the 2 fF to VG stays. X lost its long Metal3 run but keeps 0.9 fF to VDD, most of it at the
TopMetal1 bridge over C0's lower plate and inside S1. W's 17 fF to VG is the poly gate bar
between MF and M2, as before.

Open
----
The packet_charge row has not been run on the second cut, so whether the packet comes within
the trim range is not known. What would shorten S further: SH and S2B beside M2's upper edge,
so that the 8.8 um drop goes (G1, G2 and M would grow instead), or M2 folded into two rows of
four fingers to halve the S bar. X's remaining 1.9 fF against the schematic's 0.5 fF estimate
would ask for C0 about 1.4 fF smaller. Listed in signoff/pending under layout_packet_generator.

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

Why the extracted packets were high
-----------------------------------
Scratch runs of the packet bench's deck (code 16, typical corner, 3.3 V, 27 C, ten packets,
schematic netlist with the estimated loads removed, steady packet):

==========================================  ============  ==========
Netlist                                     Packet        Change
==========================================  ============  ==========
Schematic                                   4.825 fC
Schematic, 4.6 fF more on S (to VSS)        4.798 fC      −0.6 %
Schematic, 1.4 fF more on X (to VSS)        5.517 fC      +14.3 %
==========================================  ============  ==========

So the packet follows X, about 0.49 fC a femtofarad, and hardly S: S returns to the same
end-of-spill level every packet, so its charge cancels. The second cut's extracted runs
did not settle at all, for another reason: its switch-gate wiring drove VLOW up every
cycle (doc/notes/packet_gate_charge_vlow.rst).

Third cut
---------
- The switch gate drivers MD1 to MD4 stand right of MFB beside S2A and S1, the nMOS ones
  4 µm left of the pMOS ones so that their long stubs across the channel keep away from the
  A and B stubs. The G1 and G2 tracks run at the top of the channel, by the pMOS row, either
  side of VLOW.
- SH and S2B stand in an island of the W well right of S1 (its own tap, joined to W on Metal2
  up to the W bar), so their gates come 4 µm down to the tracks instead of 14 µm. G1 and G2
  carry 4.3 and 3.9 fF of wiring (12.2 and 11.2 fF in the second cut).
- S therefore runs 18 µm up on Metal2 from S2B to M2's source bar, where CK's stack stands:
  7.5 fF of wiring, which moves the packet by about 0.1 % a femtofarad (above). SH and S2B
  beside M2's upper edge would shorten S but lengthen G1 and G2 by about 10 µm each, and
  M2 folded into two rows of four would halve the source bar, whose 2 fF to VG comes from
  M2's own strips beside its gates and stays. Neither was drawn.
- C0 is 2.37 µm (8.8 fF, was 2.4 µm). Before G1 was drawn beside X, X carried 1.6 fF of
  wiring, 10.4 fF with the MIM against 9.5 fF in the schematic with its estimate, and the
  typical corner trimmed to code 17 (15 before layout). Sizing C0 to X's total alone (about 2.26 µm) leaves the packet low:
  with C0 = 2.285 µm the signoff run gave 4.67 fC at code 16 and trim codes of 23 at typical
  and above 28 at fast, too near the end of the range, so C0 was sized on the packet.
- The capacitor sides are read from the schematic, so a change of CC, C0, CK, CM, CW or CVG
  there redraws the block.
- The trim DAC's VLOW sink is four times larger (doc/notes/packet_gate_charge_vlow.rst), and
  the packet bench's DEC source keeps the last window clean
  (doc/notes/packet_bench_last_window.rst).

The block is 59.98 x 37.20 µm, 2,231.3 µm² (`make layout`). DRC, LVS and extraction pass
in `signoff run signoff/packet_generator.toml`.

Extracted wiring of the third cut with G1 beside X (doc/notes/packet_layout_step_share.rst),
every capacitor on the net summed from the signoff extraction's
netlists/packet_generator.spice, against the estimates that the schematic carried
before (CW1 to CW8, now removed):

======  ===========  ==========  ==================================================================
Node    Estimated    Extracted   Largest parts
======  ===========  ==========  ==================================================================
S       2 fF         7.5 fF      2.9 to VSS, 2.0 to VG, 0.9 to W, 0.8 to INT, 0.4 to VDD, 0.4 to AB
X       0.5 fF       1.75 fF     0.7 to VDD, 0.5 to VSS, 0.24 to G1, 0.14 to VG, 0.09 to G2
W       30 fF        32.1 fF     17.0 to VG, 6.0 to VSS, 4.6 to VDD, 1.7 to VBP, 0.9 to S and M
M       none         3.1 fF      0.9 to VSS, 0.9 to W, 0.7 to VDD, 0.2 to S
VG      none         35.8 fF     17.0 to W, 9.7 to VSS, 4.7 to VDD, 2.0 to S, 1.7 to INT
INT     1 fF         5.5 fF      1.7 to VG, 1.5 to VSS, 0.9 to VDD, 0.8 to S, 0.7 to W
G1, G2  0.5 fF each  4.6, 3.9    1.0 to each other, 0.7 to A or 0.6 to B
AB, BB  1 fF each    18.7, 13.8  5.0 to each other
======  ===========  ==========  ==================================================================

The extraction draws no junction between the W well and the substrate (the 30 fF estimate);
W also carries CW's 100 fF.

Results
-------
Extracted packet generator, trim DAC as schematic:

- `signoff run signoff/packet_generator.toml`: SIGNOFF PASS; packet_charge 4.931 to 5.086 fC
  at 27 C, every corner at 2.97 and 3.63 V, trim codes 2 (slow), 8 (typ), 14 (fast).
- `signoff sim signoff/channel.toml packet --corner fast --samples 0`: packet_charge 4.974 to
  5.058 fC, packet_drift −1.28 to +0.62 %; `--corner slow`: 4.931 to 5.049 fC, −2.77 to
  +1.47 % (4.795 fC at 70 C and 2.97 V, below the 4.90 fC headroom line of finding F1 in
  doc/design_review.rst); `--corner typ`: 4.987 to 5.086 fC, −1.91 to +0.99 %.
- `signoff sim signoff/channel.toml dac --corner C --samples 0`: dac_range 15.009 % (fast),
  15.22 % (typ), 15.38 % (slow); dac_step 0.9786, 0.9926 and 0.9970 %.

Open
----
- The trim codes sit low once G1 is drawn beside X: the slow corner trims to code 2 (typical 8,
  fast 14; 8, 15 and 24 before layout). C0 smaller by about 0.1 µm would centre them again but
  moves the step share, whose window (dac_range at fast, dac_step at slow) is about 0.03 % of
  range wide here; not done.
- The switch_overlap fault now patches the layout as well as the schematic. In
  `signoff run signoff/channel.toml --only faults` the patched block built, extracted and
  failed dac_range at all three corners, but by an ngspice measure failure in the sweep
  (code7_vbp at typ), not by a measured range; the check's clean run of the rows was stopped
  before its end, so the fault check has no verdict yet.
- The channel's other rows (count, power, leakage, noise, packet_rate) have not been rerun on
  the extracted block; the larger VLOW sink adds about 2.5 µW at 3.3 V to the power figure.

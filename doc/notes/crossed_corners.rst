Crossed corners
===============

The locked corners pair slow transistors with the cold, low-supply end and fast transistors
with the hot, high-supply end. The specification allows any process at any supply from
2.97 to 3.63 V and any temperature from 0 to 70 C, so each block's shortest bench was run
once at the crossings below. None of these runs is part of CI. They were made by hand with
``signoff sim`` on a configuration that adds the crossings as corners to the locked limits
and the project's benches (doc/notes/crossed_corners.toml). The input-stage and comparator
power benches ran on the same corners added to copies of signoff/direct_injection.toml and
signoff/comparator.toml, because their bench names clash with the channel configuration's.
Every run used ``--samples 0`` and the fixed seed 1, with direct_injection and the
comparator extracted from their layouts and the packet generator, the trim DAC and the
level shifter on their schematics, as in the channel's sign-off.

Crossings
---------

VDDL follows the VDD end: 1.08 V at 2.97 V, 1.32 V at 3.63 V and 1.2 V at 3.3 V.

============  =======  =====  ====  ===========  ================================
Crossing      Process  VDD    Temp  res/cap/hbt  Crosses
============  =======  =====  ====  ===========  ================================
ss_hot_low    ss       2.97   70    wcs          slow transistors, hot
ss_cold_high  ss       3.63   0     wcs          slow transistors, high supply
ff_hot_low    ff       2.97   70    bcs          fast transistors, low supply
ff_cold_high  ff       3.63   0     bcs          fast transistors, cold
ss_bcs        ss       2.97   0     bcs          passives against transistors
ff_wcs        ff       3.63   70    wcs          passives against transistors
sf            sf       3.3    27    typical      mixed transistors
fs            fs       3.3    27    typical      mixed transistors
============  =======  =====  ====  ===========  ================================

The packet and channel rows carry their own conditions (27 C at both supply ends, and both
temperature ends at the corner's supply). Those would repeat the locked runs, since ss at
2.97 V and 70 C is already the slow corner's drift and count condition, and ff at 3.63 V
and 0 C the fast corner's. So the packet and channel benches were given the crossing's own
supply and temperature with ``--at vdd=V --at temp=T``, and the packet bench ran ss at
3.63 V and ff at 2.97 V at both temperature ends. Each packet run trims at 27 C and 3.3 V on
the crossing's process and passives, then measures at the crossing. Where the run is not at
27 C, signoff judged q0_fc at the crossing against the 27 C charge limit, which is stricter
than the drift row. The charge at 27 C and the crossing's supply is the drift's reference,
recovered from q0_fc and drift_pct.

Results
-------

Every figure comes from ``signoff sim CONFIG BENCH --corner NAME --samples 0``, output in
build/crossed_NAME_BENCH, on the schematic of the packet generator, trim DAC and level
shifter with the extracted input stage and comparator, except where the run column says
otherwise.

==================  ==============  =====================================  ===============  =========
Bench               Crossing        Figure                                 Limit            Verdict
==================  ==============  =====================================  ===============  =========
comparator          ss_hot_low      decision_delay 3.593 ns                ≤ 10 ns          met
comparator          ss_cold_high    decision_delay 2.314 ns                ≤ 10 ns          met
comparator          ff_hot_low      decision_delay 2.801 ns                ≤ 10 ns          met
comparator          ff_cold_high    decision_delay 1.799 ns                ≤ 10 ns          met
comparator          ss_bcs          decision_delay 2.727 ns                ≤ 10 ns          met
comparator          ff_wcs          decision_delay 2.492 ns                ≤ 10 ns          met
comparator          sf              decision_delay 2.370 ns                ≤ 10 ns          met
comparator          fs              decision_delay 2.479 ns                ≤ 10 ns          met
comparator_power    ss_hot_low      comparator_power 5.61 uW               ≤ 30 uW          met
comparator_power    ss_cold_high    comparator_power 9.10 uW               ≤ 30 uW          met
comparator_power    ff_hot_low      comparator_power 6.57 uW               ≤ 30 uW          met
comparator_power    ff_cold_high    comparator_power 10.19 uW              ≤ 30 uW          met
comparator_power    ss_bcs          comparator_power 5.35 uW               ≤ 30 uW          met
comparator_power    ff_wcs          comparator_power 10.11 uW              ≤ 30 uW          met
comparator_power    sf              comparator_power 7.86 uW               ≤ 30 uW          met
comparator_power    fs              comparator_power 7.82 uW               ≤ 30 uW          met
input_leakage       ss_hot_low      0.025 pA                               ≤ 10 pA          met
input_leakage       ss_cold_high    0.0008 pA                              ≤ 10 pA          met
input_leakage       ff_hot_low      0.108 pA                               ≤ 10 pA          met
input_leakage       ff_cold_high    0.003 pA                               ≤ 10 pA          met
input_leakage       ss_bcs          0.003 pA                               ≤ 10 pA          met
input_leakage       ff_wcs          0.113 pA                               ≤ 10 pA          met
input_leakage       sf              0.002 pA                               ≤ 10 pA          met
input_leakage       fs              0.003 pA                               ≤ 10 pA          met
leakage             ss_hot_low      no figure: no operating point          ≤ 10 pA, > 0 pA  fails
leakage             ss_cold_high    0.98 pA; clamp margin 2.36 pA          ≤ 10 pA, > 0 pA  met
leakage             ff_hot_low      0.24 pA; clamp margin 294.6 pA         ≤ 10 pA, > 0 pA  met
leakage             ff_cold_high    5.99 pA; clamp margin 15.9 pA          ≤ 10 pA, > 0 pA  met
leakage             ss_bcs          1.19 pA; clamp margin 2.28 pA          ≤ 10 pA, > 0 pA  met
leakage             ff_wcs          0.72 pA; clamp margin 294.3 pA         ≤ 10 pA, > 0 pA  met
leakage             sf              1.20 pA; clamp margin 30.8 pA          ≤ 10 pA, > 0 pA  met
leakage             fs              1.20 pA; clamp margin 10.3 pA          ≤ 10 pA, > 0 pA  met
dac                 ss_hot_low      range 15.219 %, step 0.9853 %          ≥ 15 %, ≤ 1 %    met
dac                 ss_cold_high    range 15.331 %, step 0.9931 %          ≥ 15 %, ≤ 1 %    met
dac                 ff_hot_low      range 15.032 %, step 0.9730 %          ≥ 15 %, ≤ 1 %    met
dac                 ff_cold_high    range 15.221 %, step 0.9880 %          ≥ 15 %, ≤ 1 %    met
dac                 ss_bcs          range 15.120 %, step 0.9883 %          ≥ 15 %, ≤ 1 %    met
dac                 ff_wcs          range 15.316 %, step 0.9917 %          ≥ 15 %, ≤ 1 %    met
dac                 sf              range 15.273 %, step 0.9899 %          ≥ 15 %, ≤ 1 %    met
dac                 fs              range 15.157 %, step 0.9811 %          ≥ 15 %, ≤ 1 %    met
packet              ss, 3.63 V, 0   code 8; 5.0671 fC, drift +0.64 %       4.90 to 5.10 fC  met
packet              ss, 3.63 V, 70  code 8; 4.9703 fC, drift −1.28 %       4.90 to 5.10 fC  met
packet              ff, 2.97 V, 0   code 24; 5.0233 fC, drift +0.32 %      4.90 to 5.10 fC  met
packet              ff, 2.97 V, 70  code 24; 4.9700 fC, drift −0.74 %      4.90 to 5.10 fC  met
packet              ss_bcs          code 24; 5.0147 fC, drift +0.43 %      4.90 to 5.10 fC  met
packet              ff_wcs          code 8; 5.0008 fC, drift −1.09 %       4.90 to 5.10 fC  met
packet              sf              code 15; 5.0030 fC                     4.90 to 5.10 fC  met
packet              fs              code 15; 5.0102 fC                     4.90 to 5.10 fC  met
channel             ff_hot_low      count 81                               75 to 85         met
channel             ss_bcs          count 80                               75 to 85         met
==================  ==============  =====================================  ===============  =========

The packet rows for ss at 3.63 V used the ss_cold_high crossing's process and passives
(wcs), and those for ff at 2.97 V the ff_hot_low crossing's (bcs). The charge at 27 C, the
packet_charge row's own condition, is 5.0348 fC for ss/wcs at 3.63 V, 5.0072 fC for ff/bcs
at 2.97 V, 4.9930 fC for ss_bcs at 2.97 V and 5.0559 fC for ff_wcs at 3.63 V. Every drift is
inside ±5 %.

The leakage figure is leak_pa, which the integration_leakage row holds at the fast corner
alone; the clamp margin is dark_clamp_margin. The input_leakage and comparator_power rows are
held at the fast and typical corners, so their figures here are reported against the
row's limit only. The channel ran at ff_hot_low at 70 C and at ss_bcs at 0 C, with settling
of 1,262 ns and trim code 24 at both.

What stops working
------------------

The leakage bench finds no operating point at ss_hot_low (ss, 2.97 V, 70 C, wcs). Dynamic
gmin stepping, true gmin stepping and source stepping all fail, ngspice's transient
operating point then stops with 'timestep too small', and every node that no source
holds is NaN. signoff marks
both rows of the bench as not measured. The bench's deck was rerun directly with ngspice
(build/crossed_ss_hot_low_leakage/spec/leakage/ss_hot_low/run.sp, changed one thing at a
time, 2 us runs for the operating point):

* typical res and cap at 70 C: fails as before, so the passives play no part;
* ss at 60 C, all else the same: converges by dynamic gmin stepping;
* the shunt option at 1 TOhm instead of 10 TOhm: converges;
* ``.option gmin=1e-15``: converges by dynamic gmin stepping.

The circuit works at this crossing. The whole 100 us deck with ``gmin=1e-15`` gives
leak_pa 0.59 pA and a clamp margin of 40.1 pA, and at 60 C with the bench's own options
0.89 pA and 26.5 pA (hand runs, schematic and extracted blocks as above). The cause is the
operating-point search of a deck whose floating nodes (X, S and the latches, with the
clock stopped) are held only by the 10 TOhm shunt and ngspice's gmin. Suggested fix: give
the leakage deck ``.nodeset`` values for S, X, W and the latches from a converged run, as
the kit notes advise for the transient fallback, and rerun the three locked corners to
show the figures unchanged. A smaller gmin alone would also do: at 60 C it leaves the
figures as they were (0.893 pA and 26.49 pA with the default and with 1e-15). But at 70 C
it leaves S at 0.89 V, not at its level between packets, and 0.94 pA of the 0.59 pA figure
is S relaxing from there (the S term and the INT term have opposite signs), so S also wants
a starting level (next section).

Mended
------

The leakage deck now starts S where the kick leaves it between packets (``.ic`` at VDD − 1.2 V,
as the packet bench does), which answers both the failed operating point and the S term at
the cold crossings. After the change (signoff sim of the leakage bench; packet generator and
trim DAC as schematics, input stage and comparator extracted):

============== ================ ============ =========== =================
Run            Corner           leak_pa      s_pa        clamp margin
============== ================ ============ =========== =================
crossed config ss_hot_low       0.119 pA     0.234 pA    40.1 pA
crossed config ff_cold_high     1.50 pA      −0.32 pA    15.9 pA
channel.toml   fast (locked)    0.92 pA      0.195 pA    294.2 pA
============== ================ ============ =========== =================

The fast corner's figure fell from 1.23 to 0.92 pA, the part that S's relaxation from its
own DC level had added. The other crossings were not rerun with the mended deck.

Near misses and doubtful figures
--------------------------------

* dac_range at ff_hot_low is 15.032 % against 15 %, a mean step of 0.9698 % of mid-span
  against the 0.968 % floor. The fitted offset is +3.3 mV there (−7.2 mV at ss_cold_high),
  so the hot, fast end still sets the bottom of the DAC window, as in
  doc/notes/trim_step_spread.rst. Low supply takes another 0.05 % off the fast corner's
  15.08 %. The top of the window is held by the slow corner's 0.997 % step, so there is
  no room to move the string's unit; a smaller offset spread is the only way to more
  margin.
* The largest step at ss_bcs is 0.988 %, but its 31 steps scatter from 0.955 to 0.988 %,
  about three times the scatter of the other crossings. Whether this is
  the settling extrapolation of the packet bench at 0 C or the circuit was not found out.
* leak_pa at ff_cold_high is 5.99 pA, five times the fast corner's, of which 7.18 pA is
  charge onto S. The bench's S starts from its DC level, and at the cold crossings that level
  is not where S sits between packets: S started at 0.18 V at ff_cold_high, −0.94 V at
  ss_cold_high and 0.02 V at ss_bcs, against 2.0 to 2.6 V at the hot crossings. The S term
  is then the relaxation of a floating node and not S2's off-current at S's working level.
  The integration_leakage row is held at the fast corner, 70 C, where S starts near its
  working level, so its figure is not affected. Suggested fix: start S at its level after
  a spill (an ``.ic`` as in the packet bench, or one packet before the clock stops) so that
  the S term means the same at every corner.
* dark_clamp_margin is 2.28 pA at ss_bcs and 2.36 pA at ss_cold_high, about the least of
  the locked corners' figures (2.4 pA in the README's results). The bench as run then gave no figure for ss at 70 C (see above);
  the direct ngspice run gave 40 pA there, and the mended bench 40.1 pA (below).

Not run
-------

* The packet and channel benches at ss 2.97 V 70 C and at ff 3.63 V 0 C: these are the
  locked slow and fast corners' own drift and count conditions.
* The packet bench at ss_bcs and ff_wcs at 27 C and the other temperature end, and sf and
  fs away from 27 C and 3.3 V: one run a crossing was the budget. The 27 C charge at the
  crossing's supply comes out of each run as the drift's reference.
* The channel bench at the other six crossings: about 12 CPU-minutes a run. It ran at
  ff_hot_low, 70 C (lowest supplies on fast transistors, the DAC's least range) and at
  ss_bcs, 0 C (slow transistors at 2.97 V with the smallest MIM and the highest trim code).
* Mismatch samples, packet_rate, noise and power benches at any crossing.
* The packet generator's extracted layout in the runs above; the section below reruns
  the leakage, packet and dac benches on it.

Extracted packet generator
--------------------------

Once the packet generator was drawn, with its phase logic in columns (ae4072c), the
configuration extracts it too, and the benches that simulate it were run again at the
crossings: leakage at all eight, packet at all eight, and dac at the two crossings that
came closest to the DAC window before (ff_hot_low for the range, ss_cold_high for the step).
The commands are those above; output in build/crossed_NAME_BENCH. The benches ran at the
tolerances they now use (packet at reltol 3e-4, dac at 5e-5), with the trim DAC and level
shifter as schematics and the three drawn blocks extracted.

==================  ==============  ==========================================  ===============  =========
Bench               Crossing        Figure                                      Limit            Verdict
==================  ==============  ==========================================  ===============  =========
leakage             ss_hot_low      0.51 pA; clamp margin 39.9 pA               ≤ 10 pA, > 0 pA  met
leakage             ss_cold_high    1.72 pA; clamp margin 2.24 pA               ≤ 10 pA, > 0 pA  met
leakage             ff_hot_low      0.67 pA; clamp margin 294.6 pA              ≤ 10 pA, > 0 pA  met
leakage             ff_cold_high    1.53 pA; clamp margin 15.9 pA               ≤ 10 pA, > 0 pA  met
leakage             ss_bcs          1.43 pA; clamp margin 2.25 pA               ≤ 10 pA, > 0 pA  met
leakage             ff_wcs          0.49 pA; clamp margin 294.2 pA              ≤ 10 pA, > 0 pA  met
leakage             sf              1.63 pA; clamp margin 30.7 pA               ≤ 10 pA, > 0 pA  met
leakage             fs              1.63 pA; clamp margin 10.2 pA               ≤ 10 pA, > 0 pA  met
dac                 ff_hot_low      range 15.042 %, step 0.9754 %               ≥ 15 %, ≤ 1 %    met
dac                 ss_cold_high    range 15.351 %, step 0.9956 %               ≥ 15 %, ≤ 1 %    met
packet              ss, 3.63 V, 0   code 3; 5.1068 fC, drift +0.97 %            ±5 % drift       met
packet              ss, 3.63 V, 70  code 3; 4.9651 fC, drift −1.84 %            ±5 % drift       met
packet              ff, 2.97 V, 0   code 15; 5.0117 fC, drift +0.54 %           ±5 % drift       met
packet              ff, 2.97 V, 70  code 15; 4.9282 fC, drift −1.14 %           ±5 % drift       met
packet              ss_bcs          code 16; 4.9945 to 5.0590 fC at 27 C,       4.90 to 5.10 fC  met
                                    drift −1.49 to +0.73 %
packet              ff_wcs          code 2; 4.9727 to 5.0457 fC at 27 C,        4.90 to 5.10 fC  met
                                    drift −1.48 to +0.76 %
packet              sf              code 9; 5.0039 to 5.0691 fC at 27 C,        4.90 to 5.10 fC  met
                                    drift −1.35 to +0.67 %
packet              fs              code 8; 4.9668 to 5.0401 fC at 27 C,        4.90 to 5.10 fC  met
                                    drift −1.59 to +0.80 %
==================  ==============  ==========================================  ===============  =========

The leakage bench now finds its operating point at ss_hot_low, since S starts at its level
between packets. No row is missed at any crossing. At ss, 3.63 V and 0 C the packet is
5.107 fC, above the 5.10 fC line, which signoff applies at the crossing's own temperature;
the packet_charge row holds the charge at 27 C, which is 5.058 fC there (from the drift),
and the drift row holds. The same point gave 5.067 fC on the schematic of the packet
generator. The narrowest figures are as before: the DAC's range at ff_hot_low (0.042 % above
its row), the step at ss_cold_high (0.0044 % under it) and the clamp margin at ss_cold_high
and ss_bcs (2.2 pA).

Not run on the extracted block: dac at the other six crossings (a sweep is about 12
CPU-minutes), comparator and input-stage benches (neither block changed), the channel.

dac and channel benches at every crossing
-----------------------------------------

With the dac bench's shorter sweep (five codes simulated through their packets, the others
from a cubic in the tap drop; doc/notes/bench_run_time.rst) and the channel bench at
1 TOhm shunts, reltol 3e-4 and RSTN released at the 35th edge, both benches were run at all
eight crossings, with the commands above (the channel with ``--at temp=T``, the crossing's
own temperature, at its own supply). Packet generator, input stage and comparator
extracted; trim DAC and level shifter as schematics. Output in build/crossed_NAME_dac and
build/crossed_NAME_channel.

==============  =========================================  ==================================  =========
Crossing        dac: range, largest step, cubic residual   channel: trim code, first packet,   Verdict
                                                           count
==============  =========================================  ==================================  =========
ss_hot_low      15.358 %, 0.9930 %, 0.0004 %               3, 1,512 ns, 83                     met
ss_cold_high    15.351 %, 0.9944 %, 0.0000 %               3, 1,362 ns, 78                     met
ff_hot_low      15.042 %, 0.9750 %, 0.0009 %               15, 1,262 ns, 81                    met
ff_cold_high    15.155 %, 0.9820 %, 0.0013 %               15, 1,162 ns, 79                    met
ss_bcs          15.142 %, 0.9817 %, 0.0026 %               16, 1,212 ns, 79                    met
ff_wcs          15.347 %, 0.9948 %, 0.0001 %               2, 1,462 ns, 81                     met
sf              15.312 %, 0.9928 %, 0.0001 %               9, 1,312 ns, 80                     met
fs              15.172 %, 0.9823 %, 0.0007 %               8, 1,312 ns, 80                     met
==============  =========================================  ==================================  =========

Every channel run found its operating point by gmin stepping. The full sweeps at ff_hot_low
and ss_cold_high before (15.042 % and 0.9754 %; 15.351 % and 0.9956 %) agree with the
shorter sweep within 0.0012 %. The largest cubic residual, 0.0026 % at ss_bcs, is where the
full sweep on the schematic had scattered three times as much as elsewhere. No row is
missed at any crossing.

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
read only the specification, the plan and the locked limits. They worked concrete cases
by hand and reported only faults they could show. Nothing was simulated in that round.
A second reading of the plan later added cases S1 to S3, which were then simulated here
on the blocks they concern. Each entry names the test or run of this project that covers
it, or says that none does yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With M2's n-well at VDD, M2 has about 0.5 V of source-body bias at the end of the
       spill, so its threshold rises about 0.18 V and ΔV shrinks to IREF·R/1.36. Code 31
       then gives only 4.2 fC at the typical corner.
     - blocks packet_charge, both count rows, trim_converges
     - M2 sits in its own n-well tied to its source S, and P0's well is tied to its source.
     - packet bench at 2.97 and 3.63 V; dac bench (range at every corner)
   * - R2
     - The counter stops 16,382 counts after reset, so 40 nA over 2 ms needs
       Q0 ≥ 4.883 fC. A low trim and drift reach 4.866 fC, and the endpoint fit then shows
       26 to 83 codes of INL.
     - blocks inl
     - Headroom line Q0 ≥ 4.90 fC everywhere, trim target 5.02 fC (3,984 counts at 20 nA
       for 1 ms), IN near 0.15 V at full scale.
     - packet bench (the packet_charge rows hold Q0 ≥ 4.90 fC); the model's printed 40 nA
       count is not built yet
   * - R3
     - S2's gate at VSS holds channel charge that depends on VDD and divides onto X and S
       at turn-off, so Q0 moves ±4 % (minimum S2) between 2.97 and 3.63 V after a 3.3 V
       trim.
     - blocks packet_charge
     - S1 and S2 gates swing between VDD and VLOW, M2 long (L ≥ 2 µm), 0.5 % supply term
       in the budget.
     - packet bench at both supply ends after the 3.3 V trim
   * - R4
     - A plain five-step binary search ends on one side of the target, with an error of up
       to a whole step (1.07 % of 5 fC at the slow corner), past the 1 % limit.
     - fails trim_converges
     - Binary search, then one more measurement of the bracketing code, keeping the
       nearer.
     - tests/test_trim.py (known monotonic tables, rising and falling); the packet and
       channel benches use the same search
   * - R5
     - M2's end-of-spill current rises 14 % from 27 to 70 C while P0's does not, so at
       equal densities ΔV falls 1.2 % at 70 C and the DAC step leaves its ±1.6 % window
       with a little mismatch.
     - costs margin, fails dac_step_mismatch for most seeds
     - P0 at about e times M2's end-of-spill current density, unit σ ≤ 0.25 %.
     - packet bench (packet_drift at 0 and 70 C), dac bench (dac_step_mismatch)
   * - R6
     - At power-up INT and IN start near 0 V and the loop fires on every cycle for 60 to
       93 cycles, so a 200-cycle count released at once reads 115 to 135.
     - blocks count_typical, count_corners
     - RSTN is released only after INT regulates, in the benches too, and the channel
       bench prints the settling time.
     - channel bench (starts with INT and IN at 0 V, prints settle_ns, fails if the loop
       settles after the release)
   * - R7
     - Nothing bounds INT below VREF, so an overload, a stopped clock or a missing IREF
       lets INT and IN collapse, and the next frame reads 36 to 56 codes high at 1 nA.
     - costs margin (image lag)
     - A lower clamp holds INT above about VREF − 0.5 V and leaks ≤ 1 pA in regulation.
     - leakage bench (the clamp is on INT during integration_leakage); the model's
       overload-then-1 nA frame is not built yet
   * - R8
     - The power budget missed the comparator's tail and counted too few switched HV
       nodes, 29.2 µW against 30 µW.
     - costs margin
     - Tail counted, bias branches cut to 0.75 µA, phases gated by DEC, non-overlap from
       long-L stages, 10 % reserve.
     - power bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Chained channels shift on the same falling edge of their own CLKL. When the next
       channel's CLKL falls 0.6 ns after this one's and SDOUT changes 0.3 ns after its
       own edge, the next channel captures the following bit and the count is lost.
     - corrupts chained read-out
     - SDOUT is retimed on the rising edge of CLKL, half a period away from every shift.
     - tests/test_counter_rtl.py, two-channel shift with skewed clocks in both directions
   * - S2
     - After a spill M2 keeps draining S into INT, so the next spill starts lower after a
       longer gap and Q0 depends on the packet rate, about 0.76 % between 40 and 10 nA
       with 20 fF on S.
     - costs INL (30 codes against a share of 8)
     - It held in the first packet generator (+5.9 % from a gap of 2 to 10 cycles, fast,
       70 C). A 4 fF MIM capacitor from the non-overlap node AB to S now drops S by about
       0.6 V after each spill, so M2 is off for the whole gap; S2 was lengthened to 1 µm
       for its off-current. Gaps of 2 to 100 cycles now agree within 0.07 %; a gap of
       1,000 cycles still reads 0.78 % high from S2's leakage collected on S.
     - packet_rate bench and row (project's own, 0.2 %), listed as unmet
   * - S3
     - In the dark at the fast corner, 70 C, the leakage into INT exceeds what M1 and the
       pixel remove, so INT creeps up by about 70 mV a frame with nothing to stop it, and a
       0.1 nA frame after a long dark period reads about 12 instead of 40.
     - image lag after dark
     - An upper clamp (pMOS from INT to VSS, gate at VREF) holds INT within about 0.2 V
       above VREF at the fast corner and leaks below 1 pA with INT at VREF.
     - leakage bench, row dark_clamp_margin; the 0.1 nA frame after dark needs the channel
       model, which is not built yet

Changes to the plan
-------------------

The built design departs from the plan in five places: the kick capacitor on node S (S2
above), the upper clamp on INT with VREF added to the ports of direct_injection (S3), VLOW
at about VDD − 2.25 V with bias branches of 0.81 µA in all, a clock gate in the counter
(the first counter drew 12.1 µW against a budget line of 4 µW), and SDOUT retimed on the
rising edge (S1). A reviewer who had no part in these changes read the specification and
the built cells and worked cases through them, partly by hand and partly in short
simulations of the cells at the slow and fast corners. Two findings follow. The cases that
held are listed after them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the clock stopped low and DEC low, AB is low and S sits kicked about 0.7 V
       below its end point, so M2 is off. S2's off-current (1.23 pA at fast, 70 C) then
       charges S instead of INT during the leakage bench's 100 µs window and reaches INT
       only at the next packet. The integration_leakage figure reads about 1.2 pA low.
     - costs margin (measurement)
     - The leakage bench adds the current onto S (its capacitance from a 0.5 fC step) to
       INT's. The 37.8 pA was IN settling from a failed operating point, and the bench
       now starts from a converged one.
     - leakage bench (s_pa, leak_pa, in_drift_mv_per_ms)
   * - C2
     - With packets on every cycle (power-up settling, overload above 100 nA) the
       switch-gate drivers put more charge into VLOW than its 125 nA sink removes, so the
       follower turns off and VLOW rises, 0.663 V to 0.879 V over 80 cycles at the slow
       corner, and Q0 rises 0.3 %. At 40 nA the shift is about 0.02 % of Q0.
     - costs margin
     - VLOW's sink MLS doubled to about 0.23 µA (2 µm / 4 µm from VBN).
     - packet and dac benches (packets on every cycle); packet_rate still models VLOW
       with a resistor

Cases that held in that review: S never goes below VSS and no junction of M2 is forward
biased; AB rises before S2 closes and falls after S2 opens at both corners; Q0 at gaps of 1
and 2 cycles agrees within 0.06 %; the supply dependence after a 3.3 V trim stays inside
its 0.5 % budget; the upper clamp draws 0.084 pA at INT = VREF (fast, 70 C), 1.07 pA at
VREF + 0.4 V (slow, 0 C) and 0.19 pA at the packet ripple; S1 and S2 are fully on at the
slow corner and see at most 2.18 V; the counter's clock gate cannot glitch a falling edge,
a reset release near an edge changes only STATE[0], and the count stops at 16,382. Not
worked: a supply-ramp power-up, the mismatch runs, and the gate-level counter in the flow.

Review of the first build
-------------------------

The review of the first build (findings B1 to B7, and D1 to D5 on its amendments) is
carried by the plan. This table says what in the project answers each one now.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - ID
     - What was done
     - Test or run that covers it
   * - B1
     - M2 is 8 units of 4/2 µm (64 µm²), P0 100 units at the same L (800 µm², at about 0.9 times M2's end density, B4).
     - noise bench (benches/noise.py, row noise_estimate); the model's noise row is not
       built
   * - B2
     - M2's well is node W, held by the follower MF; CC (2.4 fF from A) cancels the kick
       that S puts on VG through M2's gate.
     - packet_rate bench (VG printed at each gap)
   * - B3
     - The leakage bench starts from a converged operating point and prints IN's slope
       and the charge collected on S.
     - leakage bench at the fast corner (leak_pa, in_drift_mv_per_ms, s_pa)
   * - B4
     - P0 at M2's L, 100 units, about 0.9 times M2's end density, so that the offset's
       temperature term cancels the code dependence of M2's end current; W and M held by
       CW and CM (doc/notes/trim_step_spread.rst).
     - dac bench (offset_mv, range_pct, step_pct): range 15.08 to 15.30 %, largest step
       0.977 to 0.997 %, 0.994 % over 10 samples (.ci/run on a clean clone)
   * - B5
     - S2 is split at M, which SH ties to W while S1 fills X.
     - packet_rate bench at the fast corner, 70 C
   * - B6
     - VLOW's sink doubled (C2 above).
     - packet and dac benches
   * - B7
     - The DAC's 32 codes run in one ngspice session by alter: every code to its first
       window for the tap drop, five codes through their packets, and the others' packets
       from a cubic in the tap drop, whose residual the bench prints and bounds
       (doc/notes/bench_run_time.rst); the leakage window is 50 µs after the operating point. The benches' trim search interpolates
       (model/trim.py, interpolated) where the plan has a binary search: it ends on the same
       bracket and keeps the nearer code, so it gives the binary search's code on any
       monotonic charges, after about three packet runs in place of six
       (tests/test_trim.py). The production trim keeps the binary search. The configurations
       run side by side in .ci/run.
     - .ci/run prints its wall time
   * - D1, D2
     - P0 and MF are M2's unit device at L = 2 µm. P0 left the ratio of e for the DAC
       window (B4); the drift is -1.46 to +0.72 % (packet bench).
     - packet bench (packet_drift at 0 and 70 C), dac bench
   * - D3
     - Unit (37.82 µm, 38.05 before the block was drawn) and base (847.6 µm) put the largest
       step between 0.980 % (fast) and 0.996 % (slow) on the extracted packet generator, and
       the range at 15.02 % (fast) to 15.38 % (slow).
     - dac bench at every corner and over 10 samples
   * - D4
     - Only the fitted 1/f part of M2's and P0's spectra enters the noise estimate.
     - tests/test_noise_bench.py, noise bench
   * - D5
     - As B3.
     - leakage bench

Changes to the packet generator
-------------------------------

The packet generator now departs from the plan in four places: the follower MF and its
bias MFB sit inside the block and take their bias from a new port VBP (the gate of P0),
S2's middle node M is tied to W by SH on S1's phase, the bias mirrors are whole units of
P0, and CC from A to VG cancels the kick of S on VG. A reviewer who had no part in them
read the specification, the plan and the changed cells and worked cases through them, by
hand and in short ngspice runs at the slow and fast corners (packet and packet_rate
benches, own decks of the trim DAC and packet generator with a packet on every cycle, and
a supply ramp at the slow corner). Three findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 23 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The packet charge followed the packet rate: 5.0512 fC at a gap of 1 cycle against
       5.0144 fC at 10 (fast, 70 C, packet_rate bench), 0.73 % against the 0.2 % row,
       with VG 2.7 mV lower at the start of a window at a gap of 1.
     - blocks packet_rate, costs INL
     - CC, 5 fF from A (the complement of AB) to VG, cancels the charge that S's kick
       puts on VG through M2's gate. With the trim DAC in place, a gap of 1 against 20
       cycles then differs by 0.02 % at fast and 0.18 % at slow (own runs).
     - packet_rate bench
   * - E2
     - The packet bench gave no figure at the fast corner: four packets did not settle
       geometrically (4.6123, 4.6065, 4.6110 fC).
     - blocks packet_charge at fast
     - Five packets a run in the packet and dac benches (eight gave the same range and step within 0.02 % and 0.001 %), with E1 and E3 fixed.
     - packet and dac benches at every corner
   * - E3
     - At the end of each spill G2's edge lifts node M, which floats until SH turns on,
       0.57 V above W at fast and 0.61 V at slow, so its junction to the W well conducts
       and W ripples about 30 mV on every packet.
     - costs margin
     - CM, 5 fF from M to W, holds M within 0.15 V of W at G2's edge (0.59 V before, slow
       corner, own run), and CW, 100 fF from W to VSS, cuts W's ripple from 25 to 18 mV.
       The step share's spread over the corners fell from ±2.4 % to ±1.4 % with them.
     - packet and dac benches

Cases that held in that review: S's junction to W is at most 52 mV forward; MFB, MF, P0
and the bias mirrors keep at least 0.43 V of VSG and 0.49 V of VSD at both corners; VREF
is 1.235 V at slow and 1.245 V at fast; every switch has at least 1.45 V of VSG when on;
M2's end-of-spill current is 68 to 82 nA, a P0 density ratio of 2.8 to 3.4; code 31 gives
6.18 fC at slow and 0 C and code 0 gives 3.94 fC at fast and 70 C, so the trim codes lie
inside the range; nothing latches at power-up, and the follower starts from 0 V. Not
worked in that review: the noise, leakage, dac, channel and power benches, the typical
corner, mismatch, start-up at the fast corner, and the gap of 1,000 cycles.

Second review of the packet generator and the DAC window
--------------------------------------------------------

The DAC window then moved P0 to 100 units (about 0.9 times M2's end density, not e), the
bias mirrors to whole units at that density, added CW, CM and CC, and re-cut C0 and the
string. A reviewer who had no part in these changes read the specification, the plan,
the changed cells and the notes, and worked cases in own ngspice runs at the slow and
fast corners (trim by hand, packets at 0 and 70 C and both supply ends, a supply ramp at
the slow corner, gaps of one packet a cycle against VG at rest). Four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 23 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Trimmed at 27 C and 3.3 V to code 8 (5.011 fC) at the slow corner, Q0 is 4.912 fC
       at 70 C and 2.97 V, 0.24 % above the 4.90 fC headroom line; a trim half a step
       low gives 4.894 fC.
     - costs the counter's headroom (inl)
     - Not fixed yet. A trim target near 5.04 fC, or less supply dependence when hot.
     - packet bench (drift at 70 C); the model's 40 nA count is not built
   * - F2
     - After a supply ramp at the slow corner VG is still 56 mV from its final value at
       cycle 158 and VREF 0.2 V low; VREF settles with about 2.3 µs (26 units into the
       5.1 MOhm divider), W charges at 0.26 V/µs.
     - costs start-up (RSTN after about 500 cycles)
     - Not fixed yet. A lower-resistance VREF divider, or RSTN released later.
     - none yet; the channel bench starts from an operating point
   * - F3
     - A fixed 5 fF CC over-cancels at the ends of the code range: with a packet on every
       cycle VG sits 2.06 mV above rest (slow, code 31) and 2.60 mV (fast, code 0), about
       0.35 % and 0.60 % of Q0 against an isolated packet.
     - costs INL (about 24 codes by hand scaling)
     - CC is 2.4 fF (1.2 um square). With a packet on every cycle VG then sits within
       0.03 mV of rest at fast code 0 and slow code 31, and gaps of 1 and 10 cycles differ
       by 0.02 % and 0.06 % there (own runs of the packet_rate decks with those codes' tap
       drops). At the bench's own tap, gaps of 1 to 100 cycles agree within 0.09 % at fast
       (packet_rate bench, schematic). A gap of 1,000 cycles added 0.6 % more through the
       junction of M2's source, a DC current into INT at every packet rate that the bench
       now takes out with the rest of the leakage: 0.034 % over gaps of 1 to 1,000
       (doc/notes/packet_rate_s_junction.rst).
     - packet_rate bench at the fast corner; the code ends by own runs only; the model's
       inl row is not built
   * - F4
     - The packet_rate bench still stood in for the DAC with 35 units of P0.
     - costs evidence for packet_rate
     - The stand-in is now 100 units.
     - packet_rate bench

Cases that held in that review: P0 is in weak inversion at both corners (VSG 0.636 V
against a threshold of 0.755 V at slow); MFB keeps at least 0.436 V across it; VREF is
1.255 V at slow and 1.267 V at fast; the comparator's tail carries 232 to 288 nA with at
least 0.47 V across it; VLOW is 0.85 V at slow and 1.69 V at fast; the static bias current
is about 2.06 µA; every operating point converged and every packet series settled. Not
worked: the typical corner, start-up at the fast corner, gaps of 2, 10 and 100 cycles as
charge runs, the decision time with the new tail, noise through the larger mirrors,
mismatch, leakage and power.

Changes made with the drawn packet generator
--------------------------------------------

Drawing the packet generator changed three things that the plan does not have. None of
them has had a review by someone with no part in them yet; each is listed here with the
runs that show it, and stands open until that review is made.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Why
     - Run that shows it
   * - VLOW's sink MLS in the trim DAC is 20/4 µm, about 1 µA (was 0.25 µA)
     - The drawn G1 and G2 carry 4.6 and 3.9 fF of wiring, whose charge VLOW takes back on
       every packet (about 0.45 µA with a packet on every cycle); with the smaller sink VLOW
       climbed and the packets collapsed (doc/notes/packet_gate_charge_vlow.rst). It adds
       about 2.5 µW to the power row.
     - packet and dac benches on the extracted block; power in the whole run
   * - G1 runs 0.62 µm beside X on Metal3 (about 0.17 fF; 0.9 µm and 0.24 fF before the
       phase logic was redrawn, which made the logic faster and the packet larger)
     - G2's wiring takes about 0.43 fC a packet from X and M; G1, which rises after X is
       full, gives it back, so the step share stays in its window
       (doc/notes/packet_layout_step_share.rst). The two couplings must track each other
       over process; they are both wiring, on neighbouring layers.
     - dac bench on the extracted block at every corner
   * - C0 is 2.37 µm, set on the packet and not on X's capacitance; the string's unit is
       37.82 µm
     - Matching X's total alone left the packets 9 % low and the trim codes at the top of
       the range. With C0 at 2.37 µm the trim codes sit low instead (2 at slow, 8 typ, 14
       fast before the unit change), which costs F1's headroom at slow and 70 C
       (4.795 fC against the 4.90 fC line, packet bench on the extracted block).
     - packet bench (trim codes), dac bench (offset and C_X)

A reviewer who had no part in these changes read the specification, the plan, the changed
cells and the notes, and worked cases in own ngspice runs (one at a time, on a copy of the
project; the packet generator extracted with the kit's nominal, high- and low-capacitance
wiring styles). Three findings follow; none is fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 23 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Power at typ is 33.99 µW against 30 µW (VDD 28.08 µW, VDDL 5.91 µW; power bench with
       the packet generator, input stage and comparator extracted). The last whole run
       before the drawing gave 23.59 µW. About 2.5 µW is the 1 µA VLOW sink; most of the
       rest is the drawn phase logic's wiring (AB 18.7, BB 13.8, A 13.1, B 10.9, P 10.2,
       DECB 9.9 fF, about 75 fF of full-swing nodes at 8 M packets a second), which the
       schematic had estimated at a few fF. The attribution is by hand, not by runs.
     - blocks power
     - Fixed in layout: the phase logic redrawn in columns with short nets, its wiring 80
       to 30 fF; the power bench then gave 29.24 µW (own run of the bench on the extracted
       block). Runs split the wiring's share: 8.83 µA into the block's VDD with a packet on
       every cycle, 2.71 µA with the logic's wiring deleted, 5.22 µA redrawn
       (doc/notes/packet_logic_wiring_power.rst). The VLOW sink stays at 1 µA, since G1
       and G2 kept their wiring.
     - power bench (whole run)
   * - G2
     - dac_range at fast is 14.987 % with the low-capacitance wiring style of the
       extraction, 15.020 % with the nominal one (the project's dac sweep at codes 0 and 31,
       fast corner). G1's coupling to X tracks G2's within 1.5 % over the three styles; the
       fast range simply has 0.02 % of margin on the nominal extraction.
     - blocks dac_range at a wiring extreme that the nominal extraction does not show
     - Not fixed. A smaller spread of the step share between slow (0 C) and fast (70 C),
       then G1's length set at the window's centre against both wiring extremes.
     - dac bench (nominal extraction only)
   * - G3
     - dac_step at slow with mismatch works out to about 1.004 %: 0.9964 % with nominal
       devices at slow, plus up to 0.0077 % that the 10 mismatch samples add at typ.
       Worked from the two runs, not run at slow with samples.
     - costs yield at slow; no locked row runs mismatch there
     - As G2.
     - none at slow; dac_step_mismatch runs at typ

Cases that held in that review: VDD − VLOW stays at most 2.03 V with a packet on every
cycle at slow and fast, and X fills to VDD every cycle; after a 5 µs supply ramp at slow
nothing latches and X fills from the 60th cycle; the trim codes leave code 0 2.3 % below
the trimmed packet at slow, against 1.75 % for three sigma of the untrimmed spread; VLOW
does not depend on the code. Seen and not worked: with a packet on every cycle the packet
creeps up 0.4 % from cycle 10 to 79 as VG drifts, so the packet bench's five-packet value
reads about 0.5 % below the sustained-rate packet (packet_rate). Not worked: full DAC
sweeps at the wiring extremes, mismatch at slow or fast, the channel, leakage and noise
benches on the extracted block.

Review of the drawn core
------------------------

The drawn core (input stage, packet generator and comparator extracted; trim DAC and level
shifter as schematics) was reviewed from a whole clean-clone CI run at 44274cd, its run
folders, the cells' netlists and one packet transient at typical read node by node. Its
findings were bench repairs, documents and one design margin. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 30 20

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - K1
     - The packet bench shared deck logs between the runs of one sign-off (shared_decks), so
       a run's folder did not hold every deck its figures rest on
     - breaks the rule that benches share no results
     - shared_log, key and shared_folder are gone; every run simulates its own decks. The
       packet deck runs four packets instead of five, which kept the bench's CPU time within
       3 % of the shared decks (doc/notes/bench_run_time.rst)
     - tests/test_ngspice_runner.py (each run keeps its own deck and log); every run folder
   * - K2
     - The packet, dac and packet_rate benches held INT at 1.2 V, while the loop holds it at
       VREF (1.255 to 1.267 V); the comparator_power bench made its own VREF at 1.132 V
     - costs agreement between benches and with the model
     - INT is held at the trim DAC's VREF (a VCVS behind the ammeter) in the packet, dac,
       packet_rate, noise and model benches, and the packet bench prints int_v; both
       comparator decks take VREF and VBN from the trim DAC's schematic
     - packet bench (int_v), model_agreement
   * - K3
     - 27 of the 32 DAC codes came from a cubic whose residual bound (0.005 %) was as large
       as dac_step's margin
     - a bench error alone could flip dac_step
     - the end codes and the two codes on each side of the largest step are simulated in
       full and the step is read from their packets; the cubic's residual is bounded at
       0.001 %. At reltol 5e-5 the packets scattered by about 0.001 % and four of ten typ
       samples missed the bound, so the codes run through their packets are simulated at
       1e-5 (residual 0.0002 % at typ)
     - dac bench (fit_residual_pct, the simulated codes printed); tests/test_dac_bench.py
   * - K4
     - The leakage figure carried ngspice's 10 TΩ shunt current (about 1.2 pA from INT)
     - the printed figure was not the leakage
     - the deck runs at 10 and 5 TΩ and extrapolates to no shunt, and prints INT's and S's
       parts with their signs: 1.564 and 0.656 pA at fast, 70 C (2.22 pA in the CI runs at
       194036e and 33d8d86); the slow corner's dark clamp margin falls from 2.27 to 0.89 pA without the
       shunt's share
     - leakage bench at fast, 70 C; tests/test_leakage_measures.py
   * - K5
     - The power row sums VDD and VDDL; the clock input's 0.245 µW is paid by the chip's
       clock driver
     - costs margin; the datasheet must state both
     - not done yet: the datasheet is later work. The power bench already prints
       clock_input_uw
     - power bench
   * - K6
     - The packet_rate bench stood ideal resistors in for the trim DAC
     - the only unmet row's evidence
     - the bench instantiates the trim DAC's schematic at code 16, INT at its VREF; the row
       now reads 0.5057 % at fast, 70 C (0.431 % on the stand-in), largest at the gap of
       1,000 cycles, and stays on signoff/pending
     - packet_rate bench (own configuration of the packet generator)
   * - K7
     - The comparator's tail comment said 0.5 µA; the tail is 0.25 µA
     - documentation
     - comment corrected; the netlist is unchanged
     - schematic read, build/cells/comparator.spice
   * - K8
     - VLOW steps 50 to 70 mV at each switch-driver edge and W moves about 20 mV in the spill;
       together with VG they carry packet_rate's 0.431 %
     - carrier of the unmet packet_rate row; costs INL
     - not done yet: it changes the drawn packet generator and the DAC window, and is the
       next work on the block. The same movements of W and VG are now in the channel model's
       spill (doc/notes/model_packet_agreement.rst)
     - packet_rate bench, dac bench, model rows
   * - K9
     - Image lag after an overload is about 16 counts against R7's 10
     - costs margin (no locked row)
     - not done yet; the model prints it as overload_lag_counts: 15 to 20 counts over the
       corners and temperature ends (CI run at 33d8d86)
     - model bench

Found after the review of the drawn core
----------------------------------------

Found by reading the README against the channel bench's deck and the noise bench's code, and
one hand-run channel deck with the supplies ramped from 0 V (typical corner, not kept as a bench).

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 30 20

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by
   * - L1
     - README released RSTN 25 cycles after power-up; noise rows undefined
     - first frame reads high; noise misread
     - release after VREF and INT settle; noise is the frame difference over √2
     - none: no bench ramps the supplies

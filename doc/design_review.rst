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
     - Not fixed yet. A larger sink (about 0.25 µA) or a slew branch on VLOW.
     - none yet; packet_rate models VLOW with a resistor

Cases that held in that review: S never goes below VSS and no junction of M2 is forward
biased; AB rises before S2 closes and falls after S2 opens at both corners; Q0 at gaps of 1
and 2 cycles agrees within 0.06 %; the supply dependence after a 3.3 V trim stays inside
its 0.5 % budget; the upper clamp draws 0.084 pA at INT = VREF (fast, 70 C), 1.07 pA at
VREF + 0.4 V (slow, 0 C) and 0.19 pA at the packet ripple; S1 and S2 are fully on at the
slow corner and see at most 2.18 V; the counter's clock gate cannot glitch a falling edge,
a reset release near an edge changes only STATE[0], and the count stops at 16,382. Not
worked: a supply-ramp power-up, the mismatch runs, and the gate-level counter in the flow.

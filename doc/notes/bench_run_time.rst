Channel bench took 13 minutes a run
===================================

What failed
-----------
The first channel bench (typical corner, 274 cycles, counter in d_cosim) had not finished
after 9 minutes with a print step of 0.2 ns, and the power bench with the counter on the
kit's cells took 26 minutes, against about 9 CPU-minutes a run in the plan's budget.

Cause
-----
ngspice caps its time step at the print step when no maximum step is given, so 0.2 ns
forced 250 points a cycle whether or not anything switched. The counter on kit cells costs
about 17 ms a point.

Fix
---
A print step of 1 ns lets the step control follow the edges, which the sources mark as
breakpoints. The channel bench then took 12.5 CPU-minutes a run, 2 of them for the trim
search, and the power bench measures 80 cycles after a 30-cycle settle instead of 100
after 60. Both are still above the plan's budget line.

CI took 66 minutes with the packet generator drawn
--------------------------------------------------

What failed
~~~~~~~~~~~
The clean-clone CI run at 9b82f64, with the packet generator, input stage and comparator
extracted, took 66 min 34 s on 8 cores against the 30-minute aim. The packet_rate bench
stopped at signoff's 30-minute limit in the gap of 1,000 cycles.

Cause
~~~~~
Every configuration runs at once, so the run is bound by the CPU time of all runs, about
500 CPU-minutes. Times of one run of each bench, from the CI run's folders (8 cores shared
by all runs) and from single runs on a nearly idle machine (typ, the extracted block):

===========  ======  ==============  ===========================================================
Bench        Runs    In the CI run   Alone
===========  ======  ==============  ===========================================================
dac          13 + 3  683 to 842 s    about 20 s a code, 32 codes of 5 packets
channel      7       888 to 1146 s   trim (3 packet runs) and 274 cycles
packet       22 + 6  86 to 303 s     4 to 5 packet runs of about 22 s each
packet_rate  1       over 30 min     rate_1000 alone 1,473 s (4,004 cycles)
power        1       1086 s          1055 s
===========  ======  ==============  ===========================================================

The three dac runs of the switch_overlap fault ran after the channel's rows, so they added
about 11 minutes at the end. The extracted packet generator has 53 transistors where the
schematic has 31 (every finger of M2, MF and MFB is its own device) and 158 wiring
capacitors; one code of the dac sweep takes 19.6 s on it against 16.1 s on the schematic,
with the same number of time points.

Fix
~~~
- The channel bench was run at reltol 1e-3, which at typ gave the count (80) and the
  settling time (1.3618 µs) of reltol 1e-4 in 369 s. In the next clean-clone CI run
  (ae4072c) it stopped at typ, 0 C with 'timestep too small' at 2.86 µs, so the row had no
  figure there; the bench is back at the configuration's reltol 1e-4.
- The packet bench runs at reltol 3e-4: the steady packet moves by at most 0.03 % from
  1e-4 in three decks of the slow corner, and a run takes 17 s instead of 22 s.
- The dac sweep runs at reltol 5e-5, which costs time but reads the steps without their
  numerical scatter. On a full sweep at typ, reltol 1e-4 scattered neighbouring steps by
  0.0048 % (rms of the second difference) and read the largest step as 0.9896 %; 5e-5 gave
  0.0010 % and 0.9872 %, with the ranges within 0.002 %. Codes 8 to 16 took 185 s at 5e-5
  against 152 s at 1e-4, run side by side. The trapezoidal rule at 5e-5 ran as fast as gear
  at 1e-4 but scattered 0.0027 % at typ and 0.0043 % at slow, so it was not kept. Four
  packets a code in place of five read every code 0.003 to 0.008 % low and the range
  0.002 % high, so five stay.
- switch_overlap is aimed at packet_charge: at the slow corner the faulty block trims to
  code 0 and still gives 5.176 fC at 3.63 V, above 5.10 fC (the fault check's run on the
  redrawn block), so the packet bench catches it in a few minutes.
- The packet_rate bench runs its five gaps side by side and uses three packets at the gap
  under test (3,004 cycles at the longest gap).

The clean-clone CI run at 72dcd10, with these changes and the phase logic redrawn, took
49 min 20 s. The faults check took 85 s. The power bench started last, about 33 minutes
into the run, because signoff runs the rows in the order of the locked limits. Still above
the 30-minute aim.

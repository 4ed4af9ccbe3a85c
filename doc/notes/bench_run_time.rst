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

CI took 51 minutes after the phase logic was redrawn
----------------------------------------------------

What failed
~~~~~~~~~~~
The clean-clone CI run at c5d55e4 took 50 min 50 s. From the run folders of the run at
72dcd10 (49 min 20 s): the channel's configuration ran 22 packet runs, then 13 dac runs of
10 to 15 minutes, then seven channel runs of about 12 minutes, and the power bench, whose
row comes after them in the locked limits, started 31 minutes in and ran 15 minutes. The
runs of all configurations added up to about 370 run-minutes on 8 cores.

Cause
~~~~~
- One code of the dac sweep took 20.7 s, and 7.4 s with the trim DAC replaced by ideal
  sources at the same number of time points (3,012 accepted, 913 rejected): the DAC's 82
  transistors and 34 rppd resistors cost two thirds of every time point, though only VG
  moves. A sweep ran 32 codes of five packets.
- The channel bench ran at the configuration's reltol of 1e-4 for 274 cycles, 60 of them
  before RSTN is released, though the first packet comes by the 31st cycle at every corner.

Fix
~~~
- The packet generator sees the code only through VG. The dac sweep runs every code to the
  start of its first window, for the tap drop VBP − VG, and runs five codes (0, 8, 16, 23
  and 31) through their five packets. The other codes' packets come from a least-squares
  cubic in the tap drop; the bench prints the cubic's largest residual at the five codes
  and fails above 0.005 % of mid-span. On the 13 full sweeps of the CI run at 72dcd10, a
  cubic through these five codes gave the largest step within 0.0023 % of the simulated
  one (0.9873 against 0.9896 % at typ, 0.9947 against 0.9955 % at slow, 0.9763 against
  0.9763 % at fast; the full sweep's largest step also picks up the 0.001 % scatter of the
  simulation) and the same range. A sweep takes about 2.5 minutes instead of 11; the
  range still comes from the simulated end codes. ``signoff sim`` of the new bench gave
  15.2414, 15.3726 and 15.0454 % range and 0.9873, 0.9947 and 0.9763 % step at typ, slow
  and fast, with residuals of 0.0001 %.
- The channel bench runs at reltol 3e-4 and releases RSTN at the 35th rising edge. Its
  seven runs took 350 to 373 s each instead of 589 to 629 s, side by side, and counted
  79 to 83 (79 to 82 before).
- The power bench starts INT at 1.2 V, just below VREF, so the first packet comes 0.21 us
  in instead of 1.36 us; RSTN is released at the 7th rising edge and the same 80 cycles are
  averaged from 0.5 us. Run by hand on a copy of the CI run's deck (typ): 29.09 uW in
  613 s, against 29.24 uW in 961 s for the deck as it was, run beside it. The figure of a
  40-cycle part of the same runs moves by up to ±1 % with where the part starts (28.93 to
  29.55 uW in the old deck, 28.75 to 29.44 uW in the new), since a packet more or less in
  the window is about 0.3 uW. reltol 3e-4 read the old deck 1.6 % low (28.76 uW) and was
  not kept.
- The channel's configuration runs twelve runs at once (``signoff run -j 12`` in .ci/run):
  its power run is the 46th of 55 in the order of the limits and, at eight at once, would
  start about 16 minutes in.
- The packet_rate bench gives the deck of each gap 50 minutes (the bench has 60), since the
  gap of 1,000 cycles takes about 18 minutes alone and shares the cores.

The clean-clone CI run at 613490f, with the changes above but the power bench still at 80
cycles after INT started at 0 V, took 30 min 5 s: the power run started 11.5 minutes into
the sign-off and took 16 minutes beside the other runs, and the faults check took 96 s
after it. With the power bench as above and the channel's configuration run under
``nice -n 10`` (4f5ef0a), it took 30 min 51 s: packet_rate ended at 17.4 minutes instead
of 24, but the channel's packet and dac runs took longer, the power run started at 13.1
minutes and took 14.9, since twelve runs shared the cores with it. nice was dropped.

- The packet bench's decks are shared between the runs of one sign-off: a deck that
  another run has simulated already, identical but for comments and the netlist's path
  (``ngspice.key``), is read from that run's log instead of simulated again, and the run's
  folder gets a NAME.from file naming the folder that simulated it. The four runs of a
  process at 27 C and both temperature ends all trim at 3.3 V and 27 C, and the drift's
  reference at 27 C repeats the charge run at the same supply. The logs live in the
  configuration's run folder, which signoff empties at every sign-off. ``signoff sim`` of
  the packet bench at typ (four runs) took 1 min 33 s and 2.6 CPU-minutes, with the same
  figures as before.
- Tried and not kept: the tap drops from an operating point of the trim DAC alone, in a run
  of its own (the sweep took 148 s against 144 s, since the short runs to the first window
  cost about 0.75 s a code either way); four packets a code in the dac sweep (a one-code deck
  took 18.6 s against 20.7 s side by side, and the cubic's residual rose from 0.0001 % to
  0.0004 to 0.0010 % at typ, slow and fast).
- .ci/run builds first, starts the sign-off and runs ``make test`` while it runs, instead of
  before it: the tests took 50 to 74 s alone, 161 s beside the sign-off.

Clean-clone CI runs with these changes, all green with the same verdicts (channel and packet
generator SIGNOFF OPEN, comparator and direct_injection SIGNOFF PASS, both faults caught):

=========  ============  ============================  ============================================
Commit     Wall time     Last to end                   Change
=========  ============  ============================  ============================================
d4ebc2b    28 min 41 s   packet_rate (26.6 min)        shared packet decks, no nice
93d4d31    25 min 26 s   packet_rate (23.7 min), the   tests beside the sign-off
                         channel's faults check
=========  ============  ============================  ============================================

In the run at 93d4d31 the channel's sign-off took 1,400 s and its faults check 111 s; a dac
run took about 6 minutes and a channel run about 12.5 beside the others, against 2.4 and 6
alone. The runs contend for more than the cores: a one-code deck of the dac sweep (four
packets) took 18.6 s beside one other deck and 14.3 s alone.

Benches share no decks
----------------------

What failed
~~~~~~~~~~~
The packet bench's decks were shared between the runs of one sign-off (``ngspice.shared_log``
above). A run's folder then held a NAME.from file in place of the log of a deck that its
figures rest on, and ``signoff sim`` of one point simulated decks that a whole sign-off did
not. The kit's rule is that benches share no results and write no cache.

Fix
~~~
- ``ngspice.run`` simulates every deck in the run's own folder and keeps its deck and log
  there; ``shared_log``, ``key``, ``shared_folder`` and the ``shared`` flag are gone, with
  their tests.
- The packet bench runs four packets a deck instead of five. The first packet carries the
  start from the operating point (up to 20 % off at 3.63 V); the last three set the
  extrapolation. On the 37 decks of the run below at 44274cd, four packets read 0.002 to
  0.018 % below five, within the 0.03 % that reltol 3e-4 moves a packet. One deck (typ,
  2.97 V, code 8) took 12.1 s of transient against 15.1 s. Three packets read up to 0.028 %
  low and put the start-up packet into the extrapolation, so they were not kept. The dac
  sweep keeps five.
- INT is held at VREF from the trim DAC (a VCVS from VREF behind the ammeter vpacket) in
  the same commits; the times below include it.
- Measured and not kept: the packet deck without INT's loads (comparator and input stage)
  took 7.2 s of transient against 11.5 s, side by side (typ, 3.3 V, 27 C, code 8), and gave
  a packet 0.006 % lower. The bench holds those blocks, so the loads stay.

``signoff sim -j 2 signoff/channel.toml packet --corner typ`` (14 runs: 2.97 and 3.63 V, ten
mismatch samples at 27 C, 0 and 70 C), on this machine while other work shared its cores:

=====================  =================  ===========  ==================
Commit                 Decks simulated    Wall time    CPU (user)
=====================  =================  ===========  ==================
44274cd (shared)       37 of 46           6 min 42 s   728 s
fc8e2c4                46                 6 min 08 s   726 s
87dc90b                46                 6 min 25 s   748 s
=====================  =================  ===========  ==================

The CPU time is that of the shared decks within 3 %; the wall time moves with the other
work on the machine, and the run at fc8e2c4 overlapped for about a minute with a
pytest run. A run at 44274cd with signoff's default core count took 2 min 31 s and 720
CPU-seconds. The figures are those of the run as printed: trim code 8, q0_fc 4.9599 and
5.0286 fC at 2.97 and 3.63 V, drift 0.7168 and -1.4485 % at 0 and 70 C.

The dac bench now simulates in full the two codes on each side of its largest step, in one
to three decks after the sweep. ``signoff sim -j 2 signoff/channel.toml dac --corner
slow`` took 209 s for the nominal run (sweep 167 s, one deck of three codes 42 s) and 299 to
442 s for each mismatch sample; the eleven runs took 32 min 33 s and 3,586 CPU-seconds.

The sign-off runs the mismatch rows at typ; ``--corner slow`` runs them at slow, and two of
the ten samples gave no figure there. Sample 4 found no operating point at code 20 in the
sweep (gmin and source stepping failed); a hand run of that code's deck with INT held at a
fixed 1.2 V also needed ngspice's transient operating point, which the bench refuses, and
with INT at VREF that failed as well. Sample 7 failed the cubic's bound: it missed code 28's
packet by 0.0032 % of mid-span, and the simulated step from 27 to 28 read 1.0006 %. A hand
run of codes 26 to 29 of that sample at reltol 1e-5 put the step at 0.9977 % (0.05740 fC
against 0.05696 and 0.05703 fC for its neighbours), so most of the miss is the scatter of the
sweep at reltol 5e-5. The other eight samples gave 0.9943 to 0.9984 % (residuals 0.0004 to
0.0009 %), and the nominal run 0.9955 % at code 30 with a range of 15.3743 %.

CI took 55 and 64 minutes with the model
----------------------------------------

What failed
~~~~~~~~~~~
The clean-clone CI run at 194036e, the first with the channel model, the packet_rate bench on
the trim DAC and the dac codes at reltol 1e-5, took 55 min 21 s against the 30-minute aim. The
packet_rate bench gave no figure: its gap of 1,000 cycles had not finished after the 55 minutes
that its deck was given.

Cause
~~~~~
From the run folders of that run (start and end of each run, all configurations side by side):

===========  ======  ==============  ===============  =====================================
Bench        Runs    Each, in CI     Run-minutes      Each, alone (own runs)
===========  ======  ==============  ===============  =====================================
packet       22      2.5 to 5.1 min  76               about 1 min (748 s for 14)
dac          13      12.7 to 19.8    193              4.7 min at typ
channel      7       20.2 to 22.0    146              about 6 min
model        12      4.4 to 8.4      80               2.2 to 3.8 min
power        1       22.8            23               about 10 min
leakage      3       5.0 to 8.3      19               2.5 to 3.3 min
comparator   3       7.7 to 8.2      24               about 5 min
===========  ======  ==============  ===============  =====================================

The channel's configuration ran twelve runs at once beside the packet generator's, whose
packet_rate bench alone takes 33 minutes and two cores (its deck of 1,000 cycles 1,976 s). The
model's rows come after power in the locked limits, so its runs started 22.8 minutes in; the
comparator's (decision_delay) started at 42 minutes and ended last, at 50.9, before the faults
check (3 minutes). This work added the model (80 run-minutes in that run), the dac codes at
1e-5 (4 min 41 s at typ alone, against 5 min 26 s with every code at 1e-5) and the packet_rate
bench on the DAC (48 CPU-minutes alone).

What was done
~~~~~~~~~~~~~
- packet_rate's deck may take 85 minutes and the bench 90, so that it ends with a figure
  beside the channel's runs.
- The aim is missed and no run was shortened further in this work. The largest shares are the
  dac and channel runs, which were not changed, and the packet_rate deck of 1,000 cycles.

The clean-clone CI run at 33d8d86 (the model's INT sweep at 5 and 10 TOhm, six cycles in its
switch run) was green in 64 min 19 s. The packet generator's configuration set the time: its
spec check took 3,838 s, the deck of 1,000 cycles alone 63.9 minutes (it had started with the
run). The channel's spec check took 3,103 s and its faults check 231 s (switch_overlap and
m2_well); its runs took about the same run-minutes as in the run above (model 80, dac 197,
channel 142, packet 90), and the comparator's three runs ended last, 52 minutes in.

The counter's benches, at 749e645 and a9cca16
---------------------------------------------

The logic bench (two RTL simulations, the stock flow's synthesis and a gate-level reset test)
took 23 s, and the flow bench (the whole stock flow on 2 cores, OpenSTA at each corner and the
activity run) 2.4 to 2.7 minutes beside the channel's other runs. The feedback_tap fault adds
one more logic run to the faults check. From a9cca16 on, `make all` runs the flow for the
power bench's counter, 77 s in CI's build. The clean-clone CI runs took 50 min 14 s at
749e645 and 57 min 46 s at a9cca16, against 64 min 19 s at 33d8d86 before the counter's
benches. The packet generator's configuration ended last in all three, so the spread comes
from the packet_rate deck of 1,000 cycles and the load beside it, not from the counter's
benches.


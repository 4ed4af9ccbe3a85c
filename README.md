# kompaktpixeladc

kompaktpixeladc is a hard macro for a short-wave infrared (InGaAs) imager on IHP SG13G2. It is one
digital-pixel channel that turns detector photocurrent into a 14-bit LFSR count by charge-packet
subtraction. Full scale is 40 nA over a 2 ms frame, 16,000 packets of 5 fC. The analog blocks run
from 3.3 V on sg13_hv devices, and the counter runs from 1.2 V on the kit's standard cells.

The detector current discharges the integration node INT through the direct-injection transistor
M1. At every rising clock edge the comparator checks INT against VREF. When INT is below VREF, the
packet generator spills one packet Q0 into INT during the low half of the clock and the counter
advances once. Q0 = C0 (VDD − VG + VTP) is set by the trim DAC, whose rppd string hangs from VDD
through a replica pMOS P0 and carries the reference current, so the threshold of M2 cancels
against P0's and the packet depends on a resistor ratio and C0 only. M2 sits in its own n-well W, which a
follower of M2's own device holds at S's end-of-spill level, and the spill switch S2 is split
at a node M that is tied to W between packets, so S2's off-current never reaches S.

```
            IN ── M1 ──┬── INT ─────────┬──────────── comparator ── DEC (3.3 V) ─┬─ level_shifter ── DECL, CLKL ── lfsr_counter ── SDOUT
  detector ─┘   VB     CINT, clamps     │   packet_generator   │ VREF           │       (1.2 V)                SHIFT, RSTN, SDIN
                                        └── (S1, S2, M2, C0) ◄─┼── CLK ──────────┘
                                                ▲ VG, VLOW      │
                      trim_dac (P0, rppd string, 32:1 tap select, bias branches) ◄── IREF, TRIM[4:0]
```

## Results

The figures come from the whole `.ci/run` on a clean clone at 44b9dbd (30 min 9 s on 8 cores),
with the packet generator, input stage and comparator extracted and the trim DAC and level
shifter as schematics. The model's rows are the channel model run on block figures of the same
netlists (see below). Rows that are not met stand on [signoff/pending](signoff/pending) with
their reasons.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| count_typical | 75 to 85 counts | 80 | typ | extracted core, counter in d_cosim |
| count_corners | 75 to 85 counts | 79 to 83 | 83 at slow, 70 C | extracted core |
| packet_charge | 4.90 to 5.10 fC | 4.960 to 5.057 fC | 5.057 fC at slow, 27 C, 3.63 V | extracted |
| packet_charge_mismatch | 4.90 to 5.10 fC | 4.9945 to 5.0452 fC | typ, 10 samples | extracted |
| packet_drift | ±5 % | −2.11 to +1.10 % | −2.11 % at slow, 70 C | extracted |
| dac_range | ≥ 15 % | 15.046 % | fast; 15.37 % at slow | extracted packet generator |
| dac_step | ≤ 1 % | 0.9948 % | slow; 0.9760 % at fast | extracted packet generator |
| dac_step_mismatch | ≤ 1 % | 0.9871 to 0.9920 % | typ, 10 samples | extracted packet generator |
| integration_leakage | ≤ 10 pA | 2.22 pA | fast, 70 C (INT 1.560, S 0.656 pA, shunt taken out) | extracted |
| input_leakage | ≤ 10 pA | 0.106 pA | fast, 70 C, `signoff run signoff/direct_injection.toml` | extracted |
| comparator_power | ≤ 30 µW | 8.03 µW | typ, `signoff run signoff/comparator.toml` | extracted |
| power | ≤ 30 µW | 29.96 µW | typ, 60 cycles | extracted core, routed counter on kit cells with its wires |
| inl | ≤ 16 codes | **159.8 codes (unmet)** at slow, 70 C; 5.9 to 10.5 elsewhere | the counter stops short of 40 nA at slow, 70 C | model |
| inl_stretch (printed) | ≤ 4 codes | 5.9 to 10.5 codes | every corner at 0 and 70 C but slow, 70 C | model |
| noise | ≤ 1.5 fC | 1.292 to 1.457 fC | 1.457 fC at slow, 70 C | model (estimate); rms of the difference of two consecutive frames over √2, so 1/f noise slower than the frame rate cancels; the spread of single frames over a longer record keeps that 1/f noise, is larger, and is not claimed against the limit |
| model_agreement | ≤ 1 % | 0.35 to 0.45 % | 0.45 % at typ (code 8); 0.22 to 0.52 % at the other temperature points | model against the extracted packet |
| trim_converges | ≤ 1 % | 0.15 to 0.45 % | 0.45 % at slow, 27 C (code 2) | model |
| untrimmed_spread (printed) | reported | +2.3 to +14.4 % | +14.4 % at slow, 27 C | model |
| packet_rate (own) | ≤ 0.2 % | **0.5057 % (unmet)** | fast, `signoff run signoff/packet_generator.toml`; largest at the gap of 1,000 cycles, whose deck sets the CI time | extracted, trim DAC schematic |
| dark_clamp_margin (own) | > 0 pA | 0.89 to 292.8 pA | 0.89 pA at slow | extracted |
| noise_estimate (own) | ≤ 1.5 fC | 1.304 to 1.445 fC | 1.445 fC at slow, 70 C | extracted (estimate); rms of the difference of two consecutive frames over √2, as noise |
| decision_delay (own) | ≤ 10 ns | 2.28 to 2.75 ns | 2.75 ns at slow | extracted |
| logic_bench | 0 failures | 0 | 27,017 falling edges of one counter and nine two-counter chains | RTL |
| logic_reset | 0 outputs | 0 on the RTL, 0 on the flow's synthesised netlist | 15 outputs watched every ns from 1 ns after RSTN falls | RTL; kit cells' Verilog models |
| flow_routing | 0 violations | 0 | detailed routing | routed counter |
| flow_setup | ≥ 0 ns | 2.636 ns | slow Liberty, 5 % derate; at SDOUT | routed counter, slow corner loaded alone |
| flow_hold | ≥ 0 ns | 0.107 ns | fast Liberty, 5 % derate; at the clock gate | routed counter, fast corner loaded alone |

The model's other figures at the same points: count_40na 15,707 to 16,175 where the counter
has headroom, and 16,382 (its last state) at slow, 70 C, where the trimmed packet drifts to
4.88 fC ([doc/notes/model_inl_slow_hot.rst](doc/notes/model_inl_slow_hot.rst)); the count of
a 1 nA frame after a 150 nA frame is 15 to 20 counts above a 1 nA frame in regulation
(overload_lag_counts), and a 0.1 nA frame after a long dark period reads within one count of
one in regulation (dark_lag_counts). The trim codes that the production trim picks
on the model are 2 (slow), 8 (typ) and 15 (fast); the packet bench's interpolating search on the
transistors picks 3, 8 and 15.

Every bench holds INT at the VREF that the trim DAC makes at the run's corner (1.255 to 1.268 V)
and simulates every deck of its figures in its own run folder. The leakage bench runs at 10 and
5 TOhm shunts and takes the shunt's current out by extrapolation
([doc/notes/leakage_bench_settling.rst](doc/notes/leakage_bench_settling.rst)); the dac bench
simulates the end codes and the two codes on each side of the largest step through their
packets and bounds the cubic that gives the others at 0.001 %
([doc/notes/bench_run_time.rst](doc/notes/bench_run_time.rst)); the packet_rate bench runs on the
trim DAC's schematic at code 16 ([doc/notes/packet_rate_vg_kick.rst](doc/notes/packet_rate_vg_kick.rst)).
The faults check of the channel caught switch_overlap by packet_charge, m2_well (M2's well on
VDD) by trim_converges, where the production trim on the model runs to code 31 and misses its
count by 59.5 to 74.4 %, and feedback_tap by logic_bench with 4,350 named failures. direct_injection's caught cint_short by LVS. The comparator and direct_injection
configurations end SIGNOFF PASS. The run time is in
[doc/notes/bench_run_time.rst](doc/notes/bench_run_time.rst).

## The channel model

The model ([model/channel.py](model/channel.py)) runs in the model bench
([benches/model.py](benches/model.py)) at every corner and temperature point of its rows, on the
netlists that the other benches simulate (packet generator, input stage and comparator extracted,
trim DAC schematic). Each run simulates its block decks first, at the run's conditions and at
the trim's (27 C, 3.3 V, the run's process), then evaluates:

- Packet: Q0 = C_X (VDD − V_X,end) + q_switch at every code. VG is the trim DAC's tap, from
  one operating point. V_X,end is where the spill leaves X: X, M and S, joined by S2A's and
  S2B's resistance from a DC sweep of the held spill, discharge through M2's DC characteristic,
  with M2's gate and well starting where a switch run leaves them and following S. C_X is X's
  small-signal capacitance with S1 and S2 off. q_switch comes from that switch run, in which S
  is held at the end level while S2 is on
  ([doc/notes/model_packet_agreement.rst](doc/notes/model_packet_agreement.rst)).
- Frame: the loop cycle by cycle over 40,000 clocks, with the comparator at VREF, Q0 as a
  function of the gap since the last packet (short packet runs at gaps of 1, 2 and 4 cycles,
  flat beyond), INT's capacitance, the current that everything but M1 draws from INT (leakage
  and clamps, from two DC sweeps with ngspice's shunt taken out), IN's level from M1's DC
  curve and the detector's 10 GΩ and 100 fF, and the counter stopping at 16,382.
- Trim: the production trim on the model, 20 nA for 1 ms towards 3,984 counts, a binary search
  and then the bracketing code; the interpolating search that the benches use must end on the
  same code.
- Noise: σ² = qIT + 2N·kTC0 + Q0²/12 plus the noise bench's .noise terms, run in the same
  folder; noise_fc is the circuit's share, an estimate, taken as the rms of the difference of two
  consecutive frames over √2.

It prints inl_codes (21 currents from 0.1 to 40 nA, endpoint fit), noise_fc, q0_error_pct
(against the packet bench's transient packet at the same code, corner and INT level), trim_code
and trim_error_pct, untrimmed_pct, count_40na (the counter's headroom), the count of a 1 nA
frame after a 150 nA one (overload_lag_counts against a 1 nA frame in regulation) and of a
0.1 nA frame after a long dark period (dark_lag_counts).

## The counter

The counter ([rtl/lfsr_counter.sv](rtl/lfsr_counter.sv)) is a 14-bit Fibonacci LFSR with XNOR
feedback for x^14 + x^13 + x^12 + x^2 + 1. It steps on the falling edge of CLKL when DECL is
high and stops at the state 16,382 counts after reset, and with SHIFT high it shifts SDIN in and
its MSB out. The 14 state flops are clocked through a latch-based clock gate that passes only
the edges that change the state, and SDOUT is retimed on the rising edge.

The logic bench ([benches/logic.py](benches/logic.py)) runs three simulations in Icarus:

- The self-checking testbench ([tb/lfsr_counter_check.sv](tb/lfsr_counter_check.sv)) compares
  the counter with a reference that steps the polynomial, whose period of 16,383 states it
  checks first. It counts from reset with DECL random and then held high past the last state,
  enters and leaves SHIFT mid-frame 42 times (once from the last state, once with a reset in
  the middle of the shift), and asserts and
  releases RSTN at −1, −0.1, 0, +0.1 and +1 ns from either clock edge. A release within 1 ns of
  a falling edge may cost that edge's count. Nine chains of two counters shift 28 bits through
  SDIN and SDOUT with B's CLKL 0, ±0.6, ±5, ±12.5 and ±20 ns from A's. It prints `failures = N`
  and names each failure in check.log.
- The reset test ([tb/lfsr_counter_reset.sv](tb/lfsr_counter_reset.sv)) starts every flop
  unknown, asserts RSTN with the clock running and watches SDOUT and STATE every nanosecond from
  1 ns after RSTN falls, through reset, 20 counts and 14 shifts. It runs on the RTL and on the
  netlist of the stock flow's synthesis with the kit's cell models, and prints
  `reset_unknowns = N` for each.
- The planted fault feedback_tap ([tests/faults/feedback_tap.patch](tests/faults/feedback_tap.patch))
  moves the fourth tap to STATE[2]; logic_bench must fail with it.

The flow bench ([benches/flow.py](benches/flow.py)) runs [flow/run.sh](flow/run.sh), which takes
the RTL through the kit's stock OpenROAD flow (`$FLOW_HOME`) with both the slow and the fast
Liberty, in a folder of its own. It then times the routed counter in OpenSTA with one corner
loaded at a time, reads the detailed router's violation count, and estimates power at the
typical corner from the activity of the routed netlist counting on 40 % of 2,000 cycles in
Icarus. `make flow` runs the flow into build/flow, and `make counter_picture` redraws the
picture below. The constraints ([flow/lfsr_counter.sdc](flow/lfsr_counter.sdc)):

| Item | Constraint |
|---|---|
| CLKL | 50 ns (20 MHz), 5 % derate (early 0.95, late 1.05) |
| DECL | valid 0 to 10 ns after CLKL rises, sampled on CLKL's falling edge |
| SHIFT, RSTN | change 1 to 10 ns after CLKL rises |
| SDIN | the neighbour's SDOUT, its CLKL up to 20 ns early or late, 2 ns of its own path |
| SDOUT | sampled on the neighbour's falling edge, its CLKL up to 20 ns early or late |
| STATE | to the next rising edge |
| Clock gate | the latch's hold check on the edge that opens it (multicycle −1) |

The routed counter, from the flow bench in the same CI run:

| Figure | Value |
|---|---|
| Cells | 35 (3 in the gated clock's tree), no port buffers, plus fill |
| Area | 989 µm² of cells in a 52.66 × 52.66 µm block (2,773 µm²) |
| Power, 20 MHz, typical, full scale | 13.1 µW (OpenSTA on the Liberty, 1.4 µW of it in the clock nets and tree) |
| Setup slack, slow / fast | 2.636 / 2.851 ns |
| Hold slack, fast / slow | 0.107 / 0.266 ns |
| Flow time, 2 cores | 77 s in CI's `make all`; the flow bench 2.7 minutes beside the other runs |

The power figure reads the kit's Liberty, which gives the synthesised counter 12.2 µW where
the mapped counter drew 5.7 µW on the kit's transistors in a frame at the same rate
([doc/notes/logic_counter_clock_power.rst](doc/notes/logic_counter_clock_power.rst)). The
channel's power bench simulates this routed counter on the kit's transistors, its cells from
the flow's final netlist and each net's wire capacitance from the flow's SPEF
([flow/routed_cells.py](flow/routed_cells.py)), so `make all` runs the flow. It draws
6.87 µW from VDDL there, 1.0 µW more than the counter as Yosys maps it without tree and wires
([doc/notes/flow_counter_power.rst](doc/notes/flow_counter_power.rst)). The block has its own
supply grid, Metal1 rails under TopMetal1 straps, because the platform's grid needs a core of
about 100 µm ([doc/notes/flow_counter_grid_and_gate.rst](doc/notes/flow_counter_grid_and_gate.rst)).
The flow's `make lvs` is not run; it fails as installed.

![lfsr_counter layout](doc/layout_lfsr_counter.png)

## Layout

| Block | Area | Drawn by | Checks |
|---|---|---|---|
| comparator | 467 µm² (41.85 × 11.16 µm) | `layout/comparator.py` | DRC, LVS and extraction pass, `signoff run signoff/comparator.toml` (comparator_power 8.03 µW at typ with VREF and VBN from the trim DAC, clean-clone CI run at 33d8d86); the channel simulates the extracted comparator; its trip point lies 1.1 to 2.5 mV above VREF with about 1.3 mV of hysteresis (comparator bench), which moves only INT's regulation level ([doc/notes/comparator_layout_offset.rst](doc/notes/comparator_layout_offset.rst)) |
| direct_injection | 105.5 µm² (11.3 × 9.3 µm) | `layout/direct_injection.py` | DRC, LVS and extraction pass, `signoff run signoff/direct_injection.toml` |
| packet_generator | 2,231 µm² (59.98 × 37.20 µm) | `layout/packet_generator.py` | DRC, LVS and extraction pass, `signoff run signoff/packet_generator.toml` (packet_charge on the extracted block with the trim DAC as schematic, 4.959 to 5.057 fC at 27 C, every corner at 2.97 and 3.63 V, clean-clone CI run at 44b9dbd; packet_rate open); the channel simulates the extracted block; S carries 7.5 fF of wiring, X 1.8 fF, G1 and G2 4.7 and 4.0 fF, the ten phase-logic nets 30 fF ([doc/notes/packet_layout_charge.rst](doc/notes/packet_layout_charge.rst)) |

The kit's KLayout deck, which signoff runs, does not report rule M1.e between two lines that are
both wider than 0.3 µm (a test layout drawn here). A KLayout space check run by hand, not part of
CI, finds no such pair, nor one on Metal2 to Metal5, in the three drawn blocks
([doc/notes/packet_layout_m1e.rst](doc/notes/packet_layout_m1e.rst)).

![comparator layout](doc/layout_comparator.png)
![direct_injection layout](doc/layout_direct_injection.png)
![packet_generator layout](doc/layout_packet_generator.png)

In the packet generator the switch drivers stand beside S1 and S2A, SH and S2B in an island of
the W well right of them, and G1 runs 0.62 µm beside X's wire to C0 to give back the charge
that G2's wiring takes from X and M
([doc/notes/packet_layout_step_share.rst](doc/notes/packet_layout_step_share.rst)). The phase
logic stands in columns, each nMOS under its pMOS on one gate poly, so that its nets are
short: their wiring is 30 fF, where the first drawing's two rows and long tracks carried 80 fF
and took the power row over its limit
([doc/notes/packet_logic_wiring_power.rst](doc/notes/packet_logic_wiring_power.rst)). The
script reads the sides of its capacitors from the schematic. In the input stage the devices sit under CINT, whose bottom plate (Metal5) is on VSS and shields them. The top
plate (TopMetal1) comes down to INT through one via stack beside the capacitor, and INT is one
Metal1 strip along the right-hand terminals of M1, MCL and MCU. `make layout` builds the GDS,
and `make pictures` redraws the committed pictures from them. Each KLayout run has a temp
folder of its own under `build/tmp/`
([doc/notes/layout_pycell_temp.rst](doc/notes/layout_pycell_temp.rst)).

## Ports

| Port | Domain | Direction | Use |
|---|---|---|---|
| VDD, VSS | 3.3 V ±10 % | supply | analog blocks, packet fill |
| VDDL | 1.2 V ±10 % | supply | level shifter outputs, counter |
| IN | analog | input | detector cathode; photocurrent flows out of IN |
| IREF | analog | input | 1.00 µA sunk from the bottom of the DAC string (ratiometric) |
| CLK | 3.3 V | input | 20 MHz, 50 % duty |
| TRIM4 to TRIM0 | 3.3 V | input | static trim code; 0 gives the smallest Q0 |
| SHIFT, RSTN, SDIN | 1.2 V | input | shift mode, counter reset (low), serial data from the neighbour; SHIFT and RSTN change 1 to 10 ns after CLKL rises |
| SDOUT | 1.2 V | output | serial data to the next channel, retimed on the rising edge of CLKL |

A frame is RSTN low for two clocks, the counted cycles, then SHIFT high for 14 cycles per chained
channel. The most significant state bit is on SDOUT from the rising edge before the first shifting
falling edge, and the bits leave most significant first. The count is decoded from the state with
`model/lfsr.py`. RSTN must be released only after INT regulates at VREF. The channel bench starts
with VDD and VDDL at their levels, the trim DAC's outputs at their operating point, M2's well W and
node M near their working level, and INT and IN at 0 V; from there INT regulates after about 25
cycles at the typical corner (printed as `settle_ns`). After a supply ramp from 0 V, VG, VREF and
M2's well take much longer to settle, and INT follows VREF up with extra packets, so RSTN released
25 cycles after power-up comes too early and the first frame reads high. DEC does not show the end
of it: it is low while the supplies ramp, and it goes low again while VREF is still rising. No run
of the project measures the settling after a supply ramp. Simulate the macro in the chip's
power-up sequence and release RSTN after VREF and INT (`xdut.vref` and `xdut.int` in the channel
bench) have settled.

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command), KLayout, ngspice with XSPICE
and the Icarus d_cosim bridge, xschem, Icarus Verilog, Yosys, OpenROAD, with
OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means every miss stands on the pending list.

Run the channel at the typical corner (netlists the schematics, builds the counter, trims, settles,
counts 200 cycles at 40 nA, shifts the state out and prints the decoded count):

    make channel

Run the tests (builds everything, installs pytest from PyPI if it is missing):

    make test

CI runs `.ci/run`: it builds from source, prints `signoff/pending`, starts `signoff run` on every
configuration in `signoff/` side by side (the channel's first, twelve runs at once), runs
`make test` while they run, prints each log, and ends with its wall time. It fails on a failed test, `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the project

| Folder | Holds |
|---|---|
| cells/ | xschem schematics and symbols of the five analog blocks |
| layout/ | one KLayout script for each drawn block |
| spice/ | `channel.spice` (top level) and the d_cosim view of the counter |
| rtl/, tb/ | `lfsr_counter.sv`, its d_cosim wrapper, the self-checking testbench, the reset test, the activity run for the flow's power estimate, and two testbenches that check the project's LFSR table against the RTL |
| flow/ | the counter's stock OpenROAD flow (`run.sh`, `config.mk`, constraints and its Tcl steps), and `routed_cells.py`, which writes the routed counter as SPICE for the power bench |
| benches/ | one ngspice deck or Python command per bench, with its configuration fragment |
| model/ | the channel model (`channel.py`), LFSR decoding, the production trim's binary search, and the interpolating search that the benches trim with (same code, fewer runs) |
| signoff/ | `channel.toml`, one configuration for each drawn block, the copied limits, the pending list |
| doc/ | `design_review.rst`, one note per design failure met, `notes/crossed_corners.rst` with its hand-run configuration, layout pictures |
| tests/ | pytest for the Python code and the logic; `cases/` holds the decks written here, `faults/` the planted faults |

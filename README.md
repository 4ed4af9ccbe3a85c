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

Two runs stand side by side. **Schematic**: the whole `signoff run signoff/channel.toml` that
`.ci/run` made on a clean clone before the packet generator was drawn (packet generator, trim
DAC and level shifter as schematics with estimated wire loads, CC 5 fF; input stage and
comparator extracted), and where marked "alone" a later `signoff sim ... --samples 0` of the
bench with CC at 2.4 fF. **Extracted**: the whole `.ci/run` on a clean clone at 93d4d31, with
the packet generator drawn and its phase logic redrawn for power (packet generator, input stage
and comparator extracted; trim DAC and level shifter schematics), which took 25 min 26 s on 8 cores. Rows that are not
met stand on [signoff/pending](signoff/pending) with their reasons.

| Row | Limit | Schematic | Extracted | Where (extracted) |
|---|---|---|---|---|
| count_typical | 75 to 85 counts | 80 | 80 | typ |
| count_corners | 75 to 85 counts | 79 to 82 | 79 to 83 | every corner at 0 and 70 C; 83 at slow, 70 C |
| packet_charge | 4.90 to 5.10 fC | 5.002 to 5.056 fC (alone) | 4.960 to 5.058 fC | every corner at 2.97 and 3.63 V, trim codes 3 (slow), 8 (typ), 15 (fast) |
| packet_charge_mismatch | 4.90 to 5.10 fC | 4.999 to 5.033 fC | 4.996 to 5.046 fC | typ, 10 samples |
| packet_drift | ±5 % | −1.47 to +0.72 % (alone) | −2.10 to +1.11 % | slow at 70 and 0 C |
| dac_range | ≥ 15 % | 15.16 % (alone) | 15.045 % | fast; 15.24 % typ, 15.37 % slow |
| dac_step | ≤ 1 % | 0.996 % (alone) | 0.9947 % | slow; 0.9873 % typ, 0.9763 % fast |
| dac_step_mismatch | ≤ 1 % | 0.994 % | 0.9917 % | typ, 10 samples |
| integration_leakage | ≤ 10 pA | 1.23 pA | 0.50 pA | fast; 1.63 pA typ, 1.57 pA slow |
| input_leakage | ≤ 10 pA | 0.106 pA | 0.106 pA | fast, 70 C, `signoff run signoff/direct_injection.toml` |
| comparator_power | ≤ 30 µW | 8.21 µW | 8.21 µW | typ, `signoff run signoff/comparator.toml` |
| power | ≤ 30 µW | 23.59 µW | 28.98 µW | typ, 60 cycles (VDDL 5.87 µW); 29.24 µW over 80 cycles after a start from INT at 0 V (run at 72dcd10); 33.99 µW before the phase logic was redrawn |
| packet_rate (own) | ≤ 0.2 % | 0.034 % (alone) | **0.431 % (unmet)** | fast, `signoff run signoff/packet_generator.toml`; gaps of 10 to 1,000 cycles within 0.09 %, the loss is at gaps of 1 and 2 |
| dark_clamp_margin (own) | > 0 pA | 2.4 to 294 pA | 2.27 to 294 pA | slow to fast |
| noise_estimate (own) | ≤ 1.5 fC | 1.37 fC | 1.445 fC | slow, 70 C; 1.373 typ, 1.304 fast |
| decision_delay (own) | ≤ 10 ns | 2.73 ns | 2.73 ns | slow; 2.41 typ, 2.49 fast |
| inl, noise, model_agreement, trim_converges | see the limits | not built | not built | the channel model is not built yet |
| logic_bench, logic_reset, flow_* | see the limits | not built | not built | the counter's testbench and flow are not built yet |

The dac sweep simulates five codes through their packets and reads the others from a cubic
in the tap drop (the code reaches the packet generator only through VG); on the 13 full sweeps
of the run at 72dcd10 this gave every largest step within 0.0023 % of the simulated one
([doc/notes/bench_run_time.rst](doc/notes/bench_run_time.rst)). The channel bench now runs at
1 TOhm shunts, which gave it an operating point at every corner (at c5d55e4 it had none at slow,
70 C), reltol 3e-4 and RSTN released at the 35th edge
([doc/notes/bench_operating_point.rst](doc/notes/bench_operating_point.rst)); the power bench
starts INT near VREF and averages 60 cycles. The packet generator's own configuration passed DRC,
LVS, extraction and packet_charge and ended SIGNOFF OPEN on packet_rate. The faults check of the
channel caught switch_overlap (the long device's gate on VBP) by packet_charge in 111 s: at the
slow corner the faulty block trims to code 0 and still gives 5.176 fC at 3.63 V. direct_injection's
faults check caught cint_short by LVS, and the comparator and direct_injection configurations
ended SIGNOFF PASS. The run took 25 min 26 s: the packet_rate run (23.7 minutes) and the channel's
power run and faults check end last
([doc/notes/bench_run_time.rst](doc/notes/bench_run_time.rst)).

The noise estimate at slow, 70 C (extracted) splits into 2N·kTC0 1.34 fC, the rppd string
0.32 fC, M2's 1/f part 0.29 fC, the well follower 0.26 fC and P0's 1/f part 0.08 fC. The DAC
window and its attempts are in [doc/notes/trim_step_spread.rst](doc/notes/trim_step_spread.rst).
The stretch rows (INL of 4 codes, the untrimmed spread) wait for the model.

The leakage figures include about 1.5 pA (typical) drawn by the 10 TOhm shunt that the
leakage bench needs for its operating point
([doc/notes/leakage_bench_settling.rst](doc/notes/leakage_bench_settling.rst)).

## Layout

| Block | Area | Drawn by | Checks |
|---|---|---|---|
| comparator | 467 µm² (41.85 × 11.16 µm) | `layout/comparator.py` | DRC, LVS and extraction pass, `signoff run signoff/comparator.toml` (comparator_power 8.21 µW at typ); the channel simulates the extracted comparator; its trip point lies 1.1 to 2.5 mV above VREF with about 1.3 mV of hysteresis (comparator bench), which moves only INT's regulation level ([doc/notes/comparator_layout_offset.rst](doc/notes/comparator_layout_offset.rst)) |
| direct_injection | 105.5 µm² (11.3 × 9.3 µm) | `layout/direct_injection.py` | DRC, LVS and extraction pass, `signoff run signoff/direct_injection.toml` |
| packet_generator | 2,231 µm² (59.98 × 37.20 µm) | `layout/packet_generator.py` | DRC, LVS and extraction pass, `signoff run signoff/packet_generator.toml` (packet_charge on the extracted block with the trim DAC as schematic, 4.961 to 5.058 fC at 27 C, every corner at 2.97 and 3.63 V, in the clean-clone CI runs at ae4072c and 72dcd10; packet_rate open); the channel simulates the extracted block; S carries 7.5 fF of wiring, X 1.8 fF, G1 and G2 4.7 and 4.0 fF, the ten phase-logic nets 30 fF ([doc/notes/packet_layout_charge.rst](doc/notes/packet_layout_charge.rst)) |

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
and `make pictures` redraws the committed pictures from them.

## Ports

| Port | Domain | Direction | Use |
|---|---|---|---|
| VDD, VSS | 3.3 V ±10 % | supply | analog blocks, packet fill |
| VDDL | 1.2 V ±10 % | supply | level shifter outputs, counter |
| IN | analog | input | detector cathode; photocurrent flows out of IN |
| IREF | analog | input | 1.00 µA sunk from the bottom of the DAC string (ratiometric) |
| CLK | 3.3 V | input | 20 MHz, 50 % duty |
| TRIM4 to TRIM0 | 3.3 V | input | static trim code; 0 gives the smallest Q0 |
| SHIFT, RSTN, SDIN | 1.2 V | input | shift mode, counter reset (low), serial data from the neighbour |
| SDOUT | 1.2 V | output | serial data to the next channel, retimed on the rising edge of CLKL |

A frame is RSTN low for two clocks, the counted cycles, then SHIFT high for 14 cycles per chained
channel. The most significant state bit is on SDOUT from the rising edge before the first shifting
falling edge, and the bits leave most significant first. The count is decoded from the state with
`model/lfsr.py`. RSTN must be released only after INT regulates (about 25 cycles after power-up at
the typical corner, printed by the channel bench as `settle_ns`).

## Use

The project needs these tools on the PATH: `signoff` (the sign-off command), KLayout, ngspice with XSPICE
and the Icarus d_cosim bridge, xschem, Icarus Verilog, Yosys, and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is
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
| rtl/, tb/ | `lfsr_counter.sv`, its d_cosim wrapper and Icarus testbenches |
| flow/ | the Yosys script that maps the counter onto the kit's cells |
| benches/ | one ngspice deck or Python command per bench, with its configuration fragment |
| model/ | LFSR decoding, the production trim's binary search, and the interpolating search that the benches trim with (same code, fewer runs) |
| signoff/ | `channel.toml`, one configuration for each drawn block, the copied limits, the pending list |
| doc/ | `design_review.rst`, one note per design failure met, `notes/crossed_corners.rst` with its hand-run configuration, layout pictures |
| tests/ | pytest for the Python code and the logic; `cases/` holds the decks written here, `faults/` the planted faults |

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

The figures in the first table come from the whole `signoff run signoff/channel.toml` that
`.ci/run` made on a clean clone of the build before the packet generator was drawn (35 minutes
on 8 cores in all), except where the run column says otherwise. In that run the packet
generator, the trim DAC and the level shifter were simulated as schematics with junction areas
from the kit's device models and estimated wire loads; direct_injection and the comparator
from their extracted layouts. The channel now simulates the extracted packet generator, with
the trim DAC's VLOW sink at 1 µA; the rows rerun on it stand in the second table, and the
others have not been rerun. Rows that are not met stand in [signoff/pending](signoff/pending)
with their reasons.

CC in the packet generator was cut from 5 to 2.4 fF after that run
([doc/notes/packet_rate_vg_kick.rst](doc/notes/packet_rate_vg_kick.rst)). The rows marked
"bench alone" come from `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0`
at each of their corners after the change. The mismatch rows and the other "whole run" rows
were not run again.

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| count_typical | 75 to 85 counts | 80 | typ | whole run |
| count_corners | 75 to 85 counts | 79 to 82 | every corner at 0 and 70 C | whole run |
| packet_charge | 4.90 to 5.10 fC | 5.002 to 5.056 fC | every corner at 2.97 and 3.63 V, trim codes 9 (slow), 16 (typ), 25 (fast) | bench alone |
| packet_charge_mismatch | 4.90 to 5.10 fC | 4.999 to 5.033 fC | typ, 10 samples | whole run |
| packet_drift | ±5 % | −1.47 to +0.72 % | every corner at 0 and 70 C | bench alone |
| dac_range | ≥ 15 % | 15.16 % | fast; 15.30 % typ, 15.38 % slow | bench alone |
| dac_step | ≤ 1 % | 0.996 % | slow; 0.991 % typ, 0.983 % fast | bench alone |
| dac_step_mismatch | ≤ 1 % | 0.994 % | typ, 10 samples | whole run |
| integration_leakage | ≤ 10 pA | 1.23 pA | fast, 70 C; 1.20 pA typ, 1.05 pA slow | whole run |
| input_leakage | ≤ 10 pA | 0.106 pA | fast, 70 C, input stage alone | `signoff run signoff/direct_injection.toml` |
| comparator_power | ≤ 30 µW | 8.21 µW | typ, comparator alone | `signoff run signoff/comparator.toml` |
| power | ≤ 30 µW | 23.59 µW (VDDL 5.98 µW) | typ | whole run |
| packet_rate (own) | ≤ 0.2 % | 0.034 % | fast, gaps of 1 to 1,000 cycles, the DC current into INT and into S taken out | bench alone |
| dark_clamp_margin (own) | > 0 pA | 2.4 to 294 pA | every corner | whole run |
| noise_estimate (own) | ≤ 1.5 fC | 1.37 fC; estimate from .noise plus 2N·kTC0 | slow, 70 C; 1.30 typ, 1.23 fast | whole run |
| decision_delay (own) | ≤ 10 ns | 2.73 ns | slow; 2.41 typ, 2.49 fast | whole run |
| inl, noise, model_agreement, trim_converges | see the limits | not built | | the channel model is not built yet |
| logic_bench, logic_reset, flow_* | see the limits | not built | | the counter's testbench and flow are not built yet |

Rows rerun on the extracted packet generator (`signoff sim signoff/channel.toml BENCH --corner C
--samples 0`; the input stage and the comparator extracted, the trim DAC as schematic):

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| packet_charge | 4.90 to 5.10 fC | 4.974 to 5.058 fC | fast at 2.97 and 3.63 V, trim code 14 | packet, fast |
| packet_charge | 4.90 to 5.10 fC | 4.931 to 5.049 fC | slow at 2.97 and 3.63 V, trim code 2 | packet, slow |
| packet_charge | 4.90 to 5.10 fC | 4.987 to 5.086 fC | typ at 2.97 and 3.63 V, trim code 8 | packet, typ |
| packet_charge | 4.90 to 5.10 fC | 4.931 to 5.086 fC | every corner at 2.97 and 3.63 V, trim codes 2, 8, 14 | `signoff run signoff/packet_generator.toml` |
| packet_drift | ±5 % | −1.28 to +0.62 % | fast at 0 and 70 C | packet, fast |
| packet_drift | ±5 % | −2.77 to +1.47 % | slow at 0 and 70 C | packet, slow |
| packet_drift | ±5 % | −1.91 to +0.99 % | typ at 0 and 70 C | packet, typ |
| dac_range | ≥ 15 % | 15.009 % | fast; 15.219 % typ, 15.38 % slow | dac |
| dac_step | ≤ 1 % | 0.9970 % | slow; 0.9926 % typ, 0.9786 % fast | dac |

The mismatch rows were not rerun. At the slow corner the packet at 70 C is 4.795 fC, below the
4.90 fC headroom line of finding F1 in [doc/design_review.rst](doc/design_review.rst).

The noise estimate at slow, 70 C splits into 2N·kTC0 1.28 fC, the rppd string 0.29 fC, M2's
1/f part 0.26 fC, the well follower 0.24 fC, the white noise of the VG path 0.19 fC, P0's
1/f part 0.07 fC and M1 0.03 fC. The DAC window and its three attempts are in
[doc/notes/trim_step_spread.rst](doc/notes/trim_step_spread.rst). The stretch rows (INL of 4
codes, the untrimmed spread) wait for the model.

The leakage figures include about 1.5 pA (typical) drawn by the 10 TOhm shunt that the
leakage bench needs for its operating point
([doc/notes/leakage_bench_settling.rst](doc/notes/leakage_bench_settling.rst)).

## Layout

| Block | Area | Drawn by | Checks |
|---|---|---|---|
| comparator | 467 µm² (41.85 × 11.16 µm) | `layout/comparator.py` | DRC, LVS and extraction pass, `signoff run signoff/comparator.toml` (comparator_power 8.21 µW at typ); the channel simulates the extracted comparator; its trip point lies 1.1 to 2.5 mV above VREF with about 1.3 mV of hysteresis (comparator bench), which moves only INT's regulation level ([doc/notes/comparator_layout_offset.rst](doc/notes/comparator_layout_offset.rst)) |
| direct_injection | 105.5 µm² (11.3 × 9.3 µm) | `layout/direct_injection.py` | DRC, LVS and extraction pass, `signoff run signoff/direct_injection.toml` |
| packet_generator | 2,231 µm² (59.98 × 37.20 µm) | `layout/packet_generator.py` | DRC, LVS and extraction pass, `signoff run signoff/packet_generator.toml` (packet_charge on the extracted block with the trim DAC as schematic, 4.931 to 5.086 fC at 27 C, every corner at 2.97 and 3.63 V, trim codes 2 (slow), 8 (typ), 14 (fast)); the channel simulates the extracted block; S carries 7.5 fF of wiring, X 1.75 fF, G1 and G2 4.6 and 3.9 fF ([doc/notes/packet_layout_charge.rst](doc/notes/packet_layout_charge.rst)) |

![comparator layout](doc/layout_comparator.png)
![direct_injection layout](doc/layout_direct_injection.png)
![packet_generator layout](doc/layout_packet_generator.png)

In the packet generator the switch drivers stand beside S1 and S2A, SH and S2B in an island of
the W well right of them, and G1 runs 0.9 µm beside X's wire to C0 to give back the charge
that G2's wiring takes from X and M
([doc/notes/packet_layout_step_share.rst](doc/notes/packet_layout_step_share.rst)). The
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

CI runs `.ci/run`: it builds from source, runs `make test`, prints `signoff/pending`, runs
`signoff run` on every configuration in `signoff/` side by side (the channel's first), prints
each log, and ends with its wall time. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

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

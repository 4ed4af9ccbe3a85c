"""Model bench: block runs at the run's corner, then the channel model, its production trim and its noise."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import ngspice, noise, packet
from model import channel, trim

ROOT = Path(__file__).resolve().parent.parent
CODES = range(trim.CODES)
TRIM_VDD = 3.3
TRIM_TEMP = 27

# BLOCK RUNS
SPILL_CODES = (0, 16, 31)
SPILL_SWEEP = (10e-9, 1.21e-6, 15e-9)   # current drawn from X in the spill deck: start, stop, step in A
CAP_CURRENTS = (30e-9, 100e-9, 300e-9, 1e-6)
FOLLOW_CURRENT = 100e-9             # near the end of every spill
# Over a spill W is held by its capacitor, so the island's probe holds W at its DC level; below
# about 1 MHz VG still follows S, and above about 30 MHz S2's resistance hides X.
ISLAND_PROBE = 3e6                  # Hz
FOLLOW_PROBE = 10e6                 # Hz, W and VG following S over a spill of about 20 ns
WELL_STEP = 0.01                    # V, W's step for M2's body factor
CAP_PROBE = 1e6                     # Hz, X, M and S with the switches open
# Newton iterations for an operating point and for each point of a DC sweep (ngspice: 100
# and 50): with fewer, the decks on INT at ff reach a point only through gmin stepping or
# the transient fallback, and at some points through neither
INT_ITERATIONS = ".option itl1=500 itl2=500"
SWITCH_CYCLES = 6
SWITCH_CODE = 16                    # the switch charge moves by about 0.1 % of Q0 from code 0 to 31
SPILL_GUESS = 22e-9                 # spill length before the switch run measures it
GAP_RUNS = ((1, 5), (2, 3), (4, 3))  # packet gap and packets at that gap, in one run
SHUNTS = (5e12, 1e13)               # ngspice's shunt on every node; at 2e13 ff, 0 C found no operating point
INT_SPAN = (0.6, -0.8, -0.02)       # INT's sweep about VREF, from the top down: from, to, step in V
INPUT_SWEEP = (0.0, 0.9, 0.005)     # IN's sweep in V

BIAS_NODES = ("vbp", "vref", "vb", "vclamp", "vbn", "vlow")

# DETECTOR, as benches/sources.spice has it
DETECTOR_C = 100e-15
DETECTOR_R = 10e9

# FRAMES
INL_CURRENTS = [0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9, 12.5e-9, 15e-9, 17.5e-9, 20e-9,
                22.5e-9, 25e-9, 27.5e-9, 30e-9, 32.5e-9, 35e-9, 37.5e-9, 40e-9]
FULL_SCALE = 40e-9
OVERLOAD = 150e-9
LAG_PHOTO = 1e-9
LOW_PHOTO = 0.1e-9


def trim_lines(code, resistance=True):
    """Trim inputs at a code: each bit from {vdd} or 0, through 1 kOhm where asked."""
    lines = []
    for bit in reversed(range(5)):
        level = "{vdd}" if code >> bit & 1 else "0"
        if resistance:
            lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
        else:
            lines.append(f"vtrim{bit} trim{bit} 0 {level}")
    return lines


def alter_code(code, vdd):
    return [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in reversed(range(5))]


def dac_instance():
    pins = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    return [f"xdac vdd 0 iref {pins} vg vb vref vclamp vbn vlow vbp trim_dac",
            "xreference iref 0 reference_current"]


# DECKS

def dac_deck(vdd):
    """Operating point of the trim DAC: the string's taps, and the bias outputs.

    VG carries no DC current, so at code k it stands at tap k (tap 31 is the string's foot,
    IREF). One operating point gives VG at every code; the spill deck checks it at the spill's
    codes through the selector.
    """
    taps = [f"v(xdac.t{tap})" for tap in range(trim.CODES - 1)] + ["v(iref)"]
    lines = [f'.include "{ROOT}/benches/sources.spice"', *dac_instance(), *trim_lines(0, False),
             "vsupply vdd 0 {vdd}", ".control", "op"]
    lines += [f"let code{code}_vg = {tap}" for code, tap in enumerate(taps)]
    lines += ["print " + " ".join(f"code{code}_vg" for code in CODES),
              *[f"let {node}_v = v({node})" for node in BIAS_NODES],
              "print " + " ".join(f"{node}_v" for node in BIAS_NODES), ".endc"]
    return "\n".join(lines)


def spill_deck(vdd, label):
    """The spill held still: DEC high and CLK low close S2, and a current drawn from X runs through
    S2 and M2 into INT, held at VREF. X's, M's and S's levels against the current at three codes,
    and the island's capacitance at S at a few currents.
    """
    lines = [f'.include "{ROOT}/benches/sources.spice"', *dac_instance(), *trim_lines(0, False),
             "xpacket vdd 0 clk dec vg vlow int vbp packet_generator",
             "eint int 0 vref 0 1",
             "vsupply vdd 0 {vdd}", "vclock clk 0 0", "vdec dec 0 {vdd}",
             f"ix 0 xpacket.x dc {SPILL_SWEEP[0]:g}", "iprobe 0 xpacket.s dc 0 ac 1",
             "vwell well 0 0", "rwell well xpacket.w 1e15",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in SPILL_CODES:
        lines += [*alter_code(code, vdd), f"dc ix {SPILL_SWEEP[0]:g} {SPILL_SWEEP[1]:g} {SPILL_SWEEP[2]:g}",
                  f"wrdata spill_{label}_code{code}.txt v(xpacket.x) v(xpacket.m) v(xpacket.s) v(xpacket.w) v(vg)"]
    lines += alter_code(channel.MID_CODE, vdd)
    lines += [f"alter ix dc={FOLLOW_CURRENT:g}", "op", "let s_free = v(xpacket.s)",
              f"let raised = v(xpacket.w) + {WELL_STEP:g}", "print s_free", "alter vwell dc=$&raised",
              f"ac lin 1 {FOLLOW_PROBE:g} {FOLLOW_PROBE:g}",
              "let well_follow = real(v(xpacket.w)/v(xpacket.s))", "let gate_follow = real(v(vg)/v(xpacket.s))",
              "print well_follow gate_follow",
              "alter rwell 1m", "op", "let s_raised = v(xpacket.s)", "print s_raised", "alter rwell 1e15"]
    for index, current in enumerate(CAP_CURRENTS):
        name = f"island{index}"
        lines += [f"alter ix dc={current:g}", "op", f"let {name}_v = v(xpacket.s)", "let well = v(xpacket.w)",
                  f"print {name}_v", "alter vwell dc=$&well", "alter rwell 1m",
                  f"ac lin 1 {ISLAND_PROBE:g} {ISLAND_PROBE:g}", "alter rwell 1e15",
                  f"let {name}_cap = imag(1/v(xpacket.s))/(2*pi*{ISLAND_PROBE:g})", f"print {name}_cap"]
    lines.append(".endc")
    return "\n".join(lines)


def x_cap_deck(vdd, levels):
    """Capacitance of X, M and S with every switch open, X biased through 1 GOhm at each level.

    The switch gates G1 and G2 are held at VDD by the bench, over their drivers: no state of CLK
    and DEC leaves both switches open for longer than the non-overlap.
    """
    lines = [f'.include "{ROOT}/benches/sources.spice"', *dac_instance(), *trim_lines(16, False),
             "xpacket vdd 0 clk dec vg vlow int vbp packet_generator",
             "eint int 0 vref 0 1",
             "vsupply vdd 0 {vdd}", "vclock clk 0 0", "vdec dec 0 0",
             "vopen1 xpacket.g1 0 {vdd}", "vopen2 xpacket.g2 0 {vdd}",
             f"vbias bias 0 {levels[0]:g}", "rbias bias xpacket.x 1e9",
             "iprobe 0 xpacket.x dc 0 ac 1", "iprobe_m 0 xpacket.m dc 0 ac 0", "iprobe_s 0 xpacket.s dc 0 ac 0",
             "* M floats with every switch open; the shunt gives it a DC level and no AC current.",
             ".option rshunt=1e12",
             ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter vbias dc={level:g}", "op", f"let x{index}_v = v(xpacket.x)", f"print x{index}_v",
                  f"ac lin 1 {CAP_PROBE:g} {CAP_PROBE:g}",
                  f"let x{index}_cap = imag(1/v(xpacket.x))/(2*pi*{CAP_PROBE:g})", f"print x{index}_cap"]
    lines += ["alter iprobe acmag=0", "alter iprobe_m acmag=1", f"ac lin 1 {CAP_PROBE:g} {CAP_PROBE:g}",
              f"let m_cap = imag(1/v(xpacket.m))/(2*pi*{CAP_PROBE:g})", "print m_cap",
              "alter iprobe_m acmag=0", "alter iprobe_s acmag=1", f"ac lin 1 {CAP_PROBE:g} {CAP_PROBE:g}",
              f"let s_cap = imag(1/v(xpacket.s))/(2*pi*{CAP_PROBE:g})", "print s_cap", ".endc"]
    return "\n".join(lines)


def switch_deck(vdd, code, level):
    """A packet on every cycle with the end of the spill set by the bench: while S2 is on, an
    ideal switch holds S at the level, as M2 would leave it at the end of the spill. Outside
    the spill S floats, is kicked and leaks through M2 as it does in the loop. The charge into
    INT and into the hold, per cycle, is what the island passes on: the packet for that end level.
    """
    end = packet.rising(SWITCH_CYCLES) + 10e-9
    last = packet.rising(SWITCH_CYCLES - 1)
    middle = "(v(vdd)+v(vlow))/2"
    lines = [f'.include "{ROOT}/benches/sources.spice"', ".options chgtol=1e-16", *dac_instance(), *trim_lines(code),
             "xpacket vdd 0 clk dec vg vlow int_packet vbp packet_generator",
             "vpacket int_packet int 0", "eint int 0 vref 0 1",
             f"vhold hold 0 {level:g}", "shold xpacket.s hold vdd xpacket.g2 spill",
             ".model spill sw(vt=1 vh=0.1 ron=10 roff=1e15)",
             packet.S_START,
             "vsupply vdd 0 {vdd}",
             f"vclock clock_source 0 pulse(0 {{vdd}} {packet.DELAY:g} 1n 1n 24n {packet.PERIOD:g})",
             "rclock clock_source clk 1k",
             f"vdec dec_source 0 pwl({packet.dec_source([1] * SWITCH_CYCLES)})", "rdec dec_source dec 1k",
             "fcharge 0 charge vpacket 1", "fhold 0 charge vhold 1",
             "ccharge charge 0 1f", "rcharge charge 0 1e16", ".ic v(charge)=0",
             f".tran 1n {end:g}", ".control", "run"]
    lines += [f"meas tran mark{cycle} find v(charge) at={packet.rising(cycle) + 10e-9:g}"
              for cycle in range(SWITCH_CYCLES + 1)]
    lines += [f"meas tran close when v(xpacket.g2)={middle} fall=1 from={last:g}",
              f"meas tran open when v(xpacket.g2)={middle} rise=1 from={last + 30e-9:g}",
              "meas tran s_before find v(xpacket.s) at=close", "meas tran vg_before find v(vg) at=close",
              "meas tran w_before find v(xpacket.w) at=close", ".endc"]
    return "\n".join(lines)


def held_bias(bias, vg):
    """The trim DAC's outputs at its own DC levels. Nothing on INT or IN draws DC current from them,
    and with the DAC itself in these sweeps the operating point failed at ff ('trouble with node vbp')."""
    return [f"v{node} {node} 0 {level:.6f}" for node, level in bias.items()] + [f"vvg vg 0 {vg:.6f}"]


def input_deck(vdd, bias, vg, label):
    """M1 with INT held at VREF and IN swept: M1's current against IN's level."""
    lines = [*held_bias(bias, vg),
             "xinput vdd 0 in int vb vclamp vref direct_injection",
             "eint int 0 vref 0 1", "vin in 0 0", "vsupply vdd 0 {vdd}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vin {INPUT_SWEEP[0]:g} {INPUT_SWEEP[1]:g} {INPUT_SWEEP[2]:g}",
             "let m1 = i(vin)", f"wrdata input_{label}.txt m1", ".endc"]
    return "\n".join(lines)


def int_deck(vdd, bias, vg, shunt, label):
    """Everything on INT that draws DC current but the photocurrent: INT swept about VREF.

    The clock is stopped low and DEC low, so the packet generator idles with S floating; IN
    carries only the detector's capacitance, so M1 passes no DC current but IN's leakage.
    ngspice's shunt sits on every node; two runs at two shunts take its share out. The
    comparator takes INT on a gate and stays out: its latch has no DC solution of its own at
    every level of INT (at ff the sweep stopped on its node DECB).
    """
    vref = bias["vref"]
    start, stop, step = vref + INT_SPAN[0], vref + INT_SPAN[1], INT_SPAN[2]
    lines = [*held_bias(bias, vg),
             "xinput vdd 0 in int vb vclamp vref direct_injection",
             "xpacket vdd 0 clk dec vg vlow int vbp packet_generator",
             "cdetector in 0 100f",
             f"vint int 0 {vref:g}", "vsupply vdd 0 {vdd}", "vclock clk 0 0", "vdec dec 0 0",
             f".option rshunt={shunt:g}", INT_ITERATIONS,
             ".nodeset v(xpacket.s)={vdd-1.2}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vint {start:.4f} {stop:.4f} {step:g}",
             "let drawn = -i(vint)", f"wrdata int_{label}_{shunt:.0e}.txt drawn", ".endc"]
    return "\n".join(lines)


def int_cap_deck(vdd, bias, vg):
    """INT's capacitance, everything on it, INT held at VREF through 1 GOhm."""
    lines = [*held_bias(bias, vg),
             "xinput vdd 0 in int vb vclamp vref direct_injection",
             "xcomparator vdd 0 clk int vref vbn dec comparator",
             "xpacket vdd 0 clk dec vg vlow int vbp packet_generator",
             "cdetector in 0 100f",
             f"vint hold 0 {bias['vref']:g}", "rint hold int 1e9", "iprobe 0 int dc 0 ac 1",
             "vsupply vdd 0 {vdd}", "vclock clk 0 0", "vdec dec 0 0",
             ".option rshunt=1e13", INT_ITERATIONS, ".nodeset v(xpacket.s)={vdd-1.2}",
             ".control", "op", f"ac lin 1 {CAP_PROBE:g} {CAP_PROBE:g}",
             f"let int_cap = imag(1/v(int))/(2*pi*{CAP_PROBE:g})", "print int_cap", ".endc"]
    return "\n".join(lines)


# READING

def table(name, columns):
    """Columns of a table that wrdata wrote in the run folder, by the names given (sweep first)."""
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from None
    if len(lines) < 3:
        raise ngspice.SimulationError(f"{name} holds no table")
    width = len(lines[0].split())
    if width != len(columns):
        raise ngspice.SimulationError(f"{name} has {width} columns, expected {len(columns)}")
    rows = []
    for line in lines[1:]:
        try:
            row = [float(value) for value in line.split()]
        except ValueError:
            raise ngspice.SimulationError(f"{name}: unreadable line {line!r}") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise ngspice.SimulationError(f"{name}: unreadable line {line!r}")
        rows.append(row)
    return {column: [row[index] for row in rows] for index, column in enumerate(columns)}


# BLOCK FIGURES

SWITCH_SPREAD = 0.02                # largest spread of three packets read as jitter about a settled value
SLOWEST_SETTLING = 0.8              # largest ratio of one packet's change to the one before it


def settled(charges):
    """Steady packet from the last three of a run.

    With the S hold of the switch run the packets jitter by about 0.2 % from cycle to cycle
    (up to 1 % with M2's well on VDD), so three that agree within SWITCH_SPREAD give their
    mean, and the bench prints their spread. Otherwise they must settle
    geometrically, and the limit is extrapolated as the packet bench does; the bench accepts
    a slower ratio than the packet bench (up to SLOWEST_SETTLING), because with M2's well on
    VDD the packets settle at about 0.6 a packet and the model must still give its figures.
    """
    if len(charges) < 3:
        raise ValueError(f"need three packets, got {len(charges)}")
    first, second, third = charges[-3:]
    mean = (first + second + third) / 3
    if mean > 0 and max(first, second, third) - min(first, second, third) <= SWITCH_SPREAD * mean:
        return mean
    before, after = second - first, third - second
    if before == 0 or not 0 < after / before < SLOWEST_SETTLING:
        raise ValueError(f"the packets {first:.5f}, {second:.5f}, {third:.5f} do not settle")
    ratio = after / before
    return third + after * ratio / (1 - ratio)


@dataclass
class Packets:
    """The packet at every code at one supply and temperature, and the figures it rests on."""
    vdd: float
    vg: list
    bias: dict                      # the trim DAC's bias outputs, V
    c_x: float
    c_m: float
    c_island: float
    spill_ns: float
    ends: dict                      # code: (V_X, V_M, V_S, I_M2) at the end of the spill
    q_switch: float                 # charge the switches add, C
    q0: list


def spill_for(code, sweep, c_x, c_m, island, duration, offset=0.0, follow=0.0):
    """The spill at one of SPILL_CODES, from the DC sweep of X, M and S against the current."""
    current = sweep["current"]
    m2 = channel.Curve(sweep["s"], current, logarithmic=True)
    # S2A's and S2B's resistance at 100 nA, near the end of every spill
    near = min(range(len(current)), key=lambda index: abs(current[index] - 100e-9))
    r_a = (sweep["x"][near] - sweep["m"][near]) / current[near]
    r_b = (sweep["m"][near] - sweep["s"][near]) / current[near]
    if min(r_a, r_b) <= 0:
        raise channel.ModelError(f"code {code}: S2's halves read {r_a:.3g} and {r_b:.3g} Ohm")
    if min(island.ys) <= c_x + c_m:
        raise channel.ModelError(f"the island ({min(island.ys):.3g} F) is smaller than X and M together")
    c_s = channel.Curve(island.xs, [value - c_x - c_m for value in island.ys])   # against M2's current
    spill = channel.Spill(c_x, c_m, c_s, r_a, r_b, m2, duration, offset, follow)
    w_level = channel.Curve(current, sweep["w"])
    return spill, w_level


def packets(vdd, temp, label):
    """Q0 at every code: C_X (VDD - V_X,end) + q_switch, V_X,end from the spill on M2's DC curve."""
    conditions = {"vdd": vdd, "temp": temp}

    # TRIM DAC
    dac = ngspice.run(dac_deck(vdd), f"model_dac_{label}", **conditions)
    vg = [ngspice.one(dac, f"code{code}_vg") for code in CODES]
    bias = {node: ngspice.one(dac, f"{node}_v") for node in BIAS_NODES}

    # SPILL AT REST
    values = ngspice.run(spill_deck(vdd, label), f"model_spill_{label}", **conditions)
    sweeps = {code: table(f"spill_{label}_code{code}.txt", ["current", "x", "m", "s", "w", "vg"])
              for code in SPILL_CODES}
    for code, sweep in sweeps.items():
        if abs(sweep["vg"][0] - vg[code]) > 0.5e-3:
            raise ngspice.SimulationError(f"VG at code {code} is {sweep['vg'][0]:.4f} V through the selector "
                                          f"and {vg[code]:.4f} V at its tap")
    island = channel.Curve(CAP_CURRENTS, [ngspice.one(values, f"island{index}_cap") for index in range(len(CAP_CURRENTS))])
    well_follow, gate_follow = ngspice.one(values, "well_follow"), ngspice.one(values, "gate_follow")
    body = (ngspice.one(values, "s_raised") - ngspice.one(values, "s_free")) / WELL_STEP
    follow = gate_follow + body * well_follow

    # X AND M WITH THE SWITCHES OPEN
    levels = [vdd - 1.0, vdd - 0.5, vdd]
    values = ngspice.run(x_cap_deck(vdd, levels), f"model_caps_{label}", **conditions)
    c_x_curve = channel.Curve([ngspice.one(values, f"x{index}_v") for index in range(len(levels))],
                              [ngspice.one(values, f"x{index}_cap") for index in range(len(levels))])
    c_m = ngspice.one(values, "m_cap")

    def ends(duration, starts, gate_offset=0.0, well_offset=0.0):
        found = {}
        for code in SPILL_CODES:
            sweep = sweeps[code]
            c_x = c_x_curve.mean(sweep["x"][0], vdd)
            spill, w_level = spill_for(code, sweep, c_x, c_m, island, duration,
                                       gate_offset + body * well_offset, follow)
            found[code] = spill.end(vdd, w_level(FOLLOW_CURRENT) + well_offset, starts[code])
        return found

    # FIRST GUESS, THEN THE SWITCH RUN
    guess = ends(SPILL_GUESS, {code: channel.Curve(sweeps[code]["current"], sweeps[code]["s"])(100e-9)
                               for code in SPILL_CODES})
    level = guess[SWITCH_CODE][0]
    values = ngspice.run(switch_deck(vdd, SWITCH_CODE, level), f"model_switch_{label}", **conditions)
    marks = [ngspice.one(values, f"mark{cycle}") for cycle in range(SWITCH_CYCLES + 1)]
    charges = [later - earlier for earlier, later in zip(marks, marks[1:])]
    charge = settled(charges) * 1e-15
    print(f"{label}_switch_spread_pct = {(max(charges[-3:]) - min(charges[-3:])) / charge * 1e-13:.4f}")
    duration = ngspice.one(values, "open") - ngspice.one(values, "close")
    if not 10e-9 < duration < 25e-9:
        raise ngspice.SimulationError(f"the spill lasted {duration * 1e9:.2f} ns")
    # S, VG and W start each spill this far from where the last one ended S and from their
    # DC levels, at every code alike
    below = level - ngspice.one(values, "s_before")
    gate_offset = ngspice.one(values, "vg_before") - vg[SWITCH_CODE]
    well_offset = ngspice.one(values, "w_before") - channel.Curve(sweeps[SWITCH_CODE]["current"],
                                                                  sweeps[SWITCH_CODE]["w"])(FOLLOW_CURRENT)

    # END OF THE SPILL
    found = ends(duration, {code: guess[code][0] - below for code in SPILL_CODES}, gate_offset, well_offset)

    # SWITCH CHARGE
    # The switch run ends X and M at the hold; the spill ends X at V_X and M below it, at V_M.
    x_end, m_end = found[SWITCH_CODE][0], found[SWITCH_CODE][1]
    q_switch = (charge - c_x_curve.mean(level, vdd) * (vdd - level)
                - c_m * (x_end - level) + c_m * (x_end - m_end))

    # EVERY CODE
    vsg = channel.Curve([vg[code] for code in SPILL_CODES], [found[code][0] - vg[code] for code in SPILL_CODES])
    q0 = []
    for code in CODES:
        x_end = vg[code] + vsg(vg[code])
        q0.append(channel.packet_charge(vdd, x_end, c_x_curve.mean(x_end, vdd), q_switch))
    return Packets(vdd, vg, bias, c_x_curve.mean(found[channel.MID_CODE][0], vdd), c_m,
                   island(found[channel.MID_CODE][3]), duration, found, q_switch, q0)


def loop_parts(vdd, temp, label, bias, vg):
    """M1's curve, the current that everything else draws from INT, and INT's capacitance."""
    conditions = {"vdd": vdd, "temp": temp}
    ngspice.run(input_deck(vdd, bias, vg, label), f"model_input_{label}", **conditions)
    found = table(f"input_{label}.txt", ["level", "current"])
    # Where IN is high, M1 passes less than IN's own junctions leak and the sum turns negative;
    # the curve keeps the points where M1's current is positive.
    kept = [(level, current) for level, current in zip(found["level"], found["current"]) if current > 0]
    if len(kept) < 10:
        raise ngspice.SimulationError("M1 passes no current from INT to IN over the sweep")
    m1 = channel.Curve([level for level, _ in kept], [current for _, current in kept], logarithmic=True)

    drawn = []
    for shunt in SHUNTS:
        ngspice.run(int_deck(vdd, bias, vg, shunt, label), f"model_int_{label}_{shunt:.0e}", **conditions)
        drawn.append(table(f"int_{label}_{shunt:.0e}.txt", ["level", "drawn"]))
    if drawn[0]["level"] != drawn[1]["level"]:
        raise ngspice.SimulationError("the two INT sweeps have different levels")
    int_current = channel.Curve(drawn[0]["level"], without_shunt(drawn[0]["drawn"], drawn[1]["drawn"], *SHUNTS))

    values = ngspice.run(int_cap_deck(vdd, bias, vg), f"model_int_cap_{label}", **conditions)
    return m1, int_current, ngspice.one(values, "int_cap")


def without_shunt(first, second, shunt_first, shunt_second):
    """Currents with ngspice's shunt taken out: each is I + k/R, so I = (R2 I2 - R1 I1) / (R2 - R1)."""
    if len(first) != len(second) or shunt_first == shunt_second:
        raise ValueError("two sweeps at two different shunts are needed")
    return [(shunt_second * late - shunt_first * early) / (shunt_second - shunt_first)
            for early, late in zip(first, second)]


def rate_curve(code):
    """Packet against the gap before it, over the packet at a gap of 1, from one short packet run.

    Returns the curve and the packet at a gap of 1.
    """
    gaps = [gap for gap, count in GAP_RUNS for _ in range(count)]
    name = "model_gaps"
    values = ngspice.run(packet.deck(code, gaps), name)
    packet.operating_point_held(name)
    charges, found, start = packet.charges(values, len(gaps)), {}, 0
    for gap, count in GAP_RUNS:
        found[gap] = settled(charges[start:start + count]) * 1e-15
        start += count
        print(f"q0_tran_gap{gap}_fc = {found[gap] * 1e15:.5f}")
    first = GAP_RUNS[0][0]
    return channel.Curve(list(found), [charge / found[first] for charge in found.values()]), found[first]


def dark_state(loop):
    """INT and IN after a long dark period: IN at its dark level, INT where nothing more moves it.

    When everything on INT draws current the loop holds INT at VREF; when more flows in, INT
    rises until the upper clamp takes it.
    """
    v_in = loop.in_level(0.0)
    m1_current = v_in / loop.r_shunt
    if m1_current + loop.int_current(loop.vref) >= 0:
        return channel.State(v_int=loop.vref, v_in=v_in, settled=True)
    top = loop.int_current.xs[-1]
    if m1_current + loop.int_current(top) < 0:
        raise channel.ModelError("nothing holds INT below the top of its sweep in the dark")
    level = channel.solve(lambda one: m1_current + loop.int_current(one), loop.vref, top)
    return channel.State(v_int=level, v_in=v_in, settled=True)


def build(parts, loop, rate):
    """The channel model from the packets at every code and the loop's parts."""
    m1, int_current, c_int = loop
    return channel.Channel(q0=parts.q0, rate=rate, vref=parts.bias["vref"], c_int=c_int, int_current=int_current,
                           m1=m1, c_in=DETECTOR_C, r_shunt=DETECTOR_R)


def report_packets(parts, label):
    print(f"{label}_c_x_ff = {parts.c_x * 1e15:.4f}")
    print(f"{label}_c_m_ff = {parts.c_m * 1e15:.4f}")
    print(f"{label}_island_ff = {parts.c_island * 1e15:.3f}")
    print(f"{label}_spill_ns = {parts.spill_ns * 1e9:.3f}")
    for code, (x_end, _, _, current) in parts.ends.items():
        print(f"{label}_code{code}_vsg_end_mv = {(x_end - parts.vg[code]) * 1e3:.2f}")
        print(f"{label}_code{code}_i_end_na = {current * 1e9:.2f}")
    print(f"{label}_q_switch_fc = {parts.q_switch * 1e15:.4f}")
    for code in (0, channel.MID_CODE, trim.CODES - 1):
        print(f"{label}_code{code}_q0_fc = {parts.q0[code] * 1e15:.5f}")


def main():
    corner = ngspice.corner()
    flat = channel.Curve([1, 2], [1.0, 1.0])

    # BLOCK RUNS AT THE TRIM'S CONDITIONS AND AT THE RUN'S
    trim_parts = packets(TRIM_VDD, TRIM_TEMP, "trim")
    trim_loop = loop_parts(TRIM_VDD, TRIM_TEMP, "trim", trim_parts.bias, trim_parts.vg[channel.MID_CODE])
    if corner["vdd"] == TRIM_VDD and corner["temp"] == TRIM_TEMP:
        parts, loop = trim_parts, trim_loop
    else:
        parts = packets(corner["vdd"], corner["temp"], "run")
        loop = loop_parts(corner["vdd"], corner["temp"], "run", parts.bias, parts.vg[channel.MID_CODE])
    report_packets(trim_parts, "trim")
    if parts is not trim_parts:
        report_packets(parts, "run")

    # RATE AND THE TRANSIENT PACKET, AT THE CODE A FLAT-RATE TRIM GIVES
    rate_code, _, _ = channel.production_trim(build(trim_parts, trim_loop, flat))
    rate, transient = rate_curve(rate_code)
    model_q0 = parts.q0[rate_code]
    print(f"agreement_code = {rate_code}")
    print(f"q0_model_fc = {model_q0 * 1e15:.5f}")
    print(f"q0_tran_fc = {transient * 1e15:.5f}")
    print(f"q0_error_pct = {abs(model_q0 - transient) / transient * 100:.4f}")

    # PRODUCTION TRIM AT 3.3 V AND 27 C
    trimmed = build(trim_parts, trim_loop, rate)
    code, counted, error = channel.production_trim(trimmed)
    searched, _, _ = trim.interpolated(lambda one: channel.count(trimmed, one, channel.TRIM_PHOTO, channel.TRIM_CYCLES),
                                       channel.TRIM_TARGET, -channel.TRIM_TARGET * 0.01, rising=False)
    print(f"trim_code = {code}")
    print(f"interpolated_trim_code = {searched}")
    if searched != code:
        raise channel.ModelError(f"the interpolating search ends on code {searched}, the binary search on {code}")
    print(f"trim_count = {counted}")
    print(f"trim_error_pct = {abs(error):.4f}")
    print(f"untrimmed_pct = {(parts.q0[channel.MID_CODE] - channel.NOMINAL_Q0) / channel.NOMINAL_Q0 * 100:.3f}")

    # FRAMES AT THE RUN'S CONDITIONS
    model = build(parts, loop, rate)
    print(f"int_cap_ff = {model.c_int * 1e15:.2f}")
    print(f"int_leak_pa = {model.int_current(model.vref) * 1e12:.3f}")
    print(f"in_dark_v = {model.in_level(0.0):.4f}")
    print(f"in_full_scale_v = {model.in_level(FULL_SCALE):.4f}")
    counts = [channel.count(model, code, photo) for photo in INL_CURRENTS]
    for photo, value in zip(INL_CURRENTS, counts):
        print(f"count_{photo * 1e9:g}na".replace(".", "p") + f" = {value}")
    print(f"inl_codes = {channel.endpoint_inl(INL_CURRENTS, counts):.3f}")

    # AFTER OVERLOAD AND AFTER DARK
    reference, _ = channel.frame(model, code, LAG_PHOTO, channel.FRAME_CYCLES, channel.regulated(model, LAG_PHOTO))
    _, state = channel.frame(model, code, OVERLOAD, channel.FRAME_CYCLES, channel.regulated(model, LAG_PHOTO))
    after, _ = channel.frame(model, code, LAG_PHOTO, channel.FRAME_CYCLES, state)
    print(f"overload_int_v = {state.v_int:.4f}")
    print(f"count_1na_after_overload = {after}")
    print(f"overload_lag_counts = {after - reference}")
    low, _ = channel.frame(model, code, LOW_PHOTO, channel.FRAME_CYCLES, channel.regulated(model, LOW_PHOTO))
    dark = dark_state(model)
    after_dark, _ = channel.frame(model, code, LOW_PHOTO, channel.FRAME_CYCLES, dark)
    print(f"dark_int_above_vref_mv = {(dark.v_int - model.vref) * 1e3:.2f}")
    print(f"count_0p1na_after_dark = {after_dark}")
    print(f"dark_lag_counts = {after_dark - low}")

    # NOISE AT FULL SCALE
    full = counts[INL_CURRENTS.index(FULL_SCALE)]
    q0 = FULL_SCALE * channel.FRAME_CYCLES * channel.PERIOD / full
    # M2 biased where the model ends the spill at mid-span
    shares, _ = noise.contributions(packets=full, i_end=parts.ends[channel.MID_CODE][3])
    terms = channel.noise_terms(FULL_SCALE, channel.FRAME_CYCLES * channel.PERIOD, q0, parts.c_x, corner["temp"],
                                {name: value * 1e-15 for name, value in shares.items()})
    for name, value in terms.items():
        print(f"noise_{name}_fc = {math.sqrt(value) * 1e15:.4f}")
    print(f"noise_fc = {channel.circuit_noise(terms) * 1e15:.4f}")
    print("note: noise_fc is an estimate: 2N·kTC0 with the model's N and C0, and the .noise terms of the "
          "noise bench's deck run here at the model's end-of-spill current; detector shot noise and "
          "quantisation are left out")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, channel.ModelError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

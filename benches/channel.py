"""Channel bench: trim, let the loop settle, count 200 cycles at 40 nA, shift the state out, decode."""

import sys
from pathlib import Path

from benches import cosim, ngspice, packet
from model import lfsr

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
DELAY = 10e-9               # first rising edge of CLK
COUNTED = 200               # falling edges counted after RSTN is released
RELEASE = 35                # rising edge at which RSTN is released: the first packet comes by the 31st
PHOTO = 40e-9
SAMPLE_AHEAD = 3e-9         # SDOUT is read this long before each shifting edge


def rising(cycle):
    return DELAY + 0.5e-9 + cycle * PERIOD


def falling(cycle):
    return rising(cycle) + PERIOD / 2


def timeline(release=RELEASE, counted=COUNTED):
    """Times of the reset release, the count window, the shift and the SDOUT samples."""
    release_at = rising(release) + 5e-9
    shift_at = rising(release + counted) + 5e-9
    samples = [falling(release + counted + bit) - SAMPLE_AHEAD for bit in range(lfsr.BITS)]
    return {
        "release": release_at,
        "shift": shift_at,
        "state": shift_at - 2e-9,
        "samples": samples,
        "stop": falling(release + counted + lfsr.BITS) + 5e-9,
    }


def deck(code, vddl, photo=PHOTO, release=RELEASE, counted=COUNTED):
    times = timeline(release, counted)
    trim_bits = " ".join(f"{{{'vdd' if code >> bit & 1 else 0}}}" for bit in reversed(range(5)))
    pins = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    lines = [
        f'.include "{ROOT}/spice/channel.spice"',
        f'.include "{ROOT}/benches/sources.spice"',
        cosim.include(),
        "",
        "* CHANNEL",
        f"xdut vdd 0 vddl in iref clk {pins} shift rstn sdin sdout channel",
        f"xdetector in 0 detector photo={photo}",
        "xreference iref 0 reference_current",
        "csdout sdout 0 5f",
        "",
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vlogic vddl 0 {vddl}",
        "",
        "* CLOCK AND CONTROLS",
        f"vclock clock_source 0 pulse(0 {{vdd}} {DELAY} 1n 1n 24n {PERIOD})",
        "rclock clock_source clk 1k",
    ]
    for name, level in zip(pins.split(), trim_bits.split()):
        lines += [f"v{name} {name}_source 0 {level}", f"r{name} {name}_source {name} 1k"]
    lines += [
        f"vrstn rstn_source 0 pwl(0 0 {times['release']} 0 {times['release'] + 1e-9} {{vddl}})",
        "rrstn rstn_source rstn 1k",
        f"vshift shift_source 0 pwl(0 0 {times['shift']} 0 {times['shift'] + 1e-9} {{vddl}})",
        "rshift shift_source shift 1k",
        "vsdin sdin_source 0 0",
        "rsdin sdin_source sdin 1k",
        "",
        "* POWER-UP",
        "* INT and IN start at 0 V, as after power-up or a stopped clock. X and S float in DC",
        "* while a spill phase is open; 1 TOhm from every node gives the operating point a solution",
        "* (10 TOhm found none at slow, 70 C). It draws at most 1.2 pA from INT, 0.003 %",
        "* of the photocurrent. With INT at 0 V the operating point also needs W and M near their",
        "* working level.",
        ".option rshunt=1e12",
        ".ic v(xdut.int)=0 v(in)=0 v(xdut.xpacket.w)={vdd-0.55} v(xdut.xpacket.m)={vdd-0.55}",
        "",
        "* The count is in whole packets: reltol 3e-4 (1e-3 stopped at typ, 0 C with 'timestep too small').",
        ".options reltol=3e-4",
        "",
        f".tran 1n {times['stop']}",
        ".control",
        "run",
        f"meas tran settle_time when v(xdut.dec)={{vdd/2}} fall=1 from={PERIOD}",
    ]
    for index, when in enumerate(times["samples"]):
        lines.append(f"meas tran sdout_{index} find v(sdout) at={when}")
    for bit in range(lfsr.BITS):
        lines.append(f"meas tran state_{bit} find v(xdut.state{bit}) at={times['state']}")
    lines.append(".endc")
    return "\n".join(lines)


def bits(values, prefix, count, vddl):
    """Logic levels of the measured voltages prefix_0 .. prefix_{count-1}; a level near mid-rail is an error."""
    found = []
    for index in range(count):
        level = ngspice.one(values, f"{prefix}_{index}")
        if 0.25 * vddl < level < 0.75 * vddl:
            raise ngspice.SimulationError(f"{prefix}_{index} is {level:.3f} V, neither 0 nor 1")
        found.append(int(level > vddl / 2))
    return found


def main():
    corner = ngspice.corner()

    # TRIM
    code, _ = packet.trimmed()

    # CHANNEL
    values = ngspice.run(deck(code, corner["vddl"]), "channel", minutes=40)
    packet.operating_point_held("channel")
    settle = ngspice.one(values, "settle_time")
    if settle >= timeline()["release"]:
        raise ngspice.SimulationError(f"the loop settled at {settle * 1e9:.0f} ns, after RSTN was released")
    print(f"settle_ns = {settle * 1e9:.1f}")

    # DECODE
    serial = lfsr.decode_serial(bits(values, "sdout", lfsr.BITS, corner["vddl"]))
    state = lfsr.state_of(reversed(bits(values, "state", lfsr.BITS, corner["vddl"])))
    if lfsr.decode(state) != serial:
        raise ngspice.SimulationError(f"SDOUT gave {serial} counts but STATE held {lfsr.decode(state)}")
    print(f"count = {serial}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, lfsr.DecodeError, ValueError) as error:
        print(f"channel bench: {error}", file=sys.stderr)
        sys.exit(1)

"""Noise bench: circuit noise per 2 ms frame at 40 nA, an estimate from .noise at the end-of-spill bias plus 2N·kTC0."""

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import ngspice, packet

ROOT = Path(__file__).resolve().parent.parent
FRAME = 2e-3
PHOTO = 40e-9
Q0 = 5.00e-15               # the specification's packet
PACKETS = PHOTO * FRAME / Q0
BOLTZMANN = 1.380649e-23
MID_CODE = 16
SWEEP = "dec 10 0.1 10meg"
FIT_BAND = (0.1, 1e3)       # below the poles of S and VG, where the frame weight lies
FIT_TOLERANCE = 0.10        # largest relative miss of the fit in its band
C0_PROBE = 1e6              # Hz
PERIOD = 50e-9
DELAY = 10e-9               # first rising edge of CLK
SPILLS = 5
END_AHEAD = 0.5e-9          # the end-of-spill current is read this long before the rising edge
STEADY = 0.05               # largest change of the end current between the last two spills
RAILS = {"vdd", "vss", "0", "gnd"}


# NETLIST

@dataclass
class Device:
    name: str
    model: str
    nets: list

    @property
    def kind(self):
        model = self.model.lower()
        if model.endswith("pmos"):
            return "pmos"
        if model.endswith("nmos"):
            return "nmos"
        if model.startswith("rppd"):
            return "rppd"
        return model

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        """Drain and source nets; extracted netlists may give them in either order."""
        return {self.nets[0], self.nets[2]}

    @property
    def bulk(self):
        return self.nets[3]


@dataclass
class Cell:
    name: str
    ports: list
    devices: list

    def nets(self):
        return {net for device in self.devices for net in device.nets} | set(self.ports)


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_cells(text):
    """{cell name: Cell} of the subcircuits in a SPICE netlist, with their X devices, names in lower case."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = Cell(words[1], ports, [])
            cells[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise ValueError(f"device line without nets in {current.name}: {line}")
            current.devices.append(Device(words[0], nets[-1], nets[:-1]))
    return cells


def cell(cells, name):
    if name not in cells:
        raise ValueError(f"the netlist has no subcircuit {name}")
    return cells[name]


def transfer_devices(packet_cell):
    """M2: every pMOS of the packet generator with its channel on INT and its gate on VG."""
    found = [device for device in packet_cell.devices
             if device.kind == "pmos" and device.gate == "vg" and "int" in device.channel and len(device.nets) == 4]
    if not found:
        raise ValueError("no pMOS in packet_generator has its channel on INT and its gate on VG (M2)")
    sources = {net for device in found for net in device.channel - {"int"}}
    if len(sources) != 1:
        raise ValueError(f"the M2 devices do not share one source net: {sorted(sources)}")
    return found, sources.pop()


def replica_devices(dac_cell):
    """P0: the diode-connected pMOS from VDD whose drain feeds the rppd string, and its string.

    Returns the P0 devices, their diode node and the string's rppd devices, which are
    found by walking rppd from the diode node to IREF without crossing a rail.
    """
    resistors = [device for device in dac_cell.devices if device.kind == "rppd"]
    ends = {net for device in resistors for net in device.nets[:2]}
    diodes = [device for device in dac_cell.devices
              if device.kind == "pmos" and len(device.nets) == 4 and device.channel == {device.gate, "vdd"}
              and device.gate in ends]
    nodes = {device.gate for device in diodes}
    if len(nodes) != 1:
        raise ValueError(f"expected one diode-connected pMOS node from VDD on the rppd string in trim_dac (P0), found {sorted(nodes)}")
    node = nodes.pop()
    string, reached, frontier, seen = [], False, [node], {node}
    while frontier:
        net = frontier.pop()
        if net == "iref":
            reached = True
            continue
        for device in resistors:
            if net in device.nets[:2] and device not in string:
                string.append(device)
                for other in device.nets[:2]:
                    if other not in seen and other not in RAILS:
                        seen.add(other)
                        frontier.append(other)
    if not reached:
        raise ValueError(f"the rppd string from P0's node {node} does not reach IREF")
    return diodes, node, string


def input_devices(input_cell):
    """M1: every nMOS of the input stage with its channel between IN and INT."""
    found = [device for device in input_cell.devices
             if device.kind == "nmos" and device.channel == {"in", "int"} and len(device.nets) == 4]
    if not found:
        raise ValueError("no nMOS in direct_injection has its channel between IN and INT (M1)")
    return found


def well_node(packet_cell, dac_cell, transfer):
    """The node that holds M2's well apart from its source, or None when the netlist has none."""
    if any("w" in one.nets() for one in (packet_cell, dac_cell)):
        return "w"
    bulks = {device.bulk for device in transfer} - {"vdd"}
    sources = {net for device in transfer for net in device.channel - {"int"}}
    separate = bulks - sources
    return separate.pop() if len(separate) == 1 else None


def follower_devices(cells, well, transfer):
    """The W follower: every MOS with its channel on W, which must include one whose gate is VG.

    Returns {cell name: [devices]}.
    """
    found = {}
    for one in cells:
        devices = [device for device in one.devices
                   if device.kind in ("pmos", "nmos") and len(device.nets) == 4 and well in device.channel
                   and not (one.name == "packet_generator" and device in transfer)]
        if devices:
            found[one.name] = devices
    if not any(device.gate == "vg" for devices in found.values() for device in devices):
        raise ValueError(f"the netlist has a node {well.upper()} but no device on it with its gate on VG (the W follower)")
    return found


# SPECTRA

def read_spectra(path):
    """Frequencies and {vector name: values} from an ASCII rawfile that ngspice wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no spectrum file {path}")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} is not an ASCII rawfile of spectra") from None
    if names[0] != "frequency" or points < 2 or len(words) != points * (count + 1):
        raise ValueError(f"{path} holds {len(words)} numbers, not {points} points of {count} vectors over frequency")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is out of place")
        for column, word in zip(columns, row[1:]):
            value = float(word)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{path}: {word} is not a noise density")
            column.append(value)
    return columns[0], dict(zip(names[1:], columns[1:]))


def device_totals(spectra):
    """{device path: density} of the per-device totals, checked to add up to the output noise.

    ngspice names a device's total onoise_<letter>.<instance path>.<inner name> and
    each of its parts by that name with a suffix.
    """
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in spectra or not names:
        raise ValueError("the spectra hold no output noise or no per-device noise")
    totals = {}
    for name in names:
        if not any(name != other and name.startswith((other + "_", other + " ")) for other in names):
            totals[name.removeprefix("onoise_").split(".", 1)[1]] = spectra[name]
    output = spectra["onoise_spectrum"]
    for point, value in enumerate(output):
        summed = math.sqrt(sum(density[point] ** 2 for density in totals.values()))
        if abs(summed - value) > 1e-6 * value + 1e-30:
            raise ValueError(f"the device noise adds up to {summed:.6e}, not the output's {value:.6e}, at point {point}")
    return totals


def group_psd(totals, members):
    """Power density of the devices whose paths start with one of members, in units²/Hz."""
    chosen = [path for path in totals if any(path == member or path.startswith(member + ".") for member in members)]
    if not chosen:
        raise ValueError(f"no noise vector for {sorted(members)}")
    points = len(next(iter(totals.values())))
    return [sum(totals[path][point] ** 2 for path in chosen) for point in range(points)], chosen


def interpolated(freqs, psd):
    """Density at any frequency: log-log between the samples, held at the ends."""
    if len(freqs) != len(psd) or len(freqs) < 2 or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ValueError("a spectrum needs rising frequencies with one density each")

    def density(frequency):
        if frequency <= freqs[0]:
            return psd[0]
        if frequency >= freqs[-1]:
            return psd[-1]
        index = bisect.bisect_right(freqs, frequency)
        low, high = psd[index - 1], psd[index]
        share = math.log(frequency / freqs[index - 1]) / math.log(freqs[index] / freqs[index - 1])
        if low > 0 and high > 0:
            return low * (high / low) ** share
        return low + (high - low) * share
    return density


@dataclass
class Flicker:
    amplitude: float        # density at 1 Hz, units²/Hz
    alpha: float
    floor: float            # white floor, units²/Hz
    worst: float            # largest relative miss in the band

    def __call__(self, frequency):
        return self.amplitude * frequency ** -self.alpha


def fit_flicker(freqs, psd, band=FIT_BAND):
    """A/f^alpha + B fitted to a power density over the band, by least relative squares."""
    points = [(f, s) for f, s in zip(freqs, psd) if band[0] * (1 - 1e-9) <= f <= band[1] * (1 + 1e-9)]
    if len(points) < 8:
        raise ValueError(f"only {len(points)} points of the spectrum lie in {band[0]:g} to {band[1]:g} Hz")
    if any(s <= 0 for _, s in points):
        raise ValueError("the spectrum has no noise in the fit band")

    def solve(alpha):
        a = [f ** -alpha / s for f, s in points]
        b = [1 / s for _, s in points]
        saa, sab, sbb = sum(x * x for x in a), sum(x * y for x, y in zip(a, b)), sum(y * y for y in b)
        sa, sb = sum(a), sum(b)
        determinant = saa * sbb - sab * sab
        amplitude = (sa * sbb - sb * sab) / determinant if determinant > 0 else -1
        floor = (sb * saa - sa * sab) / determinant if determinant > 0 else -1
        if floor < 0 or amplitude < 0:
            amplitude, floor = sa / saa, 0.0
            if sa * sa / saa < sb * sb / sbb:
                amplitude, floor = 0.0, sb / sbb
        cost = sum((amplitude * x + floor * y - 1) ** 2 for x, y in zip(a, b))
        return cost, amplitude, floor

    alphas = [0.3 + 0.01 * step for step in range(221)]
    best = min(alphas, key=lambda alpha: solve(alpha)[0])
    low, high = best - 0.01, best + 0.01
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    alpha = (low + high) / 2
    _, amplitude, floor = solve(alpha)
    worst = max(abs((amplitude * f ** -alpha + floor) / s - 1) for f, s in points)
    if amplitude <= 0 or worst > FIT_TOLERANCE:
        raise ValueError(f"the spectrum does not follow A/f^alpha + B from {band[0]:g} to {band[1]:g} Hz "
                         f"(alpha {alpha:.3f}, worst miss {worst:.1%})")
    return Flicker(amplitude, alpha, floor, worst)


# FRAME

def frame_variance(psd, period=FRAME, cycles=256, steps=64, top=1e12, tail_points=4000):
    """Half the variance of the difference of two consecutive frame means of a noise with one-sided density psd(f).

    That is the integral of psd(f)·sinc²(πfT)·(1 − cos 2πfT) df. In x = πfT the weight is
    2 sin⁴x / x². It is integrated exactly over the first cycles of sin⁴x and by its mean,
    3 / (4x²), above them; the density is held at its value at top beyond top.
    """
    scale = math.pi * period
    step = math.pi / steps
    count = cycles * steps
    total = 0.0
    for index in range(1, count + 1):
        x = index * step
        weight = 1 if index == count else (4 if index % 2 else 2)
        total += weight * psd(x / scale) * 2 * math.sin(x) ** 4 / x ** 2
    core = total * step / 3

    start, stop = math.log(count * step), math.log(top * scale)
    du = (stop - start) / tail_points
    total = 0.0
    for index in range(tail_points + 1):
        x = math.exp(start + index * du)
        weight = 1 if index in (0, tail_points) else (4 if index % 2 else 2)
        total += weight * psd(x / scale) * 0.75 / x
    tail = total * du / 3
    beyond = 0.75 * psd(top) / (top * scale)
    return (core + tail + beyond) / scale


def share_fc(variance, gain):
    """Frame share in fC of a noise whose frame variance is given, times its charge per unit."""
    if variance < 0:
        raise ValueError(f"negative variance {variance}")
    return gain * math.sqrt(variance) * 1e15


def ktc_fc(c0, temp_c, packets=PACKETS):
    """sqrt(2N·kT·C0) in fC: the noise sampled onto X at the end of every spill and every fill."""
    if c0 <= 0:
        raise ValueError(f"C0 {c0} is not positive")
    return math.sqrt(2 * packets * BOLTZMANN * (temp_c + 273.15) * c0) * 1e15


def rss(values):
    if any(value < 0 for value in values):
        raise ValueError(f"a share below zero among {values}")
    return math.sqrt(sum(value * value for value in values))


# DECKS

def instance(name, one, rename=None):
    """An instance line whose ports meet nets of the same names; VSS is ground."""
    rename = rename or {}
    nets = [rename.get(port, "0" if port == "vss" else port) for port in one.ports]
    return f"{name} {' '.join(nets)} {one.name}"


def inner(name, one, net):
    """The deck's name for a net of a cell instance."""
    if net in one.ports:
        return "0" if net == "vss" else net
    return f"{name}.{net}"


def trim_sources(code):
    return [f"vtrim{bit} trim{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in reversed(range(5))]


def spill_deck(packet_cell, dac_cell):
    """The packet generator fed by the trim DAC at mid-span, spilling on every cycle into INT held at VREF."""
    end = DELAY + SPILLS * PERIOD
    lines = [
        f'.include "{ROOT}/benches/sources.spice"',
        "",
        "* DEVICE UNDER TEST",
        instance("xdac", dac_cell),
        instance("xpacket", packet_cell, {"int": "int_packet"}),
        "vpacket int_packet int 0",
        "eint int 0 vref 0 1",
        "xreference iref 0 reference_current",
        *trim_sources(MID_CODE),
        "",
        "* SUPPLY AND INPUTS",
        "vsupply vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} {DELAY} 1n 1n 24n {PERIOD})",
        "rclock clock_source clk 1k",
        "vdec dec_source 0 {vdd}",
        "rdec dec_source dec 1k",
        "",
        "* S floats between packets; it starts near VG, as in the packet bench. Without it the",
        "* drawn block found no operating point at the typical corner, 70 C.",
        packet.S_START,
        ".save i(vpacket) v(vg)",
        f".tran 0.1n {end}",
        ".control",
        "run",
    ]
    for spill in range(SPILLS):
        lines.append(f"meas tran end_{spill} find i(vpacket) at={DELAY + (spill + 1) * PERIOD - END_AHEAD:.6g}")
    lines += [".endc"]
    return "\n".join(lines)


def end_current(values):
    """The end-of-spill current of the last spill, checked to have settled."""
    ends = [ngspice.one(values, f"end_{spill}") for spill in range(SPILLS)]
    last, before = ends[-1], ends[-2]
    if last <= 0:
        raise ValueError(f"M2 carries {last:.3e} A at the end of the spill, not a current into INT")
    if abs(last - before) > STEADY * last:
        raise ValueError(f"the end-of-spill current has not settled: {before:.4e} then {last:.4e} A")
    return last


def noise_deck(cells, source, i_end):
    """End-of-spill bias: DEC high, CLK low, so S2 joins X to S, and M2 carries i_end from a current source on S.

    The first analysis takes the noise at S, whose end-of-spill level sets the packet;
    the second the noise current into INT, held at VREF, through the transresistance
    hint. After them X's capacitance is taken from its admittance at C0_PROBE with the
    generator idle (DEC low: S1 holds X at VDD, S2 open).
    """
    packet_cell, dac_cell, input_cell = cells
    s_node = inner("xpacket", packet_cell, source)
    x_node = inner("xpacket", packet_cell, "x")
    lines = [
        f'.include "{ROOT}/benches/sources.spice"',
        "",
        "* DEVICE UNDER TEST",
        instance("xdac", dac_cell),
        instance("xpacket", packet_cell),
        instance("xinput", input_cell),
        "xreference iref 0 reference_current",
        f"xdetector in 0 detector photo={PHOTO}",
        *trim_sources(MID_CODE),
        "",
        "* END OF THE SPILL",
        "vsupply vdd 0 {vdd}",
        "vclock clk 0 0",
        "vdec dec 0 {vdd}",
        f"iend 0 {s_node} {i_end:.6g}",
        "eint held 0 vref 0 1",
        "vint int held dc 0 ac 1",
        "hint int_current 0 vint 1",
        f"icap 0 {x_node} dc 0 ac 0",
        "",
        ".control",
        "op",
        "let vg_level = v(vg)",
        f"let s_level = v({s_node})",
        "print vg_level s_level",
        f"noise v({s_node}) vint {SWEEP} 1",
        f"noise v(int_current) vint {SWEEP} 1",
        "set filetype=ascii",
        "setplot noise1",
        "write noise_s.raw",
        "setplot noise3",
        "write noise_int.raw",
        "alter vdec dc=0",
        "alter vint acmag=0",
        "alter icap acmag=1",
        f"ac lin 1 {C0_PROBE:g} {C0_PROBE:g}",
        f"let c0 = imag(1/v({x_node}))/(2*pi*{C0_PROBE:g})",
        "print c0",
        ".endc",
    ]
    return "\n".join(lines)


def solver_held(name):
    """Fail when the run fell back to a transient operating point or used KLU, which breaks .noise."""
    log = (Path(os.environ["SIGNOFF_DIR"]) / f"{name}.log").read_text().lower()
    if "source stepping failed" in log:
        raise ngspice.SimulationError(f"{name}: no operating point was found")
    if "using klu" in log:
        raise ngspice.SimulationError(f"{name}: ngspice solved with KLU, which breaks .noise")


# BENCH

def contributions(packets=PACKETS, i_end=None):
    """The circuit's .noise terms of a frame in fC, and X's capacitance in F.

    packets is the count of the frame, N, which scales every term referred to S by N C0.
    M2 is biased at i_end, or where a spill run leaves it at the end of the spill.
    """
    cells = parse_cells(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    packet_cell = cell(cells, "packet_generator")
    dac_cell = cell(cells, "trim_dac")
    input_cell = cell(cells, "direct_injection")

    # DEVICES BY THEIR NETS
    transfer, source = transfer_devices(packet_cell)
    replica, _, string = replica_devices(dac_cell)
    stage = input_devices(input_cell)
    well = well_node(packet_cell, dac_cell, transfer)
    followers = follower_devices([packet_cell, dac_cell], well, transfer) if well else {}
    if "x" not in packet_cell.nets():
        raise ValueError("the packet generator has no node X")

    # END-OF-SPILL CURRENT
    if i_end is None:
        values = ngspice.run(spill_deck(packet_cell, dac_cell), "noise_spill")
        solver_held("noise_spill")
        i_end = end_current(values)
    print(f"i_end_na = {i_end * 1e9:.2f}")

    # SPECTRA
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("noise_s.raw", "noise_int.raw"):
        (folder / name).unlink(missing_ok=True)
    values = ngspice.run(noise_deck((packet_cell, dac_cell, input_cell), source, i_end), "noise_bias")
    solver_held("noise_bias")
    c0 = ngspice.one(values, "c0")
    print(f"vg_v = {ngspice.one(values, 'vg_level'):.4f}")
    print(f"s_v = {ngspice.one(values, 's_level'):.4f}")
    print(f"c0_ff = {c0 * 1e15:.3f}")
    freqs, spectra = read_spectra(folder / "noise_s.raw")
    at_s = device_totals(spectra)
    current_freqs, spectra = read_spectra(folder / "noise_int.raw")
    into_int = device_totals(spectra)

    # CONTRIBUTORS AT S
    gain = packets * c0
    paths = {
        "m2": {f"xpacket.{device.name}" for device in transfer},
        "p0": {f"xdac.{device.name}" for device in replica},
        "string": {f"xdac.{device.name}" for device in string},
        "follower": {f"{'xpacket' if name == 'packet_generator' else 'xdac'}.{device.name}"
                     for name, devices in followers.items() for device in devices},
    }
    shares = {}
    for name in ("m2", "p0"):
        psd, _ = group_psd(at_s, paths[name])
        flicker = fit_flicker(freqs, psd)
        print(f"{name}_alpha = {flicker.alpha:.3f}")
        print(f"{name}_flicker_10hz_uv = {math.sqrt(flicker(10)) * 1e6:.4f}")
        print(f"{name}_floor_uv = {math.sqrt(flicker.floor) * 1e6:.4f}")
        shares[name] = share_fc(frame_variance(flicker), gain)
    psd, _ = group_psd(at_s, paths["string"])
    if max(psd) <= 0:
        raise ValueError("the rppd string makes no noise")
    shares["string"] = share_fc(frame_variance(interpolated(freqs, psd)), gain)
    if paths["follower"]:
        psd, _ = group_psd(at_s, paths["follower"])
        shares["follower"] = share_fc(frame_variance(interpolated(freqs, psd)), gain)
    else:
        print("note: the netlist has no W node, so M2's well is not on a follower and its term is 0")
        shares["follower"] = 0.0
    counted = set().union(*paths.values())
    rest = [path for path in at_s if path.split(".")[0] in ("xdac", "xpacket", "xinput")
            and not any(path.startswith(member + ".") for member in counted)]
    psd, _ = group_psd(at_s, rest)
    shares["vg_path"] = share_fc(frame_variance(interpolated(freqs, psd)), gain)
    bench = [path for path in at_s if path.split(".")[0] not in ("xdac", "xpacket", "xinput")]
    psd, _ = group_psd(at_s, bench)
    print(f"reference_fc = {share_fc(frame_variance(interpolated(freqs, psd)), gain):.4f}")
    print("note: reference_fc is the bench's reference current source and stays out of the estimate")

    # INPUT STAGE INTO INT
    psd, _ = group_psd(into_int, {f"xinput.{device.name}" for device in stage})
    shares["m1"] = share_fc(frame_variance(interpolated(current_freqs, psd)), FRAME)
    return shares, c0


def main():
    corner = ngspice.corner()
    shares, c0 = contributions()
    shares["ktc"] = ktc_fc(c0, corner["temp"])
    for name, value in shares.items():
        print(f"{name}_fc = {value:.4f}")
    print(f"noise_estimate_fc = {rss(shares.values()):.4f}")
    print("note: noise_estimate_fc is an estimate from .noise at the end-of-spill bias plus 2N·kTC0, "
          f"with N {PACKETS:.0f} and C0 measured at X")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)

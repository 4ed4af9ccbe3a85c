# Clocked comparator (cells/comparator.sch), drawn from the kit's PCells.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py -rd out=FILE.gds
#
# Rows from the bottom: substrate tap (VSS), tail MT, nMOS row, routing channel, pMOS row, well tap (VDD).
# The input pair sits over the tail; the latch and its SR logic sit beside it, each half the
# mirror image of the other about one axis (A on the left, B on the right). Source and drain
# strips reach the channel on Metal2; in the channel each net runs on Metal3 only as far as its
# own strips and gates, so tracks are local, and a track holds several nets side by side.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

GAP = 0.3  # Activ to Activ between devices in a row
PITCH = 0.44  # Metal3 tracks
MARGIN = 0.6  # ThickGateOx beyond everything

# NMOS ROW
# name, w, l, (left strip, gate, right strip). The input pair is split into halves,
# placed A B B A between dummies, over the tail.
PAIR = [
    ("DL", 1, 1, ("TAIL", "TAIL", "TAIL")),
    ("MA1", 1, 1, ("TAIL", "INT", "PA")),
    ("MB1", 1, 1, ("PB", "VREF", "TAIL")),
    ("MB2", 1, 1, ("TAIL", "VREF", "PB")),
    ("MA2", 1, 1, ("PA", "INT", "TAIL")),
    ("DR", 1, 1, ("TAIL", "TAIL", "TAIL")),
]
CLOCK = ("MC", 0.5, 0.6, ("VSS", "CLK", "S"))  # left of the mirrored block, on node S's bar

# The A half of each mirrored row, from the outside in; the B half is drawn from it.
SWAP = {"PA": "PB", "OA": "OB", "DA": "DB", "SET": "RESET", "DEC": "DECB", "Q2": "Q1",
        "MIA": "MIB", "MNA": "MNB", "MSN": "MRN", "MQ7": "MQ3", "MQ8": "MQ4",
        "MPA": "MPB", "MRA": "MRB", "MSP": "MRP", "MQ5": "MQ1", "MQ6": "MQ2"}
SWAP.update({b: a for a, b in list(SWAP.items())})
NMOS_A = [
    ("MQ8", 0.3, 0.6, ("VSS", "DEC", "DECB")),
    ("MQ7", 0.3, 0.6, ("DECB", "SET", "VSS")),
    ("MSN", 0.3, 0.6, ("VSS", "OA", "SET")),
    ("MIA", 0.3, 0.6, ("S", "PA", "DA")),
    ("MNA", 0.3, 0.6, ("DA", "OB", "OA")),
]
PMOS_A = [
    ("MQ6", 0.3, 0.5, ("DECB", "DEC", "Q2")),
    ("MQ5", 0.3, 0.5, ("Q2", "SET", "VDD")),
    ("MSP", 0.3, 0.5, ("VDD", "OA", "SET")),
    ("MRA", 0.3, 0.5, ("VDD", "CLK", "OA")),
    ("MPA", 0.3, 0.5, ("OA", "OB", "VDD")),
]
LOADS = [
    ("MLA", 0.5, 2, ("VDD", "PA", "PA")),
    ("MLB", 0.5, 2, ("PB", "PB", "VDD")),
]


def mirrored(half):
    """The whole row: the A half, then its mirror image with A and B exchanged."""
    other = [(SWAP.get(name, name), w, l, tuple(SWAP.get(net, net) for net in reversed(nets)))
             for name, w, l, nets in reversed(half)]
    return half + other


# Channel tracks from the bottom; nets on one track lie side by side. PA and PB have high
# impedance: they lie between the quiet inputs, with equal lengths. OA and OB, which
# regenerate from a few millivolts, have empty tracks each side and mirror each other in x;
# SET and RESET share a track, each on its own half. CLK is at the top, away from PA and PB.
TRACKS = [["INT"], ["PA"], ["VREF"], ["PB"], [], [], ["OA"], [], ["OB"], [], ["SET", "RESET"],
          ["DECB"], ["DEC"], ["CLK"]]
EQUAL = [("PA", "PB")]  # nets whose tracks span the same x, so that they load alike
JOINED = {"DA", "DB", "Q1", "Q2"}  # neighbouring strips, joined on Metal1
PORTS_ON_TRACKS = ["CLK", "INT", "VREF", "DEC"]


def width(devices, gap):
    return sum(l + 0.68 for _, _, l, _ in devices) + gap * (len(devices) - 1)


def place_row(drawing, devices, pcell, x, y, gap):
    placed = []
    for name, w, l, nets in devices:
        device = drawing.device(pcell, x, y, w=f"{w}u", l=f"{l}u", ng=1)
        placed.append((name, device, nets))
        x = device.activ.right + gap
    return placed


def main(out):
    drawing = kit.Drawing("comparator")
    stubs = []  # (net, x, y of the Via1, direction)

    # TAIL
    rail_top = 0.5
    tail_y = rail_top + 0.5
    tail = drawing.device("nmosHV", 0.4, tail_y, w="5u", l="4u", ng=5)  # five 1 x 4 um fingers, 5x the VBN diode
    bar = [drawing.gate_contact(gate, tail.activ.top, +1, "VBN") for gate in tail.gates]
    drawing.box("Metal1", bar[0][0] - 0.145, bar[0][1] - 0.145, bar[-1][0] + 0.145, bar[0][1] + 0.145, "VBN")
    drawing.label("Metal1", "VBN", bar[2][0], bar[2][1])
    bars = {"TAIL": bar[0][1] + 0.145 + 0.25}
    bars["S"] = bars["TAIL"] + 0.5
    for n, strip in enumerate(tail.strips):
        if n % 2 == 0:
            drawing.box("Metal1", strip.left, rail_top, strip.right, strip.top, "VSS")
        else:
            drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, "TAIL")
            stubs.append(("TAIL", strip.center().x, strip.center().y, "bar"))

    # NMOS ROW: the pair at the tail's right end, then MC and the mirrored latch
    nmos_y = bars["S"] + 0.45
    pair_x = kit.snap(tail.activ.right - width(PAIR, GAP))
    nmos = place_row(drawing, PAIR, "nmosHV", pair_x, nmos_y, GAP)
    latch_n = mirrored(NMOS_A)
    clock_x = kit.snap(tail.activ.right + 0.6)
    nmos += place_row(drawing, [CLOCK], "nmosHV", clock_x, nmos_y, GAP)
    block_x = kit.snap(nmos[-1][1].activ.right + GAP)
    nmos += place_row(drawing, latch_n, "nmosHV", block_x, nmos_y, GAP)
    axis = block_x + width(latch_n, GAP) / 2
    nmos_top = max(device.activ.top for _, device, _ in nmos)

    # CHANNEL
    first_track = nmos_top + 0.49 + 0.45
    track_y = {net: first_track + PITCH * n for n, nets in enumerate(TRACKS) for net in nets}
    channel_top = first_track + PITCH * (len(TRACKS) - 1)

    # PMOS ROW: the loads over the pair, the mirrored latch about the same axis
    pmos_y = channel_top + 0.45 + 0.49
    loads_x = kit.snap(pair_x + width(PAIR, GAP) / 2 - width(LOADS, PGAP) / 2 + LOAD_SHIFT)
    pmos = place_row(drawing, LOADS, "pmosHV", loads_x, pmos_y, PGAP)
    latch_p = mirrored(PMOS_A)
    pmos += place_row(drawing, latch_p, "pmosHV", kit.snap(axis - width(latch_p, PGAP) / 2), pmos_y, PGAP)
    pmos_top = max(device.activ.top for _, device, _ in pmos)
    well_tap = (pmos_top + 0.45, pmos_top + 0.95)

    # TERMINALS
    for rows, side, supply, rail in ((nmos, +1, "VSS", rail_top), (pmos, -1, "VDD", well_tap[0])):
        for name, device, nets in rows:
            strips = [device.strips[0], device.strips[-1]]
            edge = device.activ.top if side > 0 else device.activ.bottom
            gate = device.gates[0]
            for strip, net in zip(strips, (nets[0], nets[2])):
                drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, net)
                if net == supply:
                    drawing.box("Metal1", strip.left, strip.center().y, strip.right, rail, net)
                elif net in bars:
                    stubs.append((net, strip.center().x, strip.center().y, "bar"))
                elif net not in JOINED:
                    stubs.append((net, strip.center().x, strip.center().y, "track"))
            x, y = drawing.gate_contact(gate, edge, side, nets[1])
            stubs.append((nets[1], x, y, "bar" if nets[1] in bars else "track"))

    # Neighbouring strips of one net
    for rows in (nmos, pmos):
        for (_, one, nets), (_, other, next_nets) in zip(rows, rows[1:]):
            if nets[2] == next_nets[0] and nets[2] in JOINED:
                a, b = one.strips[-1], other.strips[0]
                drawing.box("Metal1", a.left, a.bottom, b.right, a.top, nets[2])

    # STUBS AND TRACKS
    reach = {}
    vias = {}  # net: x of its Via2s; a stub that lands next to one of its net's joins it on Metal2
    for net, x, y, goal in stubs:
        drawing.via1(x, y, net)
        end = bars[net] if goal == "bar" else track_y[net]
        drawing.box("Metal2", x - 0.1, min(y, end) - 0.145, x + 0.1, max(y, end) + 0.145, net)
        if goal == "track":
            near = [v for v in vias.setdefault(net, []) if abs(v - x) < 0.45]
            if near:
                drawing.box("Metal2", min(x, near[0]) - 0.1, end - 0.145, max(x, near[0]) + 0.1, end + 0.145, net)
            else:
                drawing.via2(x, end)
                vias[net].append(x)
        reach.setdefault((goal, net), []).append(x)
    for group in EQUAL:
        xs = [x for net in group for x in reach[("track", net)]]
        for net in group:
            reach[("track", net)] += [min(xs), max(xs)]
    for (goal, net), xs in reach.items():
        if goal == "bar":
            drawing.box("Metal2", min(xs) - 0.1, bars[net] - 0.1, max(xs) + 0.1, bars[net] + 0.1, net)
        else:
            y = track_y[net]
            drawing.box("Metal3", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1, net)
    for net in PORTS_ON_TRACKS:
        xs = reach[("track", net)]
        drawing.label("Metal3", net, (min(xs) + max(xs)) / 2, track_y[net])

    # TAPS, WELL AND OXIDE
    right = max(device.activ.right for _, device, _ in nmos + pmos) + 0.2
    drawing.tap(0, 0, right, rail_top, "VSS", implant="pSD")
    drawing.label("Metal1", "VSS", 0.5, rail_top / 2)
    pmos_left = min(device.activ.left for _, device, _ in pmos)
    pmos_right = max(device.activ.right for _, device, _ in pmos)
    drawing.tap(pmos_left, well_tap[0], pmos_right, well_tap[1], "VDD")
    drawing.label("Metal1", "VDD", pmos_left + 0.5, sum(well_tap) / 2)
    # One pSD over the pMOS row, so that the devices' own implants leave no notch between them
    psd = drawing.layer("pSD")
    row = kit.pya.Region(drawing.top.begin_shapes_rec(psd)) & kit.pya.Region(
        kit.pya.DBox(pmos_left - 1, pmos_y - 1, pmos_right + 1, well_tap[0]).to_itype(drawing.layout.dbu))
    for group in (pmos[:len(LOADS)], pmos[len(LOADS):]):
        x1, x2 = group[0][1].activ.left, group[-1][1].activ.right
        cover = (row & kit.pya.Region(kit.pya.DBox(x1 - 1, pmos_y - 1, x2 + 1, well_tap[0]).to_itype(drawing.layout.dbu))).bbox()
        drawing.top.shapes(psd).insert(cover)
    drawing.box("NWell", pmos_left - 0.62, pmos_y - 0.62, pmos_right + 0.62, well_tap[1] + 0.62)
    drawing.box("ThickGateOx", -MARGIN, -MARGIN, right + MARGIN, well_tap[1] + 0.62 + MARGIN)

    drawing.check()
    drawing.write(out)
    area = drawing.top.dbbox()
    print(f"comparator: {area.width():.2f} x {area.height():.2f} um = {area.area():.1f} um2, latch axis at x = {axis:.3f} um")


PGAP = float(globals().get("pgap") or 0.4)  # pMOS gap: its columns line up with the nMOS row's
LOAD_SHIFT = float(globals().get("lshift") or -2.0)  # the loads left of the pair's centre keep their Metal2 clear of its stubs
main(globals().get("out") or "build/layout/comparator.gds")

# Clocked comparator (cells/comparator.sch), drawn from the kit's PCells.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py -rd out=FILE.gds
#
# Left: the preamplifier. Tail MT at the bottom, the input pair over it, a routing channel for
# INT, PA, VREF and PB, the diode loads above. Right: the latch and its SR logic in two facing
# rows, nMOS below and pMOS above, column by column, so that a column's two gates are one poly
# strip and its drains meet on Metal1 in the gap between the rows. The B half is the mirror
# image of the A half about one axis. MC sits under the axis, and CLK runs over the pMOS row
# and down the right side, away from OA, OB, PA and PB.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

GAP = 0.3  # Activ to Activ between devices in a row
PITCH = 0.44  # Metal3 tracks
MARGIN = 0.6  # ThickGateOx beyond everything

# PREAMPLIFIER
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
LOADS = [
    ("MLA", 0.5, 2, ("VDD", "PA", "PA")),
    ("MLB", 0.5, 2, ("PB", "PB", "VDD")),
]
TRACKS = ["INT", "PA", "VREF", "PB"]  # channel over the pair, from the bottom
EQUAL = ("PA", "PB")  # tracks of one span, so that they load alike

# LATCH
# The A half of each row, from the outside in; column n of the nMOS row sits under column n
# of the pMOS row. The B half is drawn from it with A and B exchanged.
SWAP = {"PA": "PB", "OA": "OB", "DA": "DB", "SET": "RESET", "DEC": "DECB", "Q2": "Q1",
        "MIA": "MIB", "MNA": "MNB", "MSN": "MRN", "MQ7": "MQ3", "MQ8": "MQ4",
        "MPA": "MPB", "MRA": "MRB", "MSP": "MRP", "MQ5": "MQ1", "MQ6": "MQ2"}
SWAP.update({b: a for a, b in list(SWAP.items())})
NMOS_A = [
    ("MQ8", 0.3, 0.6, ("VSS", "DEC", "DECB")),
    ("MQ7", 0.3, 0.6, ("DECB", "SET", "VSS")),
    ("MSN", 0.3, 0.6, ("VSS", "OA", "SET")),
    ("MNA", 0.3, 0.6, ("OA", "OB", "DA")),
    ("MIA", 0.3, 0.6, ("DA", "PA", "S")),
]
PMOS_A = [
    ("MQ6", 0.3, 0.5, ("DECB", "DEC", "Q2")),
    ("MQ5", 0.3, 0.5, ("Q2", "SET", "VDD")),
    ("MSP", 0.3, 0.5, ("VDD", "OA", "SET")),
    ("MPA", 0.3, 0.5, ("VDD", "OB", "OA")),
    ("MRA", 0.3, 0.5, ("OA", "CLK", "VDD")),
]
CLOCK = ("MC", 0.5, 0.6, ("S", "CLK", "VSS"))  # under the latch's axis
P_SHIFT = 0.05  # pMOS over nMOS so that the gates line up (L 0.5 against 0.6)
LATCH_GAP = 3.3  # nMOS top to pMOS bottom: five levels of gate pads and wires
# Heights in the gap above the nMOS row: level 1 for drain jogs and SET/RESET, then the
# gate pads and the Metal2 line of each cross-coupled net on its own level.
# DEC and DECB lie outside OA and OB, each next to its own half's node.
LEVEL = {"jog": 0.40, "SET": 0.40, "RESET": 0.40, "DEC": 0.95, "OA": 1.65, "OB": 2.15, "DECB": 2.85}
SUPPLIES = {"VDD", "VSS"}


def mirrored(half):
    """The whole row: the A half, then its mirror image with A and B exchanged."""
    other = [(SWAP.get(name, name), w, l, tuple(SWAP.get(net, net) for net in reversed(nets)))
             for name, w, l, nets in reversed(half)]
    return half + other


def width(devices, gap):
    return sum(l + 0.68 for _, _, l, _ in devices) + gap * (len(devices) - 1)


def join_neighbours(drawing, row):
    """Neighbouring strips of one net, joined on Metal1 in the row."""
    for (_, one, nets), (_, other, next_nets) in zip(row, row[1:]):
        if nets[2] == next_nets[0]:
            a, b = one.strips[-1], other.strips[0]
            drawing.box("Metal1", a.left, a.bottom, b.right, a.top, nets[2])


def poly_contact(drawing, x, y, net):
    drawing.box("Cont", x - kit.CONT / 2, y - kit.CONT / 2, x + kit.CONT / 2, y + kit.CONT / 2)
    drawing.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, net)


def metal2_line(drawing, net, xs, y):
    """Via1s at xs on Metal1 of the net, joined by one Metal2 line at y."""
    for x in xs:
        drawing.via1(x, y, net, width=0.21, height=0.29)
    drawing.box("Metal2", min(xs) - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1, net)


def stack(drawing, x, y, net):
    """Via1 and Via2 on one spot, Metal2 between them of the deck's least area."""
    drawing.via1(x, y, net, width=0.31, height=0.31)
    drawing.box("Metal2", x - 0.15, y - 0.3, x + 0.15, y + 0.3, net)
    drawing.via2(x, y)


def preamplifier(drawing, tail, nmos_y, pmos_y, rail_top, tap):
    """The pair over the tail's right end, the channel, the loads. Returns the devices and the tracks."""
    stubs = []  # (net, x, y of the Via1, goal)
    bar = [drawing.gate_contact(gate, tail.activ.top, +1, "VBN") for gate in tail.gates]
    drawing.box("Metal1", bar[0][0] - 0.145, bar[0][1] - 0.145, bar[-1][0] + 0.145, bar[0][1] + 0.145, "VBN")
    drawing.label("Metal1", "VBN", bar[2][0], bar[2][1])
    tail_bar = bar[0][1] + 0.145 + 0.25
    for n, strip in enumerate(tail.strips):
        if n % 2 == 0:
            drawing.box("Metal1", strip.left, rail_top, strip.right, strip.top, "VSS")
        else:
            drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, "TAIL")
            stubs.append(("TAIL", strip.center().x, strip.center().y, "bar"))

    pair_x = kit.snap(tail.activ.right - width(PAIR, GAP))
    nmos = drawing.row(PAIR, "nmosHV", pair_x, nmos_y, GAP)
    nmos_top = max(device.activ.top for _, device, _ in nmos)
    first_track = nmos_top + 0.49 + 0.45
    track_y = {net: first_track + PITCH * n for n, net in enumerate(TRACKS)}
    loads_x = kit.snap(pair_x + width(PAIR, GAP) / 2 - width(LOADS, PGAP) / 2 + LOAD_SHIFT)
    pmos = drawing.row(LOADS, "pmosHV", loads_x, pmos_y, PGAP)

    for rows, side, supply, rail in ((nmos, +1, "VSS", rail_top), (pmos, -1, "VDD", tap)):
        for name, device, nets in rows:
            edge = device.activ.top if side > 0 else device.activ.bottom
            for strip, net in zip((device.strips[0], device.strips[-1]), (nets[0], nets[2])):
                drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, net)
                if net == supply:
                    drawing.box("Metal1", strip.left, strip.center().y, strip.right, rail, net)
                else:
                    stubs.append((net, strip.center().x, strip.center().y, "bar" if net == "TAIL" else "track"))
            x, y = drawing.gate_contact(device.gates[0], edge, side, nets[1])
            stubs.append((nets[1], x, y, "bar" if nets[1] == "TAIL" else "track"))

    reach = {}
    vias = {}  # net: x of its Via2s; a stub that lands next to one of its net's joins it on Metal2
    for net, x, y, goal in stubs:
        drawing.via1(x, y, net)
        end = tail_bar if goal == "bar" else track_y[net]
        drawing.box("Metal2", x - 0.1, min(y, end) - 0.145, x + 0.1, max(y, end) + 0.145, net)
        if goal == "track":
            near = [v for v in vias.setdefault(net, []) if abs(v - x) < 0.45]
            if near:
                drawing.box("Metal2", min(x, near[0]) - 0.1, end - 0.145, max(x, near[0]) + 0.1, end + 0.145, net)
            else:
                drawing.via2(x, end)
                vias[net].append(x)
        reach.setdefault((goal, net), []).append(x)
    xs = reach[("bar", "TAIL")]
    drawing.box("Metal2", min(xs) - 0.1, tail_bar - 0.1, max(xs) + 0.1, tail_bar + 0.1, "TAIL")
    return nmos, pmos, reach, track_y


def main(out):
    drawing = kit.Drawing("comparator")

    # TAIL
    rail_top = 0.5
    tail = drawing.device("nmosHV", 0.4, rail_top + 0.5, w="5u", l="4u", ng=5)  # five 1 x 4 um fingers, 5x the VBN diode
    nmos_y = tail.activ.top + 0.34 + 0.155 + 0.25 + 0.95
    loads_y = nmos_y + 1.0 + 0.94 + PITCH * (len(TRACKS) - 1) + 0.94
    loads_tap = (loads_y + 0.5 + 0.45, loads_y + 0.5 + 0.95)
    pre_n, pre_p, reach, track_y = preamplifier(drawing, tail, nmos_y, loads_y, rail_top, loads_tap[0])

    # LATCH ROWS
    x_pa = kit.snap(tail.activ.right + 0.45)  # PA and PB leave the channel on Metal2 here
    x_pb = x_pa + 0.5
    block_x = kit.snap(x_pb + 0.6)
    latch_n = drawing.row(mirrored(NMOS_A), "nmosHV", block_x, nmos_y, GAP)
    n_top = max(device.activ.top for _, device, _ in latch_n)
    p_y = n_top + LATCH_GAP
    latch_p = []
    for (_, n_device, _), (name, w, l, nets) in zip(latch_n, mirrored(PMOS_A)):
        device = drawing.device("pmosHV", n_device.activ.left + P_SHIFT, p_y, w=f"{w}u", l=f"{l}u", ng=1)
        latch_p.append((name, device, nets))
    p_top = max(device.activ.top for _, device, _ in latch_p)
    latch_tap = (p_top + 0.9, p_top + 1.4)
    axis = (latch_n[0][1].activ.left + latch_n[-1][1].activ.right) / 2
    clock = drawing.row([CLOCK], "nmosHV", kit.snap(axis - 0.15), nmos_y - 2.02, GAP)[0]

    for row, supply, rail in ((latch_n + [clock], "VSS", rail_top), (latch_p, "VDD", latch_tap[0])):
        for _, device, nets in row:
            for strip, net in zip((device.strips[0], device.strips[-1]), (nets[0], nets[2])):
                drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, net)
                if net == supply:
                    drawing.box("Metal1", strip.left, strip.center().y, strip.right, rail, net)
        join_neighbours(drawing, row)

    # GAP: shared gates, drains, cross-coupling
    level = {net: n_top + height for net, height in LEVEL.items()}
    metal2 = {}  # net: x of its Via1s on its level
    for (_, n_dev, n_nets), (_, p_dev, p_nets) in zip(latch_n, latch_p):
        n_gate, p_gate = n_dev.gates[0], p_dev.gates[0]
        x = n_gate.center().x
        if n_nets[1] == p_nets[1]:
            net = n_nets[1]
            drawing.box("GatPoly", p_gate.left, n_gate.top, p_gate.right, p_gate.bottom)
            poly_contact(drawing, x, level[net], net)
            if net in ("SET", "RESET"):
                metal2.setdefault(net, [])
            else:
                metal2.setdefault(net, []).append(x)
        else:
            for device, edge, side, net in ((n_dev, n_dev.activ.bottom, -1, n_nets[1]), (p_dev, p_dev.activ.top, +1, p_nets[1])):
                contact = drawing.gate_contact(device.gates[0], edge, side, net)
                metal2.setdefault(net, []).append(contact)
        n_strips = {n_nets[0]: n_dev.strips[0], n_nets[2]: n_dev.strips[-1]}
        p_strips = {p_nets[0]: p_dev.strips[0], p_nets[2]: p_dev.strips[-1]}
        for net in set(n_strips) & set(p_strips) - SUPPLIES:
            low, high = n_strips[net], p_strips[net]
            left, right = min(low.left, high.left), max(low.right, high.right)
            if abs(low.center().x - high.center().x) < 0.2:
                drawing.box("Metal1", left, low.top, right, high.bottom, net)
            else:
                jog = level["jog"]
                drawing.box("Metal1", low.left, low.top, low.right, jog + 0.1, net)
                drawing.box("Metal1", left, jog - 0.1, right, jog + 0.1, net)
                drawing.box("Metal1", high.left, jog - 0.1, high.right, high.bottom, net)
            if net in ("SET", "RESET"):
                ends = metal2_pads(latch_n, latch_p, net) + [(left + right) / 2]
                drawing.box("Metal1", min(ends) - 0.105, level[net] - 0.1, max(ends) + 0.105, level[net] + 0.1, net)
            else:
                # the net's Metal2 line lands on the upper strip, which passes its level
                metal2.setdefault(net, []).append(high.center().x)
    for net in ("OA", "OB", "DEC", "DECB"):
        metal2_line(drawing, net, metal2[net], level[net])
    drawing.label("Metal2", "DEC", axis, level["DEC"])

    # CLK over the pMOS row, down the right side to MC
    clk_pads = list(metal2["CLK"])
    mc_x, mc_y = drawing.gate_contact(clock[1].gates[0], clock[1].activ.bottom, -1, "CLK")
    clk_y = clk_pads[0][1]
    clk_x = kit.snap(latch_n[-1][1].activ.right + 0.6)
    for x, y in clk_pads + [(mc_x, mc_y)]:
        drawing.via1(x, y, "CLK", width=0.31, height=0.31)
    drawing.box("Metal2", mc_x - 0.145, mc_y - 0.1, clk_x + 0.1, mc_y + 0.1, "CLK")
    drawing.box("Metal2", clk_x - 0.1, mc_y - 0.1, clk_x + 0.1, clk_y + 0.1, "CLK")
    drawing.box("Metal2", clk_pads[0][0] - 0.145, clk_y - 0.1, clk_x + 0.1, clk_y + 0.1, "CLK")
    drawing.label("Metal2", "CLK", axis, clk_y)

    # UNDER THE LATCH: PA and PB on Metal3 to the input gates, MC below the shared S strip
    # The input pair of the latch sits at the axis, so PA and PB reach mirrored gates, and S
    # runs straight down between them to MC. Both lines cross S once.
    (pa_x, pa_y), (pb_x, pb_y) = metal2["PA"][0], metal2["PB"][0]
    low_y = pa_y - 0.88
    for net, x, y, reach_x in (("PA", pa_x, pa_y, -0.4), ("PB", pb_x, pb_y, 0.4)):
        drawing.via1(x, y, net, width=0.31, height=0.31)
        drawing.box("Metal2", x + min(reach_x, -0.15), y - 0.13, x + max(reach_x, 0.15), y + 0.145, net)
        drawing.via2(x, y)
    drawing.box("Metal3", x_pa - 0.145, pa_y - 0.1, pb_x - 0.1 - 0.23, pa_y + 0.1, "PA")
    drawing.box("Metal3", pb_x - 0.1, low_y - 0.1, pb_x + 0.1, pb_y + 0.145, "PB")
    drawing.box("Metal3", x_pb - 0.145, low_y - 0.1, pb_x + 0.1, low_y + 0.1, "PB")
    for net, x, bottom in (("PA", x_pa, pa_y), ("PB", x_pb, low_y)):
        drawing.via2(x, bottom)
        drawing.via2(x, track_y[net])
        drawing.box("Metal2", x - 0.1, bottom - 0.145, x + 0.1, track_y[net] + 0.145, net)
        reach[("track", net)].append(x)
    shared = latch_n[len(NMOS_A) - 1][1].strips[-1]
    s_strip = clock[1].strips[0]
    drawing.box("Metal1", s_strip.left, s_strip.bottom, s_strip.right, shared.top, "S")

    # CHANNEL TRACKS
    xs = [x for net in EQUAL for x in reach[("track", net)]]
    for net in EQUAL:
        reach[("track", net)] += [min(xs), max(xs)]
    for net in TRACKS:
        xs = reach[("track", net)]
        drawing.box("Metal3", min(xs) - 0.145, track_y[net] - 0.1, max(xs) + 0.145, track_y[net] + 0.1, net)
    for net in ("INT", "VREF"):
        xs = reach[("track", net)]
        drawing.label("Metal3", net, (min(xs) + max(xs)) / 2, track_y[net])

    # TAPS, WELLS AND OXIDE
    right = clk_x + 0.4
    drawing.tap(0, 0, right, rail_top, "VSS", implant="pSD")
    drawing.label("Metal1", "VSS", 0.5, rail_top / 2)
    groups = [(pre_p, loads_tap), (latch_p, latch_tap)]
    for row, tap in groups:
        left = min(device.activ.left for _, device, _ in row)
        right_edge = max(device.activ.right for _, device, _ in row)
        bottom = min(device.activ.bottom for _, device, _ in row)
        drawing.tap(left, tap[0], right_edge, tap[1], "VDD")
        drawing.box("NWell", left - 0.62, bottom - 0.62, right_edge + 0.62, tap[1] + 0.62)
        # One pSD over the row, so that the devices' own implants leave no notch between them
        psd = drawing.layer("pSD")
        box = kit.pya.DBox(left - 1, bottom - 1, right_edge + 1, tap[0]).to_itype(drawing.layout.dbu)
        cover = (kit.pya.Region(drawing.top.begin_shapes_rec(psd)) & kit.pya.Region(box)).bbox()
        drawing.top.shapes(psd).insert(cover)
    # the two taps joined on Metal1 beside the loads
    loads_right = max(device.activ.right for _, device, _ in pre_p)
    latch_left = min(device.activ.left for _, device, _ in latch_p)
    drawing.box("Metal1", loads_right - 0.5, latch_tap[0], latch_left + 0.5, latch_tap[1], "VDD")
    drawing.box("Metal1", loads_right - 0.5, latch_tap[0], loads_right, loads_tap[1], "VDD")
    drawing.label("Metal1", "VDD", latch_left + 0.5, sum(latch_tap) / 2)
    top = max(loads_tap[1], latch_tap[1]) + 0.62
    drawing.box("ThickGateOx", -MARGIN, -MARGIN, right + MARGIN, top + MARGIN)

    drawing.check()
    drawing.write(out)
    area = drawing.top.dbbox()
    print(f"comparator: {area.width():.2f} x {area.height():.2f} um = {area.area():.1f} um2, latch axis at x = {axis:.3f} um")


def metal2_pads(latch_n, latch_p, net):
    """x of the gate pads of a net on shared columns."""
    return [n_dev.gates[0].center().x for (_, n_dev, n_nets), (_, _, p_nets) in zip(latch_n, latch_p)
            if n_nets[1] == p_nets[1] == net]


PGAP = float(globals().get("pgap") or 0.4)  # pMOS gap of the loads
LOAD_SHIFT = float(globals().get("lshift") or -2.0)  # the loads left of the pair's centre keep their Metal2 clear of its stubs
main(globals().get("out") or "build/layout/comparator.gds")

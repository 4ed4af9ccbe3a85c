# Clocked comparator (cells/comparator.sch), drawn from the kit's PCells.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py -rd out=FILE.gds
#
# Rows from the bottom: substrate tap (VSS), tail MT, nMOS row, routing channel, pMOS row, well tap (VDD).
# Source and drain strips reach the channel on Metal2, each net runs on its own Metal3 track there.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

GAP = 0.3  # Activ to Activ between devices in a row
PITCH = 0.44  # Metal3 tracks
MARGIN = 0.6  # ThickGateOx beyond everything

# NMOS ROW
# name, w, l, (left strip, gate, right strip). The input pair is split into halves,
# placed A B B A between dummies; the latch halves mirror each other.
PAIR = [
    ("DL", 1, 1, ("TAIL", "TAIL", "TAIL")),
    ("MA1", 1, 1, ("TAIL", "INT", "PA")),
    ("MB1", 1, 1, ("PB", "VREF", "TAIL")),
    ("MB2", 1, 1, ("TAIL", "VREF", "PB")),
    ("MA2", 1, 1, ("PA", "INT", "TAIL")),
    ("DR", 1, 1, ("TAIL", "TAIL", "TAIL")),
]
LATCH = [
    ("MIA", 0.3, 0.6, ("S", "PA", "DA")),
    ("MNA", 0.3, 0.6, ("DA", "OB", "OA")),
    ("MNB", 0.3, 0.6, ("OB", "OA", "DB")),
    ("MIB", 0.3, 0.6, ("DB", "PB", "S")),
]
GROUNDED = [
    ("MC", 0.5, 0.6, ("VSS", "CLK", "S")),
    ("MSN", 0.3, 0.6, ("VSS", "OA", "SET")),
    ("MRN", 0.3, 0.6, ("VSS", "OB", "RESET")),
    ("MQ3", 0.3, 0.6, ("VSS", "RESET", "DEC")),
    ("MQ4", 0.3, 0.6, ("VSS", "DECB", "DEC")),
    ("MQ7", 0.3, 0.6, ("VSS", "SET", "DECB")),
    ("MQ8", 0.3, 0.6, ("VSS", "DEC", "DECB")),
]

# PMOS ROW
PMOS_LATCH = [
    ("MLA", 0.5, 2, ("VDD", "PA", "PA")),
    ("MLB", 0.5, 2, ("PB", "PB", "VDD")),
    ("MRA", 0.3, 0.5, ("VDD", "CLK", "OA")),
    ("MPA", 0.3, 0.5, ("OA", "OB", "VDD")),
    ("MPB", 0.3, 0.5, ("VDD", "OA", "OB")),
    ("MRB", 0.3, 0.5, ("OB", "CLK", "VDD")),
]
PMOS_LOGIC = [
    ("MSP", 0.3, 0.5, ("VDD", "OA", "SET")),
    ("MRP", 0.3, 0.5, ("RESET", "OB", "VDD")),
    ("MQ1", 0.3, 0.5, ("VDD", "RESET", "Q1")),
    ("MQ2", 0.3, 0.5, ("Q1", "DECB", "DEC")),
    ("MQ5", 0.3, 0.5, ("VDD", "SET", "Q2")),
    ("MQ6", 0.3, 0.5, ("Q2", "DEC", "DECB")),
]

# Channel tracks from the bottom (None is left empty). The preamplifier's outputs PA and PB
# have high impedance: they lie between the quiet inputs and empty tracks, away from the
# latch's full swings, each with like neighbours. The latch's nodes OA and OB, which regenerate
# from a few millivolts, have an empty track each side, away from CLK.
TRACKS = ["PA", "INT", "VREF", "PB", None, None, "OA", "CLK", "OB", None, "SET", "RESET", "DEC", "DECB"]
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

    # NMOS ROW
    nmos_y = bars["S"] + 0.45
    left = PAIR + LATCH
    gap = kit.snap(max(GAP, (tail.activ.right + 0.6 - 0.4 - width(left, 0)) / (len(left) - 1)))
    nmos = place_row(drawing, left, "nmosHV", 0.4, nmos_y, gap)
    nmos += place_row(drawing, GROUNDED, "nmosHV", kit.snap(nmos[-1][1].activ.right + GAP + 0.3), nmos_y, GAP)
    nmos_top = max(device.activ.top for _, device, _ in nmos)

    # CHANNEL
    first_track = nmos_top + 0.49 + 0.45
    track_y = {net: first_track + PITCH * n for n, net in enumerate(TRACKS) if net}
    channel_top = track_y[TRACKS[-1]]

    # PMOS ROW
    pmos_y = channel_top + 0.45 + 0.49
    pmos = place_row(drawing, PMOS_LATCH + PMOS_LOGIC, "pmosHV", 0.4 + PMOS_SHIFT, pmos_y, GAP)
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
    for net, x, y, goal in stubs:
        drawing.via1(x, y, net)
        end = bars[net] if goal == "bar" else track_y[net]
        drawing.box("Metal2", x - 0.1, min(y, end) - 0.145, x + 0.1, max(y, end) + 0.145, net)
        if goal == "track":
            drawing.via2(x, end)
        reach.setdefault((goal, net), []).append(x)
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
    drawing.box("NWell", pmos_left - 0.62, pmos_y - 0.62, pmos_right + 0.62, well_tap[1] + 0.62)
    drawing.box("ThickGateOx", -MARGIN, -MARGIN, right + MARGIN, well_tap[1] + 0.62 + MARGIN)

    drawing.check()
    drawing.write(out)
    area = drawing.top.dbbox()
    print(f"comparator: {area.width():.2f} x {area.height():.2f} um = {area.area():.1f} um2")


PMOS_SHIFT = 0.2  # pMOS row offset that keeps its Metal2 stubs clear of the nMOS row's (0 to 0.4 pass the check)
main(globals().get("out") or "build/layout/comparator.gds")

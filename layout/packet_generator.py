# Charge-packet generator (cells/packet_generator.sch), drawn from the kit's PCells.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/packet_generator.py -rd out=FILE.gds
#
# Rows from the bottom: substrate tap (VSS), the nMOS drivers MD1 and MD3 under the channel (AB
# on its way to CK, A and B to the drivers, then G1, VLOW and G2), the phase logic's nMOS row, the
# pMOS row (VDD well) with MFB at its left end, then the phase logic, MD2 and MD4 and the switches
# S2A and S1, the well tap (VDD), then the W well: the follower MF, the gate bar VG shared with M2
# above, and M2. The phase logic stands in columns, each an nMOS under a pMOS on one gate poly, with
# the nMOS row just clear of the well, so that outputs and neighbouring strips join on Metal1 in the
# gap between the rows. DECB, BB and AB run short Metal3 tracks above the pMOS row and CLK a Metal2
# track in the gap. MA6 and MB4 (L = 4 um) stand on end below their columns, and AB leaves for CK
# down MB4's gate poly. M2's sources (S) join on Metal1 along its upper Activ edge, away from the
# gate bar, and its drains (INT) on Metal2 above that. SH and S2B stand in an island of the W well
# right of S1, so that the switch gates G1 and G2, whose charge VLOW takes back every cycle, run a
# few um from their drivers; S runs up from S2B to M2 instead, where its load moves the packet far
# less. C0, CM and CK stand right of the switches, and CC (VG to A) below C0 at the end of A's
# track; CVG (VG to VDD) lies over the rest, with CW (W to VSS) on its left. The capacitors' sides
# come from the schematic.
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

GAP = 0.3  # Activ to Activ between devices in a row
PITCH = 0.44  # Metal3 tracks
MARGIN = 0.6  # ThickGateOx beyond everything
WELL = 0.62  # NWell beyond Activ, and NWell to NWell of one net
WELLS_APART = 1.8  # NWell to NWell of two nets
MFB_FINGERS = 9  # 4/2 each, P0's unit
G1_BESIDE_X = 0.62  # um of G1's Metal3 beside X's run, to S1's gate, set by the dac_step and dac_range rows
SWITCH_ROW_X = 40.42  # MD2's Activ; MD4, S2A and S1 follow it GAP apart
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "packet_generator.sch")

# PHASE LOGIC COLUMNS
# Left to right, the nMOS and the pMOS of each column as (name, l or w, (left strip, gate, right
# strip)). A long nMOS stands on end below its column, its drain up on the side named and its source
# (VSS) down; one whose gate differs from the column's is contacted at its foot and joins its net on
# a track.
COLUMN = 1.58  # gate to gate
COLUMNS = [
    (("MI1", 0.6, ("VSS", "DEC", "DECB")), ("MI2", 0.3, ("VDD", "DEC", "DECB"))),
    (("MN2", 0.6, ("VSS", "DECB", "P")), ("MN4", 0.6, ("P", "DECB", "N1"))),
    (("MN1", 0.6, ("P", "CLK", "VSS")), ("MN3", 0.6, ("N1", "CLK", "VDD"))),
    (("MB3", 0.6, ("BB", "P", "B1")), ("MB1", 0.3, ("VDD", "P", "BB"))),
    (("MB4", 4, ("B1", "AB", None)), ("MB2", 0.3, ("BB", "AB", "VDD"))),
    (("MA6", 4, (None, "BB", "A2")), ("MA3", 0.3, ("VDD", "BB", "AB"))),
    (("MA5", 0.6, ("A2", "DECB", "AB")), ("MA2", 0.3, ("AB", "DECB", "A1"))),
    (("MA4", 0.6, ("AB", "CLK", "A2")), ("MA1", 0.3, ("A1", "CLK", "VDD"))),
    (("MC3", 0.6, ("VSS", "BB", "B")), ("MC4", 0.3, ("VDD", "BB", "B"))),
]
# AB to A stands apart, next to MD2, which its output reaches on Metal1 in the gap
INVERTER_A = (("MC1", 0.6, ("A", "AB", "VSS")), ("MC2", 0.3, ("A", "AB", "VDD")))
# The switch gate drivers, beside the switches
NMOS_DRIVERS = [
    ("MD1", 0.3, 0.6, ("G1", "A", "VLOW")),
    ("MD3", 0.3, 0.6, ("VLOW", "B", "G2")),
]
PMOS_DRIVERS = [
    ("MD2", 0.3, 0.5, ("VDD", "A", "G1")),
    ("MD4", 0.3, 0.5, ("VDD", "B", "G2")),
]
SWITCHES = [  # the VDD-well halves, at the row's right end
    ("S2A", 0.15, 0.45, ("M", "G2", "X")),
    ("S1", 0.15, 0.45, ("X", "G1", "VDD")),
]
ISLAND = [  # the W-well halves, right of S1
    ("SH", 0.15, 0.45, ("W", "G1", "M")),
    ("S2B", 0.15, 0.45, ("M", "G2", "S")),
]
LOCAL = {"X"}  # neighbouring strips joined on Metal1, no track
# Tracks from the bottom: AB on its way to CK, VBP if a device other than MFB takes it, A and B
# from the logic to the drivers, then the switch gates G1 and G2 at the pMOS row, where all but one
# of their stubs are short, either side of VLOW.
TRACKS = ["AB", "VBP", "A", "B", None, None, None, None, None, None, None, None, "G1", "VLOW", "G2"]
LANES = {"DECB": 10.6, "BB": 11.26, "AB": 11.92}  # Metal3 above the pMOS row
PORTS_ON_TRACKS = ["VLOW"]


def capacitor_sides(path=SCHEMATIC):
    """{name: (w, l)} in um of every cap_cmim in the schematic."""
    sides = {}
    for line in open(path):
        if "cap_cmim.sym" in line:
            fields = dict(re.findall(r"(\w+)=(\S+?)u?[ }]", line))
            sides[fields["name"]] = (float(fields["w"]), float(fields["l"]))
    if not {"C0", "CK", "CM", "CW", "CC", "CVG"} <= set(sides):
        raise RuntimeError(f"capacitors missing in {path}: found {sorted(sides)}")
    return sides


def stack(drawing, x, y, bottom, top):
    """The kit's via stack with pads on the middle metals that meet the least area."""
    cell = drawing.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                 "vn_columns": 1, "vn_rows": 1})
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for name in names[names.index(bottom):names.index(top) if top in names else 5]:
        number = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}[name]
        pad = 0.2 if name in ("Metal1", "Metal5") else 0.2
        drawing.top.shapes(drawing.layout.layer(*number)).insert(pya.DBox(x - pad, y - pad, x + pad, y + pad))


def mim(drawing, x, y, sides):
    """cap_cmim of sides (w, l) with its MIM's lower left corner at x, y. Returns its top plate (TopMetal1)."""
    cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": f"{sides[0]}u", "l": f"{sides[1]}u"})
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    plate = next(shape.dbox for shape in cell.each_shape(drawing.layout.layer(126, 0)))
    return plate.moved(x, y)


def bridge(drawing, x, y, plate):
    """TopMetal1 from a via stack's pad at x, y over the whole top plate, one rectangle (TM1.a)."""
    extra(drawing, "TopMetal1", x - 0.82, min(y - 0.82, plate.bottom), plate.right, max(y + 0.82, plate.top))


def extra(drawing, name, x1, y1, x2, y2):
    number = {"Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}[name]
    drawing.top.shapes(drawing.layout.layer(*number)).insert(
        pya.DBox(*map(kit.snap, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))))


def standing(drawing, gx, y, l, side):
    """A long nMOS turned upright beside gate x gx, Activ from y up: (source strip at the bottom, drain strip at the top)."""
    cell = drawing.layout.create_cell("nmosHV", "SG13_dev", {"w": "0.3u", "l": f"{l}u", "ng": "1"})
    right = gx - 0.32 if side == "left" else gx + 0.62  # Activ 0.07 clear of the column's poly
    trans = pya.DTrans(1, False, right, y)
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    strips = [shape.dbox.transformed(trans) for shape in cell.each_shape(drawing.layer("Metal1")) if shape.is_box()]
    return min(strips, key=lambda box: box.bottom), max(strips, key=lambda box: box.bottom)


def foot(drawing, gx, source, net):
    """Contact on a standing nMOS's gate poly below its source, beside the column. Returns its centre."""
    x, y = gx, source.bottom - 0.32
    drawing.box("GatPoly", x - 0.25, y - 0.15, x + 0.25, source.top + 0.25)  # up into the gate
    drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, net)
    return x, y


def main(out):
    drawing = kit.Drawing("packet_generator")
    sides = capacitor_sides()
    stubs = []  # (net, x, y of the Via1)

    def metal1(x1, y1, x2, y2, net):
        drawing.box("Metal1", x1, y1, x2, y2, net)

    def via_stub(x, y, lane, net):
        """Via1 at x, y and Metal2 up to a Metal3 lane."""
        drawing.via1(x, y, net)
        drawing.box("Metal2", x - 0.1, y - 0.145, x + 0.1, max(lane + 0.145, y + 0.6), net)  # 0.144 um2 at least
        drawing.via2(x, lane)

    # DRIVER ROW, CHANNEL AND SWITCHES
    rail_top = 0.5
    nmos_y = 1.0
    nmos_top = nmos_y + 0.3
    first_track = nmos_top + 0.49 + 0.45
    track_y = {net: first_track + PITCH * n for n, net in enumerate(TRACKS) if net}
    channel_top = first_track + PITCH * (len(TRACKS) - 1)
    pmos_y = channel_top + 0.45 + 0.49
    # The nMOS drivers 4 um left of the pMOS ones: their G1 and G2 stubs cross the channel away from
    # the long A and B stubs of MD2 and MD4.
    drivers_x = kit.snap(SWITCH_ROW_X - 4.0)
    nmos = drawing.row(NMOS_DRIVERS, "nmosHV", drivers_x, nmos_y, GAP)
    drivers = drawing.row(PMOS_DRIVERS, "pmosHV", SWITCH_ROW_X, pmos_y, GAP)
    switches = drawing.row(SWITCHES, "pmosHV", drivers[-1][1].activ.right + GAP, pmos_y, GAP)
    pmos_right = switches[-1][1].activ.right

    # PHASE LOGIC: gate x of each column, the last nMOS 0.43 left of MD1, the inverter to A 0.3 left of MD2
    xs = [kit.snap(drivers_x - 1.07 - COLUMN * (len(COLUMNS) - 1 - k)) for k in range(len(COLUMNS))]
    xs.append(kit.snap(SWITCH_ROW_X - GAP - 0.59))

    # MFB at the pMOS row's left end
    mfb_width = 0.68 + MFB_FINGERS * 2 + (MFB_FINGERS - 1) * 0.38
    mfb = drawing.device("pmosHV", kit.snap(xs[0] - 0.59 - 2 * GAP - mfb_width), pmos_y, w=f"{4 * MFB_FINGERS}u",
                         l="2u", ng=MFB_FINGERS)  # 9 P0 units, 90 nA into W
    pmos_top = mfb.activ.top
    tap_y = (pmos_top + 0.45, pmos_top + 0.95)

    # Columns: the nMOS Activ 0.62 below the VDD well, one gate poly up through the gap into the pMOS
    n_y = pmos_y - 2 * WELL - 0.3
    n_top = n_y + 0.3
    gap_y = kit.snap((n_top + pmos_y) / 2)
    below_y = n_y - 0.34  # contacts under the nMOS row
    logic = []
    for gx, ((_, n_l, n_nets), (_, p_w, p_nets)) in zip(xs, COLUMNS + [INVERTER_A]):
        p = drawing.device("pmosHV", gx - 0.59, pmos_y, w=f"{p_w}u", l="0.5u", ng=1)
        column = {"x": gx, "p": p, "pmos": {"left": (p.strips[0], p_nets[0]), "right": (p.strips[-1], p_nets[2])}}
        if n_l > 1:
            side = "left" if n_nets[0] else "right"
            source, drain = standing(drawing, gx, n_top - 0.68 - n_l, n_l, side)
            column["nmos"] = {side: (drain, n_nets[0] or n_nets[2])}
            column["source"] = source
            outer = source.left if side == "left" else source.right - 0.16  # clear of a contact at the foot
            metal1(outer, rail_top, outer + 0.16, source.top, "VSS")
            if n_nets[1] == p_nets[1]:
                drawing.box("GatPoly", gx - 0.25, n_top - 0.84, gx + 0.25, pmos_y - 0.18)
            else:
                drawing.box("GatPoly", gx - 0.25, n_top + 0.18, gx + 0.25, pmos_y - 0.18)
                x, y = foot(drawing, gx, source, n_nets[1])
                stubs.append((n_nets[1], x, y))
        else:
            if n_nets[1] != p_nets[1]:
                raise RuntimeError(f"column at {gx}: nMOS and pMOS gates differ")
            n = drawing.device("nmosHV", gx - 0.34 - n_l / 2, n_y, w="0.3u", l=f"{n_l}u", ng=1)
            column["n"] = n
            column["nmos"] = {"left": (n.strips[0], n_nets[0]), "right": (n.strips[-1], n_nets[2])}
            drawing.box("GatPoly", gx - 0.25, n.gates[0].top, gx + 0.25, pmos_y - 0.18)
        for row, supply, rail in (("nmos", "VSS", rail_top), ("pmos", "VDD", tap_y[0])):
            for strip, net in column[row].values():
                metal1(strip.left, strip.bottom, strip.right, strip.top, net)
                if net == supply:
                    metal1(strip.left, strip.center().y, strip.right, rail, net)
        logic.append(column)

    def strip(k, row, side):
        return logic[k][row][side][0]

    def gap_contact(k, net):
        x = logic[k]["x"]
        drawing.box("Cont", x - 0.08, gap_y - 0.08, x + 0.08, gap_y + 0.08)
        metal1(x - 0.155, gap_y - 0.155, x + 0.155, gap_y + 0.155, net)
        return x, gap_y

    def above_contact(k, net):
        p = logic[k]["p"]
        return drawing.gate_contact(p.gates[0], p.activ.top, +1, net)

    # Neighbouring strips of one net joined on Metal1
    for row in ("nmos", "pmos"):
        for one, other in zip(logic, logic[1:]):
            if "right" in one[row] and "left" in other[row]:
                (a, net), (b, next_net) = one[row]["right"], other[row]["left"]
                if net == next_net and net not in ("VDD", "VSS"):
                    metal1(a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top), net)

    # Outputs: nMOS and pMOS strips of a column joined across the gap, in a jog where they sit either side of the gate
    for column in logic:
        for n_side, (n_strip, net) in column["nmos"].items():
            for p_side, (p_strip, p_net) in column["pmos"].items():
                if net != p_net or net in ("VDD", "VSS"):
                    continue
                if n_side == p_side:
                    metal1(min(n_strip.left, p_strip.left), n_top, max(n_strip.right, p_strip.right), pmos_y, net)
                else:
                    metal1(n_strip.left, n_top, n_strip.right, gap_y + 0.08, net)
                    metal1(min(n_strip.left, p_strip.left), gap_y - 0.08, max(n_strip.right, p_strip.right),
                           gap_y + 0.08, net)
                    metal1(p_strip.left, gap_y - 0.08, p_strip.right, pmos_y, net)

    # DEC and CLK: contacts in the gap, CLK's two on a Metal2 track there
    dec = gap_contact(0, "DEC")
    drawing.label("Metal1", "DEC", *dec)
    clocks = [gap_contact(k, "CLK") for k in (2, 7)]
    for x, y in clocks:
        drawing.via1(x, y, "CLK")
    drawing.box("Metal2", clocks[0][0] - 0.145, gap_y - 0.1, clocks[1][0] + 0.145, gap_y + 0.1, "CLK")
    drawing.label("Metal2", "CLK", (clocks[0][0] + clocks[1][0]) / 2, gap_y)

    # DECB: from MI2's drain to MN4's gate over the pMOS row, then on its lane to MA2's
    x, y = above_contact(1, "DECB")
    drain = strip(0, "pmos", "right")
    metal1(drain.left, drain.top, drain.right, y + 0.08, "DECB")
    metal1(drain.left, y - 0.08, x, y + 0.08, "DECB")
    via_stub(x, y, LANES["DECB"], "DECB")
    lane = [x]
    x, y = above_contact(6, "DECB")
    via_stub(x, y, LANES["DECB"], "DECB")
    lane.append(x)
    drawing.box("Metal3", lane[0] - 0.145, LANES["DECB"] - 0.1, lane[1] + 0.145, LANES["DECB"] + 0.1, "DECB")

    # P: from MN1's source down to MB3's gate under the nMOS row, on Metal2
    source = strip(2, "nmos", "left")
    metal1(source.center().x - 0.105, below_y - 0.23, source.center().x + 0.105, source.bottom, "P")
    x, y = drawing.gate_contact(logic[3]["n"].gates[0], n_y, -1, "P")
    for x_via in (source.center().x, x):
        drawing.via1(x_via, below_y, "P")
    drawing.box("Metal2", source.center().x - 0.145, below_y - 0.1, x + 0.145, below_y + 0.1, "P")

    # BB: MB3's drain and MB1's across the gap, on to MA6's gate in the gap; MA3's gate on its lane to MC4's
    drain = strip(3, "nmos", "left")
    gap_contact(5, "BB")
    metal1(drain.left, gap_y - 0.08, logic[5]["x"], gap_y + 0.08, "BB")
    lane = []
    for k in (5, 8):
        x, y = above_contact(k, "BB")
        via_stub(x, y, LANES["BB"], "BB")
        lane.append(x)
    drawing.box("Metal3", lane[0] - 0.145, LANES["BB"] - 0.1, lane[1] + 0.145, LANES["BB"] + 0.1, "BB")

    # AB: its lane from MB2's gate past the OAI's pMOS drains to MC2's gate
    lane = []
    x, y = above_contact(4, "AB")
    via_stub(x, y, LANES["AB"], "AB")
    lane.append(x)
    x = kit.snap((strip(5, "pmos", "right").center().x + strip(6, "pmos", "left").center().x) / 2)  # MA3 and MA2
    metal1(x - 0.105, strip(5, "pmos", "right").bottom, x + 0.105, y + 0.23, "AB")
    via_stub(x, y, LANES["AB"], "AB")
    x, y = above_contact(9, "AB")
    via_stub(x, y, LANES["AB"], "AB")
    lane.append(x)
    drawing.box("Metal3", lane[0] - 0.145, LANES["AB"] - 0.1, lane[1] + 0.145, LANES["AB"] + 0.1, "AB")
    # down MB4's gate poly to the AB track, which runs to CK
    x, y = foot(drawing, logic[4]["x"], logic[4]["source"], "AB")
    drawing.box("GatPoly", x - 0.25, y, x + 0.25, n_top - 0.84)
    drawing.via1(x, y, "AB")
    drawing.box("Metal2", x - 0.1, track_y["AB"] - 0.145, x + 0.1, y + 0.145, "AB")
    drawing.via2(x, track_y["AB"])
    reach = {"AB": [x]}

    # A2: MA5's source and MA4's drain joined under the nMOS row
    one, other = strip(6, "nmos", "left"), strip(7, "nmos", "right")
    metal1(one.left, below_y - 0.08, one.right, one.bottom, "A2")
    metal1(other.left, below_y - 0.08, other.right, other.bottom, "A2")
    metal1(one.left, below_y - 0.08, other.right, below_y + 0.08, "A2")

    # B: down from MC3's drain to its track
    drain = strip(8, "nmos", "right")
    metal1(drain.left, track_y["B"], drain.right, drain.bottom, "B")
    stack(drawing, drain.center().x, track_y["B"], "Metal1", "Metal3")
    reach["B"] = [drain.center().x]

    # A: MC1's and MC2's drains across the gap, on to MD2's gate
    drain = strip(9, "pmos", "left")
    gate_x = drivers[0][1].gates[0].center().x
    metal1(drain.left, gap_y - 0.08, gate_x + 0.105, gap_y + 0.08, "A")
    metal1(gate_x - 0.155, gap_y - 0.08, gate_x + 0.155, pmos_y - 0.34, "A")

    # W-WELL ISLAND: SH and S2B right of S1, a well tap (W) on their left
    island_tap = kit.snap(pmos_right + WELL + WELLS_APART + WELL)
    island = drawing.row(ISLAND, "pmosHV", island_tap + 0.3 + 0.45, pmos_y, GAP)
    sh, s2b = island[0][1], island[1][1]

    # TERMINALS OF THE DRIVERS AND SWITCHES
    for rows, side, supply, rail in ((nmos, +1, "VSS", rail_top), (drivers + switches, -1, "VDD", tap_y[0])):
        for name, device, nets in rows:
            edge = device.activ.top if side > 0 else device.activ.bottom
            for strip_box, net in zip((device.strips[0], device.strips[-1]), (nets[0], nets[2])):
                metal1(strip_box.left, strip_box.bottom, strip_box.right, strip_box.top, net)
                if net == supply:
                    metal1(strip_box.left, strip_box.center().y, strip_box.right, rail, net)
                elif net not in LOCAL and net != "M":
                    # Via pad on the side away from the gate contacts
                    y = device.activ.top - 0.23 if side > 0 else device.activ.bottom + 0.23
                    stubs.append((net, strip_box.center().x, y))
            gx, gy = drawing.gate_contact(device.gates[0], edge, side, nets[1])
            stubs.append((nets[1], gx, gy))
    for rows in (nmos, drivers, switches, island):
        for (_, one, nets), (_, other, next_nets) in zip(rows, rows[1:]):
            if nets[2] == next_nets[0] and nets[2] not in ("VDD", "VSS"):
                a, b = one.strips[-1], other.strips[0]
                metal1(a.left, a.bottom, b.right, a.top, nets[2])

    # MFB: sources up to the tap, gates on one bar (VBP), drains up to W
    for n, strip_box in enumerate(mfb.strips):
        net = "VDD" if n % 2 == 0 else "W"
        metal1(strip_box.left, strip_box.bottom, strip_box.right, tap_y[0] if net == "VDD" else strip_box.top, net)
    pads = [drawing.gate_contact(gate, mfb.activ.bottom, -1, "VBP") for gate in mfb.gates]
    metal1(pads[0][0] - 0.155, pads[0][1] - 0.155, pads[-1][0] + 0.155, pads[0][1] + 0.155, "VBP")
    drawing.label("Metal1", "VBP", *pads[len(pads) // 2])
    if any(net == "VBP" for net, _, _ in stubs):
        stubs.append(("VBP", *pads[len(pads) // 2]))

    # CHANNEL
    for net, x, y in stubs:
        drawing.via1(x, y, net)
        drawing.box("Metal2", x - 0.1, min(y, track_y[net]) - 0.145, x + 0.1, max(y, track_y[net]) + 0.145, net)
        near = [other for other in reach.get(net, []) if abs(other - x) < 0.41]
        if near:  # an nMOS and a pMOS stub of one net side by side: one via, their Metal2 joined
            drawing.box("Metal2", min(x, near[0]) - 0.1, track_y[net] - 0.145, max(x, near[0]) + 0.1,
                        track_y[net] + 0.145, net)
        else:
            drawing.via2(x, track_y[net])
        reach.setdefault(net, []).append(x)

    # W WELL: MF, the shared gate bar, M2 above
    vdd_well_top = tap_y[1] + WELL
    jog_y = vdd_well_top + 0.9  # M's Metal3 jog from S2A up to SH and S2B
    mf_y = kit.snap(vdd_well_top + WELLS_APART + WELL + 0.5)
    mf_x = kit.snap(pmos_right - 19.34)  # SH and S2B just right of the VDD well, so their gates come straight up
    mf = drawing.device("pmosHV", mf_x, mf_y, w="32u", l="2u", ng=8)  # follower: M2's unit, W on its sources
    # second W tap right of MF, so that no part of the well is 20 um from a tap
    drawing.box("Activ", mf.activ.right + 0.45, mf_y, mf.activ.right + 0.75, mf_y + 0.6)
    drawing.box("Cont", mf.activ.right + 0.52, mf_y + 0.07, mf.activ.right + 0.68, mf_y + 0.23)
    m2_y = mf.activ.top + 0.68
    m2 = drawing.device("pmosHV", mf_x, m2_y, w="32u", l="2u", ng=8)  # 8 units of 4/2, 64 um2 for 1/f

    # Gate bar VG between MF and M2, one contact a finger
    bar_y = mf.activ.top + 0.34
    for gate in mf.gates:
        drawing.box("GatPoly", gate.left, mf.activ.top, gate.right, m2_y)
        drawing.box("Cont", gate.center().x - 0.08, bar_y - 0.08, gate.center().x + 0.08, bar_y + 0.08)
    vg_x = mf_x - 3.0
    drawing.box("Metal1", vg_x, bar_y - 0.155, mf.gates[-1].right, bar_y + 0.155, "VG")
    drawing.label("Metal1", "VG", mf.gates[3].center().x, bar_y)

    # Stack columns: X's just right of the VDD well, CVG's right edge as far left of it as TopMetal1 allows
    stack_x = kit.snap(pmos_right + 0.75)
    cvg_x = kit.snap(stack_x - 0.82 - 1.64 - (sides["CVG"][0] - 0.36))  # its top plate 0.18 inside the MIM
    w_stack = kit.snap(cvg_x - 2.25)  # CW's top plate, TopMetal1 1.64 clear of CVG's

    # MF: W (even strips) on a Metal2 bar low, VSS (odd) on one high, out to the left and down
    w_bar, vss_bar = mf_y + 1.0, mf_y + 3.0
    for n, strip in enumerate(mf.strips):
        drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, "W" if n % 2 == 0 else "VSS")
        drawing.via1(strip.center().x, w_bar if n % 2 == 0 else vss_bar, "W" if n % 2 == 0 else "VSS")
    spine = 0.25
    w_left = min(w_stack, mfb.strips[1].center().x) - 0.2  # out to MFB's first drain
    drawing.box("Metal2", w_left, w_bar - 0.1, mf.strips[-1].center().x + 0.145, w_bar + 0.1, "W")
    drawing.box("Metal2", spine - 0.1, vss_bar - 0.1, mf.strips[-1].right, vss_bar + 0.1, "VSS")
    drawing.box("Metal2", spine - 0.1, rail_top / 2 - 0.145, spine + 0.1, vss_bar + 0.1, "VSS")
    drawing.via1(spine, rail_top / 2, "VSS", height=0.3)
    drawing.label("Metal2", "W", mf.strips[2].center().x, w_bar)
    # MFB's drains up to the W bar
    for strip in mfb.strips[1::2]:
        x = strip.center().x
        drawing.via1(x, strip.top - 0.5, "W")
        drawing.box("Metal2", x - 0.1, strip.top - 0.645, x + 0.1, w_bar + 0.1, "W")

    # W tap left of MF, joined to its first source
    tap_x = (mf_x - 0.9, mf_x - 0.4)
    drawing.box("Activ", tap_x[0], mf_y, tap_x[1], mf_y + 4)
    drawing.box("Metal1", tap_x[0], mf_y, mf.strips[0].right, mf_y + 3.9, "W")  # 0.29 below the VG bar: M1.e
    for n in range(8):
        yc = mf_y + 0.25 + n * 0.5
        xc = sum(tap_x) / 2
        drawing.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    drawing.box("Metal1", mf.strips[-1].left, mf_y, mf.activ.right + 0.75, mf_y + 0.5, "W")  # 0.27 below the Via1 pad

    # ISLAND: its tap and SH's W strip on Metal1, up on Metal2 to the W bar; gates from the channel below
    drawing.box("Activ", island_tap, sh.activ.bottom, island_tap + 0.3, sh.activ.bottom + 0.6)
    drawing.box("Cont", island_tap + 0.07, sh.activ.bottom + 0.37, island_tap + 0.23, sh.activ.bottom + 0.53)
    drawing.box("Metal1", island_tap, sh.activ.bottom, sh.strips[0].right, sh.activ.bottom + 0.6, "W")
    wx, wy = island_tap + 0.15, sh.activ.bottom + 0.3
    drawing.via1(wx, wy, "W", width=0.3)
    drawing.box("Metal2", wx - 0.1, wy - 0.145, wx + 0.1, w_bar + 0.1, "W")
    for device, net in ((sh, "G1"), (s2b, "G2")):
        gx, gy = drawing.gate_contact(device.gates[0], device.activ.bottom, -1, net)
        drawing.via1(gx, gy, net, height=0.31, width=0.31)
        drawing.box("Metal2", gx - 0.1, track_y[net] - 0.145, gx + 0.1, gy + 0.145, net)
        drawing.via2(gx, track_y[net])
        reach[net].append(gx)

    # M: from S2A's left strip by a Metal3 jog to SH's drain, CM's top plate on the jog
    s2a = switches[0][1]
    mx, mtop = s2a.strips[0].center().x, s2a.activ.bottom + 0.23
    drawing.via1(mx, mtop, "M")
    drawing.box("Metal2", mx - 0.1, mtop - 0.145, mx + 0.1, jog_y + 0.145, "M")
    drawing.via2(mx, jog_y)
    hx, hy = sh.strips[1].center().x, sh.activ.bottom + 0.23
    drawing.box("Metal3", mx - 0.145, jog_y - 0.1, hx + 0.145, jog_y + 0.1, "M")
    drawing.label("Metal3", "M", (mx + hx) / 2, jog_y)
    drawing.via2(hx, jog_y)
    drawing.via1(hx, hy, "M")
    drawing.box("Metal2", hx - 0.1, hy - 0.145, hx + 0.1, jog_y + 0.145, "M")
    stack(drawing, hx, jog_y, "Metal3", "TopMetal1")
    cm_x, cm_y = hx + 1.15, kit.snap(jog_y - 0.5)  # lower plate clear of C0's
    cm = mim(drawing, cm_x, cm_y, sides["CM"])
    bridge(drawing, hx, jog_y, cm)
    # CM's lower plate (W) from the W bar's right end, above the M stack
    stack(drawing, hx, w_bar, "Metal2", "Metal5")
    drawing.box("Metal2", mf.strips[-1].center().x, w_bar - 0.1, hx + 0.2, w_bar + 0.1, "W")
    extra(drawing, "Metal5", hx - 0.31, w_bar - 0.31, cm_x + 1.0, w_bar + 0.31)
    extra(drawing, "Metal5", cm_x + 0.2, cm_y + sides["CM"][1], cm_x + 1.0, w_bar + 0.31)

    # M2: sources (odd strips) up to a Metal1 bar past the Activ's upper edge, away from the gate bar;
    # drains (even) by Via1 up to a Metal2 bar above it
    s_bar = (m2.activ.top + 0.5, m2.activ.top + 0.8)  # 0.3 clear of the gates' end caps
    int_bar = m2.activ.top + 1.8
    for n, strip in enumerate(m2.strips):
        if n % 2 == 0:
            drawing.box("Metal1", strip.left, strip.bottom, strip.right, strip.top, "INT")
            drawing.via1(strip.center().x, strip.top - 0.35, "INT")
            drawing.box("Metal2", strip.center().x - 0.1, strip.top - 0.495, strip.center().x + 0.1, int_bar + 0.1, "INT")
        else:
            drawing.box("Metal1", strip.left, strip.bottom, strip.right, s_bar[1], "S")
    drawing.box("Metal2", m2.strips[0].center().x - 0.1, int_bar - 0.1, m2.strips[-1].center().x + 0.1, int_bar + 0.1, "INT")
    drawing.label("Metal2", "INT", m2.strips[4].center().x, int_bar)
    # S: the bar out to above S2B, CK's stack there, down on Metal2 to S2B's source
    sx, sy = s2b.strips[1].center().x, s2b.activ.bottom + 0.23
    sy_top = sum(s_bar) / 2
    drawing.box("Metal1", m2.strips[1].left, s_bar[0], sx + 0.2, s_bar[1], "S")
    drawing.label("Metal1", "S", (m2.strips[-2].center().x + sx) / 2, sy_top)
    drawing.via1(sx, sy, "S")
    drawing.box("Metal2", sx - 0.1, sy - 0.145, sx + 0.1, sy_top + 0.145, "S")
    stack(drawing, sx, sy_top, "Metal1", "TopMetal1")
    ck_x, ck_y = sx + 1.15, kit.snap(sy_top - sides["CK"][1] / 2)
    ck = mim(drawing, ck_x, ck_y, sides["CK"])
    bridge(drawing, sx, sy_top, ck)

    # C0: X on its top plate, VDD below; X reaches its stack on Metal3 past S1
    xx, xy = (s2a.strips[1].center().x + switches[1][1].strips[0].center().x) / 2, s2a.activ.bottom + 0.23
    drawing.via1(xx, xy, "X", width=0.4)
    drawing.box("Metal2", xx - 0.2, xy - 0.2, xx + 0.2, xy + 0.2, "X")
    drawing.via2(xx, xy)
    drawing.box("Metal3", xx - 0.145, xy - 0.1, stack_x + 0.145, xy + 0.1, "X")
    drawing.label("Metal3", "X", (xx + stack_x) / 2, xy)
    stack(drawing, stack_x, xy, "Metal1", "TopMetal1")
    # G1 on Metal3 beside X's run, 0.21 below it: when S1 opens, G1's rise gives X about the charge
    # that G2's fall takes from X and M through their wiring (doc/notes/packet_layout_step_share.rst)
    s1 = switches[1][1]
    gx, finger = s1.gates[0].center().x, xy - 0.41
    drawing.box("Metal2", gx - 0.1, s1.activ.bottom - 0.34 - 0.145, gx + 0.1, finger + 0.145, "G1")
    drawing.via2(gx, finger)
    low = finger + 0.1 - max(0.2, 0.145 / G1_BESIDE_X)  # widened away from X to the least Metal3 area
    drawing.box("Metal3", gx + 0.145 - G1_BESIDE_X, low, gx + 0.145, finger + 0.1, "G1")
    c0_w, c0_l = sides["C0"]
    c0_x, c0_y = stack_x + 1.15, kit.snap(xy - c0_l / 2)
    bridge(drawing, stack_x, xy, mim(drawing, c0_x, c0_y, sides["C0"]))
    # C0's lower plate on the VDD tap, left of the island's wires
    c0_vdd = kit.snap(c0_x - 0.3)
    stack(drawing, c0_vdd, sum(tap_y) / 2, "Metal1", "Metal5")
    extra(drawing, "Metal5", c0_x - 0.6, c0_y - 0.6, c0_x + c0_w + 0.6, sum(tap_y) / 2 + 0.31)
    # AB up the right-hand side on Metal3 into CK's lower plate
    ab_x = kit.snap(max(c0_x + c0_w, cm_x + sides["CM"][0], ck_x + sides["CK"][0]) + 1.2)
    ab_top = ck_y - 0.3
    stack(drawing, ab_x, ab_top, "Metal3", "Metal5")
    extra(drawing, "Metal5", ck_x - 0.6, ab_top - 0.3, ab_x + 0.4, ck_y + sides["CK"][1] + 0.6)
    drawing.box("Metal3", ab_x - 0.1, track_y["AB"] - 0.1, ab_x + 0.1, ab_top + 0.2, "AB")
    reach["AB"].append(ab_x)

    # CW left of CVG: W from the W bar's left end on its top plate, VSS from the spine on its left
    cw_w, cw_l = sides["CW"]
    cw_x, cw_y = kit.snap(w_stack - 0.31 - 0.25 - 0.6 - cw_w), kit.snap(w_bar + 0.5 - cw_l)
    cw = mim(drawing, cw_x, cw_y, sides["CW"])
    stack(drawing, w_stack, w_bar, "Metal2", "TopMetal1")
    extra(drawing, "TopMetal1", cw.left, cw.bottom, w_stack + 0.82, max(cw.top, w_bar + 0.82))
    cw_vss = cw_y + cw_l / 2
    stack(drawing, spine, cw_vss, "Metal2", "Metal5")
    extra(drawing, "Metal5", spine - 0.31, cw_vss - 0.31, cw_x, cw_vss + 0.31)
    # CC right of CVG, below C0: VG on its top plate, joined to CVG's; A from the end of its track into the lower plate
    cc_w, cc_l = sides["CC"]
    cc_x, cc_y = kit.snap(cvg_x + sides["CVG"][0] + 1.5), kit.snap(track_y["A"] + 1.2)  # Metal5 0.3 clear of CVG's
    cc = mim(drawing, cc_x, cc_y, sides["CC"])
    extra(drawing, "TopMetal1", cvg_x + sides["CVG"][0] - 1.0, cc.center().y - 0.82, cc.right, cc.center().y + 0.82)
    ax = kit.snap(cc_x + cc_w / 2)
    stack(drawing, ax, track_y["A"], "Metal3", "Metal5")
    extra(drawing, "Metal5", ax - 0.31, track_y["A"] - 0.31, ax + 0.31, cc_y)
    reach["A"].append(ax)
    # TRACKS
    for net, xs in reach.items():
        y = track_y[net]
        middle = (min(xs) + max(xs)) / 2
        drawing.box("Metal3", min(min(xs) - 0.145, middle - 0.4), y - 0.1, max(max(xs) + 0.145, middle + 0.4), y + 0.1, net)
    for net in PORTS_ON_TRACKS:
        xs = reach[net]
        drawing.label("Metal3", net, (min(xs) + max(xs)) / 2, track_y[net])

    # pSD as one piece along each row (pSD.b)
    drawing.box("pSD", mfb.activ.left - 0.18, pmos_y - 0.4, pmos_right + 0.18, pmos_y + 1.0)
    drawing.box("pSD", sh.activ.left - 0.18, pmos_y - 0.4, s2b.activ.right + 0.18, pmos_y + 1.0)

    # TAPS AND WELLS
    right = pmos_right + 0.2
    drawing.tap(0, 0, right, rail_top, "VSS", implant="pSD")
    drawing.label("Metal1", "VSS", 0.6, rail_top / 2)
    pmos_left = mfb.activ.left
    drawing.tap(pmos_left, tap_y[0], pmos_right, tap_y[1], "VDD")
    drawing.box("Metal1", pmos_right, tap_y[0], c0_vdd + 0.3, tap_y[1], "VDD")
    drawing.label("Metal1", "VDD", pmos_left + 0.5, sum(tap_y) / 2)
    drawing.box("NWell", pmos_left - WELL, pmos_y - WELL, pmos_right + WELL, vdd_well_top)
    drawing.box("NWell", tap_x[0] - WELL, mf_y - WELL, mf.activ.right + 0.75 + WELL, m2.activ.top + WELL)
    drawing.box("NWell", island_tap - WELL, pmos_y - WELL, s2b.activ.right + WELL, sh.activ.bottom + 0.6 + WELL)

    # CVG over the logic, its top plate reached at the VG bar's left end
    top_y = int_bar + 0.1
    mim(drawing, cvg_x, 0.0, sides["CVG"])
    vg_stack = kit.snap(cvg_x - 1.2)
    drawing.box("Metal1", vg_stack - 0.2, bar_y - 0.155, vg_x, bar_y + 0.155, "VG")
    stack(drawing, vg_stack, bar_y, "Metal1", "TopMetal1")
    extra(drawing, "TopMetal1", vg_stack - 0.82, bar_y - 0.82, cvg_x + 1.0, bar_y + 0.82)
    stack(drawing, cvg_x + 5.5, sum(tap_y) / 2, "Metal1", "Metal5")  # CVG's lower plate on VDD, between MFB's drains

    drawing.box("ThickGateOx", min(tap_x[0], 0) - WELL - MARGIN, -MARGIN,
                max(pmos_right, s2b.activ.right) + WELL + MARGIN, max(top_y, m2.activ.top + WELL) + MARGIN)

    drawing.check()
    drawing.write(out)
    area = drawing.top.dbbox()
    print(f"packet_generator: {area.width():.2f} x {area.height():.2f} um = {area.area():.1f} um2")


main(globals().get("out") or "build/layout/packet_generator.gds")

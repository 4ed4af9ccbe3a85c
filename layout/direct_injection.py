import pya

# Units are um. Devices sit under CINT, whose bottom plate (Metal5) shields them and whose
# top plate (TopMetal1) comes down to Metal1 beside it, so INT is one Metal1 strip along the
# devices' right-hand terminals and one via stack.

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("direct_injection")


def layer(name):
    numbers = {
        "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
        "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "ThickGateOx": (44, 0),
        "NWell": (31, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
        "TopMetal1": (126, 0),
    }
    return layout.layer(*numbers[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def gate_contact(x, y):
    # Poly pad under the gate's lower end, contact 0.36 um clear of Activ
    box("GatPoly", x - 0.15, y - 0.6, x + 0.15, y - 0.1)
    box("Cont", x - 0.08, y - 0.52, x + 0.08, y - 0.36)
    box("Metal1", x - 0.2, y - 0.59, x + 0.2, y - 0.29)


def stack_pads(x, y):
    # The via stack's own pads are under the minimum area
    for name in ("Metal2", "Metal3", "Metal4"):
        box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def port(name, x1, y1, x2, y2):
    box("Metal1.pin", x1, y1, x2, y2)
    top.shapes(layer("Metal1.text")).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# DEVICES
# The right-hand terminals of all three line up at x = 7.35 on INT.
place("nmosHV", {"w": "0.5u", "l": "6u", "ng": "1"}, 0.9, 0.6)     # M1, long for 1/f and DIBL
place("nmosHV", {"w": "0.5u", "l": "4u", "ng": "1"}, 2.9, 2.6)     # MCL, lower clamp
place("pmosHV", {"w": "0.3u", "l": "5u", "ng": "1"}, 1.9, 4.8)     # MCU, upper clamp
place("ntap1", {"w": "1u", "l": "1u"}, 8.3, 4.45)                   # MCU's well on INT
place("ptap1", {"w": "0.78u", "l": "0.78u"}, 0.2, 1.9)              # substrate on VSS
place("cmim", {"w": "8.12u", "l": "8.12u"}, 0.0, 0.0)               # CINT, 100 fF

box("ThickGateOx", -0.2, -0.3, 10.2, 6.3)
box("NWell", 1.28, 4.18, 8.6, 5.72)
box("NWell", 7.68, 3.83, 9.92, 6.07)

# GATES
gate_contact(4.24, 0.6)    # VB
gate_contact(5.24, 2.6)    # VCLAMP
gate_contact(4.74, 4.8)    # VREF

# INT
box("Metal1", 7.35, 0.6, 7.51, 5.1)
box("Metal1", 7.35, 4.8, 8.6, 5.1)
box("Metal1", 7.35, 1.85, 10.05, 2.15)
place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}, 9.9, 2.0)
stack_pads(9.9, 2.0)
box("TopMetal1", 7.0, 1.18, 10.72, 2.82)

# VSS
box("Metal1", 0.34, 1.99, 0.64, 5.1)
box("Metal1", 0.34, 4.8, 2.13, 5.1)
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}, 0.49, 3.6)
stack_pads(0.49, 3.6)

# IN AND VDD
box("Metal1", 0.97, 0.2, 1.13, 1.1)
box("Metal1", 2.97, 2.6, 3.13, 3.6)

# PORTS
port("IN", 0.97, 0.6, 1.13, 1.1)
port("INT", 7.35, 3.3, 7.51, 3.8)
port("VDD", 2.97, 2.6, 3.13, 3.1)
port("VSS", 0.34, 4.3, 0.64, 4.6)
port("VB", 4.04, 0.01, 4.44, 0.31)
port("VCLAMP", 5.04, 2.01, 5.44, 2.31)
port("VREF", 4.54, 4.21, 4.94, 4.51)

layout.write(out)

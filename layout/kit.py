# Drawing steps shared by the block scripts: kit layers, PCells, contacts, vias, labels.
# Units are um; the layout grid is 1 nm.
import collections

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
PIN, LABEL = 2, 25  # datatypes of a metal's pin and text

# Rules of the kit's deck that the steps below keep
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}
CONT, VIA = 0.16, 0.19
POLY_CONT_TO_ACTIV = 0.14
ENDCAP = 0.05  # metal beyond a via or contact at a line's end
GRID = 0.005


def snap(value):
    """Round to the kit's 5 nm grid."""
    return round(value / GRID) * GRID


class Device:
    """A placed PCell: its Metal1 strips and gates in um, left to right."""

    def __init__(self, strips, gates, activ):
        self.strips, self.gates, self.activ = strips, gates, activ


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.nets = collections.defaultdict(lambda: collections.defaultdict(pya.Region))

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(shape)
        if net is not None:
            self.nets[layer][net].insert(shape.to_itype(self.layout.dbu))
        return shape

    def device(self, pcell, x, y, **parameters):
        """Place one of the kit's PCells (library SG13_dev) with its lower left Activ corner at x, y."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        if cell is None:
            raise RuntimeError(f"no PCell {pcell} in SG13_dev")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

        def shapes(name):
            found = [shape.dbox.moved(x, y) for shape in cell.each_shape(self.layer(name)) if shape.is_box()]
            return sorted(found, key=lambda box: (box.left, box.bottom))

        activ = shapes("Activ")
        whole = pya.DBox()
        for box in activ:
            whole += box
        return Device(shapes("Metal1"), shapes("GatPoly"), whole)

    def row(self, devices, pcell, x, y, gap):
        """Single-finger devices (name, w, l, nets) left to right, gap apart; (name, Device, nets) each."""
        placed = []
        for name, w, l, nets in devices:
            device = self.device(pcell, x, y, w=f"{w}u", l=f"{l}u", ng=1)
            placed.append((name, device, nets))
            x = device.activ.right + gap
        return placed

    def via1(self, x, y, net, width=None, height=None):
        """Via1 with Metal1 around it; width and height of the Metal1 pad (0.46 high for the deck's least area)."""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        w = (width or VIA + 2 * 0.01) / 2
        h = (height or 0.46) / 2
        self.box("Metal1", x - w, y - h, x + w, y + h, net)

    def via2(self, x, y):
        half = VIA / 2
        self.box("Via2", x - half, y - half, x + half, y + half)

    def gate_contact(self, gate, edge, side, net):
        """Poly contact beyond the Activ edge at y = edge, above (side +1) or below (-1). Returns the Metal1 pad's centre."""
        x = gate.center().x
        centre = edge + side * (POLY_CONT_TO_ACTIV + 0.2)
        reach = centre + side * (CONT / 2 + 0.07)
        self.box("GatPoly", gate.left, edge, gate.right, reach)
        self.box("Cont", x - CONT / 2, centre - CONT / 2, x + CONT / 2, centre + CONT / 2)
        pad = 0.31 / 2
        self.box("Metal1", x - pad, centre - pad, x + pad, centre + pad, net)
        return x, centre

    def tap(self, x1, y1, x2, y2, net, implant=None):
        """A row of contacts on Activ, with Metal1 over it (a substrate tap with implant pSD, a well tap without)."""
        self.box("Activ", x1, y1, x2, y2)
        if implant:
            self.box(implant, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("Metal1", x1, y1, x2, y2, net)
        pitch, margin = 0.5, 0.07 + 0.05
        count = int((x2 - x1 - 2 * margin - CONT) // pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        yc = (y1 + y2) / 2
        for n in range(count):
            xc = start + n * pitch
            self.box("Cont", xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)

    def label(self, layer, text, x, y):
        """A port: text and a small pin shape on the metal at x, y, in the top cell."""
        number, _ = LAYERS[layer]
        x, y = snap(x), snap(y)
        self.top.shapes(self.layout.layer(number, LABEL)).insert(pya.DText(text, x, y))
        self.top.shapes(self.layout.layer(number, PIN)).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))

    def check(self):
        """Raise if two nets touch or come closer than the spacing on a metal drawn here."""
        faults = []
        for layer, nets in self.nets.items():
            space = int(round(SPACING[layer] / self.layout.dbu))
            names = sorted(nets)
            for i, one in enumerate(names):
                for other in names[i + 1:]:
                    a, b = nets[one].merged(), nets[other].merged()
                    if not (a & b).is_empty() or a.separation_check(b, space).count():
                        where = (a.sized(space) & b).bbox().to_dtype(self.layout.dbu)
                        faults.append(f"{layer}: {one} and {other} at {where}")
        if faults:
            raise RuntimeError("nets too close:\n" + "\n".join(faults))

    def write(self, path):
        self.layout.write(path)

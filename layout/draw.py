# Drawing helpers for the cell scripts
import os
import pya

GRID = 0.005
GATPOLY, CONT, PSD, NWELL, TGO = (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0)]
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
VIAS = [(19, 0), (29, 0)]
LABELS = [(8, 25), (10, 25), (30, 25)]


def snap(value):
    return round(value / GRID) * GRID


# split a strap into equal bands with 0.35 um gaps
def bands(y0, y1, count):
    height = (y1 - y0 - 0.4 - 0.35 * (count - 1)) / count
    return [(snap(y0 + 0.2 + index * (height + 0.35)), snap(y0 + 0.2 + index * (height + 0.35) + height))
            for index in range(count)]


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.nets = {}
        self.pcells = {}

    def shape(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def wire(self, net, metal, x0, y0, x1, y1):
        box = self.shape(METALS[metal], x0, y0, x1, y1)
        self.nets.setdefault(net, [[], [], []])[metal].append(box)
        return box

    def label(self, net, metal, box):
        text = pya.DText(net, box.center().x, box.center().y)
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(text)

    # place a kit PCell, one cell for each set of parameters
    def place(self, kind, params, x, y, rotation=0):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.pcells[key].cell_index(), pya.DTrans(rotation, False, x, y)))

    def device(self, kind, finger, length, fingers, x, y):
        return Device(self, kind, finger, length, fingers, x, y)

    # place a resistor body upwards from y, return its lower and upper contact heads
    def resistor(self, kind, width, length, x, y):
        self.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
        bottom = (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
        top = (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
        return bottom, top

    # carry a net from Metal3 up to Metal5, and on to TopMetal1 if asked
    def via_stack(self, x, y, top=False):
        self.shape(METAL4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        for via in (VIA3, VIA4):
            self.shape(via, snap(x - 0.095), snap(y - 0.095), snap(x - 0.095) + 0.19, snap(y - 0.095) + 0.19)
        if top:
            self.shape(METAL5, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            self.shape(TOPVIA1, snap(x - 0.21), snap(y - 0.21), snap(x - 0.21) + 0.42, snap(y - 0.21) + 0.42)

    # fill a crossing with vias, 0.05 um inside both metals
    def fill(self, via, box, size=0.19, pitch=0.5):
        inner = box.enlarged(-0.05, -0.05)
        if inner.width() < size - 1e-6 or inner.height() < size - 1e-6:
            return
        columns = int((inner.width() - size) / pitch + 1e-6) + 1
        rows = int((inner.height() - size) / pitch + 1e-6) + 1
        x0 = inner.left + (inner.width() - (columns - 1) * pitch - size) / 2
        y0 = inner.bottom + (inner.height() - (rows - 1) * pitch - size) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                self.shape(via, x, y, x + size, y + size)

    def gate_bar(self, net, x0, x1, y0, y1, metal_x0, metal_x1):
        self.shape(GATPOLY, x0, y0, x1, y1)
        middle = (y0 + y1) / 2
        count = int((x1 - x0 - 0.3) / 0.5) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.25
        for index in range(count):
            x = snap(start + index * 0.5)
            self.shape(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        return self.wire(net, 0, metal_x0, middle - 0.19, metal_x1, middle + 0.19)

    # Metal1 risers on the stripes under one Metal2 strap
    def band(self, net, stripes, y0, y1, x0=None, x1=None):
        for x in stripes:
            self.wire(net, 0, x - 0.145, y0, x + 0.145, y1)
        left = min(stripes) - 0.3 if x0 is None else x0
        right = max(stripes) + 0.3 if x1 is None else x1
        return self.wire(net, 1, left, y0, right, y1)

    def extend(self, net, x, y0, y1):
        self.wire(net, 0, x - 0.08, y0, x + 0.08, y1)

    def pad(self, net, x, y):
        return self.wire(net, 1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def trunk(self, net, x, y0, y1, width=0.6):
        return self.wire(net, 2, x - width / 2, y0, x + width / 2, y1)

    # An ntap1 narrower or wider than 1 um fails NBL.a on its own buried layer.
    def ntap(self, x, y, length, across=False, net="vdd"):
        self.place("ntap1", {"w": "1u", "l": f"{length:g}u"}, x + length if across else x, y, 1 if across else 0)
        if across:
            return self.wire(net, 0, x + 0.1, y + 0.1, x + length - 0.1, y + 0.9)
        return self.wire(net, 0, x + 0.1, y + 0.1, x + 0.9, y + length - 0.1)

    def ptap(self, x, y, width, length=1.0, net="vss"):
        self.place("ptap1", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y)
        return self.wire(net, 0, x + 0.08, y + 0.03, x + width - 0.08, y + length - 0.03)

    # join every crossing of one net's metals, cover the cell with thick oxide, write
    # One oxide box, ties included, avoids the TGO.b and TGO.e spacings between devices.
    def write(self, output):
        for net, metals in self.nets.items():
            for level, via in enumerate(VIAS):
                for lower in metals[level]:
                    for upper in metals[level + 1]:
                        if lower.overlaps(upper):
                            self.fill(via, lower & upper)
        outline = self.top.dbbox()
        self.shape(TGO, outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3)
        self.layout.write(output)
        outline = self.top.dbbox()
        print(f"{self.name}: {outline.width():.2f} x {outline.height():.2f} um written to {output}")


# Stripes and gates are found as the kit's PCell draws them: 0.3 um contact
# stripes, 0.11 um from each gate, sources on the even stripes.
class Device:
    def __init__(self, cell, kind, finger, length, fingers, x, y):
        self.cell = cell
        self.x, self.y, self.fingers, self.length = x, y, fingers, length
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        self.right = x + self.width
        self.top = y + finger
        cell.place(kind, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)

    def stripe(self, index):
        return snap(self.x + 0.15 + index * self.pitch)

    def stripes(self, parity):
        return [self.stripe(index) for index in range(parity, self.fingers + 1, 2)]

    def gate(self, net):
        return self.cell.gate_bar(net, self.x + 0.34, self.right - 0.34, self.top + 0.18, self.top + 0.7,
                                  self.x + 0.07, self.right - 0.07)

    def gate_below(self, net):
        return self.cell.gate_bar(net, self.x + 0.34, self.right - 0.34, self.y - 0.7, self.y - 0.18,
                                  self.x + 0.07, self.right - 0.07)

    def diode(self, net):
        for x in self.stripes(1):
            self.cell.extend(net, x, self.top, self.top + 0.63)

    def implant(self, upper=None):
        self.cell.shape(PSD, self.x - 0.18, self.y - 0.4, self.right + 0.18, (upper or self).top + 0.4)


# write a PNG of a GDS with the kit's layer colours, at its aspect ratio
def snapshot(gds, png, size=900):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # hide markers that only clutter the picture
    for layer in view.each_layer():
        if layer.source_layer in (44, 51, 63) or layer.source_datatype in (2,):
            layer.visible = False

    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(100, round(box.width() * scale)), max(100, round(box.height() * scale))
    view.save_image(png, width, height)
    print(f"png: {png} {width} x {height} px, {os.path.getsize(png)} bytes")

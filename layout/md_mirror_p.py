# md_mirror_p layout
import pya

# set the sizes: finger width and length in um, finger or unit count
UNIT_W, UNIT_L = 6.4, 2.2
M3_UNITS, M4_UNITS, M4C_UNITS = 10, 50, 9
ARRAY = ["DBBABBBCBBBABBBCBBBABBCBD",
         "DBBCBBABBBABCBABBBABBCBBD",
         "DBCBBABBBCBBBABBBCBBBABBD"]
M2_W, M2_L, M2_NG = 10.0, 0.4, 20
M5_W, M5_L, M5_NG = 8.0, 0.4, 50
M5C_W, M5C_L, M5C_NG = 10.0, 0.4, 18
M5CC_W, M5CC_L, M5CC_NG = 8.0, 0.5, 8
M6_W, M6_L, M6_NG = 9.0, 0.6, 8
M6L_W, M6L_L, M6L_NG = 4.0, 2.0, 2
M2BB_W, M2BB_L, M2BB_NG = 10.0, 0.4, 2
SERIES_W, SERIES_L = 4.0, 0.6
CLAMP_W, CLAMP_L = 8.0, 1.0
DIODE_W, DIODE_L, DIODES = 2.0, 1.0, 4

GRID = 0.005
GATPOLY, CONT, PSD, NWELL, TGO = (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0)]
VIAS = [(19, 0), (29, 0)]
LABELS = [(8, 25), (10, 25), (30, 25)]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("md_mirror_p")
nets = {}
pcells = {}


def snap(value):
    return round(value / GRID) * GRID


def shape(layer, x0, y0, x1, y1):
    box = pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def wire(net, metal, x0, y0, x1, y1):
    box = shape(METALS[metal], x0, y0, x1, y1)
    nets.setdefault(net, [[], [], []])[metal].append(box)
    return box


def label(net, metal, box):
    text = pya.DText(net, box.center().x, box.center().y)
    top.shapes(layout.layer(*LABELS[metal])).insert(text)


def place(kind, params, x, y, rotation=0):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(), pya.DTrans(rotation, False, x, y)))


def fill(via, box, size=0.19, pitch=0.5):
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
            shape(via, x, y, x + size, y + size)


def gate_bar(net, x0, x1, y0, y1, metal_x0, metal_x1):
    shape(GATPOLY, x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    count = int((x1 - x0 - 0.3) / 0.5) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    for index in range(count):
        x = snap(start + index * 0.5)
        shape(CONT, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    return wire(net, 0, metal_x0, middle - 0.19, metal_x1, middle + 0.19)


def band(net, stripes, y0, y1, x0=None, x1=None):
    for x in stripes:
        wire(net, 0, x - 0.145, y0, x + 0.145, y1)
    left = min(stripes) - 0.3 if x0 is None else x0
    right = max(stripes) + 0.3 if x1 is None else x1
    return wire(net, 1, left, y0, right, y1)


def extend(net, x, y0, y1):
    wire(net, 0, x - 0.08, y0, x + 0.08, y1)


def pad(net, x, y):
    return wire(net, 1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def trunk(net, x, y0, y1, width=0.6):
    return wire(net, 2, x - width / 2, y0, x + width / 2, y1)


def bands(y0, y1, count):
    height = (y1 - y0 - 0.4 - 0.35 * (count - 1)) / count
    return [(snap(y0 + 0.2 + index * (height + 0.35)), snap(y0 + 0.2 + index * (height + 0.35) + height))
            for index in range(count)]


def ntap(x, y, length, across=False):
    place("ntap1", {"w": "1u", "l": f"{length:g}u"}, x + length if across else x, y, 1 if across else 0)
    if across:
        return wire("vdd", 0, x + 0.1, y + 0.1, x + length - 0.1, y + 0.9)
    return wire("vdd", 0, x + 0.1, y + 0.1, x + 0.9, y + length - 0.1)


class Device:
    def __init__(self, kind, finger, length, fingers, x, y):
        self.x, self.y, self.fingers, self.length = x, y, fingers, length
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        self.right = x + self.width
        self.top = y + finger
        place(kind, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)

    def stripe(self, index):
        return snap(self.x + 0.15 + index * self.pitch)

    def stripes(self, parity):
        return [self.stripe(index) for index in range(parity, self.fingers + 1, 2)]

    def gate(self, net):
        return gate_bar(net, self.x + 0.34, self.right - 0.34, self.top + 0.18, self.top + 0.7,
                        self.x + 0.07, self.right - 0.07)

    def gate_below(self, net):
        return gate_bar(net, self.x + 0.34, self.right - 0.34, self.y - 0.7, self.y - 0.18,
                        self.x + 0.07, self.right - 0.07)

    def diode(self, net):
        for x in self.stripes(1):
            extend(net, x, self.top, self.top + 0.63)

    def implant(self, upper=None):
        shape(PSD, self.x - 0.18, self.y - 0.4, self.right + 0.18, (upper or self).top + 0.4)


# check the unit counts and centroids
units = {}
for row, pattern in enumerate(ARRAY):
    for column, kind in enumerate(pattern):
        units.setdefault(kind, []).append((column, row))
assert [len(units[kind]) for kind in "ABC"] == [M3_UNITS, M4_UNITS, M4C_UNITS]
for kind, name in zip("ABC", ("xm3", "xm4", "xm4c")):
    column = sum(spot[0] for spot in units[kind]) / len(units[kind])
    row = sum(spot[1] for spot in units[kind]) / len(units[kind])
    print(f"md_mirror_p: {name} {len(units[kind])} units, centroid at column {column:.3f}, row {row:.3f}")

# place the mirror array in three rows
pitch = UNIT_L + 0.38 + 0.3 + 0.42
row_gap = 1.2
rows = [[Device("pmosHV", UNIT_W, UNIT_L, 1, column * pitch, row * (UNIT_W + row_gap))
         for column in range(len(ARRAY[0]))] for row in range(len(ARRAY))]
array_right = rows[0][-1].right
array_top = rows[-1][-1].top
shape(PSD, -0.18, -0.4, array_right + 0.18, array_top + 0.4)

# join the gates in the channels, tie off the dummies
gates_in = []
for row in range(len(ARRAY) - 1):
    y0, y1 = rows[row][0].top, rows[row + 1][0].y
    first, last = rows[row][1], rows[row][-2]
    gates_in.append(gate_bar("in", first.x + 0.34, last.right - 0.34, y0 + 0.18, y1 - 0.18,
                             first.x + 0.34, last.right - 0.34))
    for unit in (rows[row][0], rows[row][-1]):
        gate_bar("vdd", unit.x + 0.34, unit.right - 0.34, y0 + 0.18, y1 - 0.18,
                 unit.x + 0.34, unit.right - 0.34)
        wire("vdd", 0, unit.x + 0.07, y0, unit.right - 0.07, y1)

# strap the sources and the three drains
drains = {"A": "a", "B": "x", "C": "xc", "D": "vdd"}
array_bands = {}
for row, pattern in enumerate(ARRAY):
    spans = bands(rows[row][0].y, rows[row][0].top, 4)
    for net, (y0, y1) in zip(["vdd", "a", "x", "xc"], spans):
        stripes = []
        for unit, kind in zip(rows[row], pattern):
            if net == "vdd":
                stripes.append(unit.stripe(0))
            if drains[kind] == net:
                stripes.append(unit.stripe(1))
        array_bands[row, net] = band(net, stripes, y0, y1)
label("vdd", 1, array_bands[0, "vdd"])

# tie the well below and above the array
tie_below = ntap(0, -2.0, array_right, across=True)
tie_above = ntap(0, array_top + 1.0, array_right, across=True)

# place the cascodes, the output one in two stacked halves
base = tie_above.top + 0.9
xm5 = [Device("pmosHV", M5_W, M5_L, M5_NG // 2, 0, base),
       Device("pmosHV", M5_W, M5_L, M5_NG - M5_NG // 2, 0, base + M5_W + 1.3)]
xm2 = Device("pmosHV", M2_W, M2_L, M2_NG, xm5[0].right + 1.5, base)
xm5c = Device("pmosHV", M5C_W, M5C_L, M5C_NG, xm2.right + 1.5, base)
xm5cc = Device("pmosHV", M5CC_W, M5CC_L, M5CC_NG, xm5c.x, xm5c.top + 1.1)
xm5[0].implant(xm5[1])
xm2.implant()
xm5c.implant(xm5cc)

for half in xm5:
    (s0, s1), (d0, d1) = bands(half.y, half.top, 2)
    band("x", half.stripes(0), s0, s1)
    out_band = band("out", half.stripes(1), d0, d1)
    half.gate("g5")
label("out", 1, out_band)

(s0, s1), (d0, d1) = bands(base, xm2.top, 2)
band("a", xm2.stripes(0), s0, s1)
label("in", 1, band("in", xm2.stripes(1), d0, d1))
xm2_gate = xm2.gate("vc2")

(s0, s1), (d0, d1) = bands(base, base + 8.0, 2)
band("xc", xm5c.stripes(0), s0, s1)
band("xcc", xm5c.stripes(1), d0, d1)
xm5c_gate = xm5c.gate("vc2")

# The g5 line crosses the top of this device, so the bands stop short of it.
(s0, s1), (d0, d1) = bands(xm5cc.y, xm5cc.top - 1.6, 2)
band("xcc", xm5cc.stripes(0), s0, s1)
label("copy", 1, band("copy", xm5cc.stripes(1), d0, d1))
xm5cc_gate = xm5cc.gate("vss")

# tie the well beside the cascodes
side_tie = ntap(xm5c.right + 1.0, base, xm5[1].top - base)

# place the regulation, clamp and balancing devices
x6 = side_tie.right + 1.1
xm6 = Device("pmosHV", M6_W, M6_L, M6_NG, x6, base)
xmc1 = Device("pmosHV", CLAMP_W, CLAMP_L, 1, xm6.right + 1.3, base)
xmc2 = Device("pmosHV", CLAMP_W, CLAMP_L, 1, xmc1.right + 1.0, base)
xm6bb = Device("pmosHV", M6_W, M6_L, M6_NG, xmc2.right + 1.4, base)
xm2bb = Device("pmosHV", M2BB_W, M2BB_L, M2BB_NG, xm6bb.right + 1.3, base)
for device in (xm6, xmc1, xmc2, xm6bb, xm2bb):
    device.implant()

for device, net in [(xmc1, "c"), (xmc2, "g5"), (xm6bb, "b"), (xm2bb, "vc2")]:
    device.diode(net)
    device.gate(net)
xm6_gate = xm6.gate("x")

g5_band = band("g5", xm6.stripes(1) + [xmc2.stripe(1)], base + 0.4, base + 1.8)
band("b", xm6bb.stripes(1) + xm2bb.stripes(0), base + 0.4, base + 1.8)
band("vdd", xm6.stripes(0) + xm6bb.stripes(0), base + 2.4, base + 3.8, x0=side_tie.left + 0.2)
band("vc2", xm2bb.stripes(1), base + 2.4, base + 3.8)
band("c", [xmc1.stripe(1), xmc2.stripe(0)], base + 4.4, base + 5.8)
band("x", [xmc1.stripe(0)], base + 4.4, base + 5.8)

# place the nmos loads outside the well, with a substrate tie
well_right = max(xm2bb.right, array_right) + 0.62
xm6l = Device("nmosHV", M6L_W, M6L_L, M6L_NG, well_right + 1.7, base + 2.0)
xm6lc = Device("nmosHV", SERIES_W, SERIES_L, 1, xm6l.right + 0.6, xm6l.y)
xm2bbl = Device("nmosHV", M6L_W, M6L_L, M6L_NG, well_right + 1.7, base + 8.0)
xm2blc = Device("nmosHV", SERIES_W, SERIES_L, 1, xm2bbl.right + 0.6, xm2bbl.y)
tie_x = xm6lc.right + 1.2
g5_right = xm6lc.right + 0.7

# run the gate lines across the top, with vss between them for the xm5cc gate
g5_y = xm5[1].top + 1.2
vc2_y = xm5[1].top + 3.1
vss_y = xm5cc_gate.center().y
wire("g5", 1, xm5[0].right - 1.1, g5_y - 0.3, g5_right + 0.3, g5_y + 0.3)
wire("vc2", 1, xm2.right - 1.0, vc2_y - 0.3, xm2blc.stripe(1) + 0.3, vc2_y + 0.3)
wire("vss", 1, xm5cc.x + 0.07, vss_y - 0.25, tie_x + 0.77, vss_y + 0.25)

place("ptap1", {"w": "1u", "l": "12u"}, tie_x, base + 1.5)
substrate = wire("vss", 0, tie_x + 0.23, base + 1.53, tie_x + 0.77, vss_y + 0.25)
label("vss", 0, substrate)

for device, series, node, drain, drain_right in [(xm6l, xm6lc, "g6", "g5", g5_right + 0.3),
                                                 (xm2bbl, xm2blc, "vc2l", "vc2", None)]:
    (s0, s1), (d0, d1) = bands(device.y, device.top, 2)
    band("vss", device.stripes(0), s0, s1, x1=tie_x + 0.9)
    band(node, device.stripes(1) + [series.stripe(0)], d0, d1, x0=device.x)
    band(drain, [series.stripe(1)], d0, d1, x1=drain_right)
xm6l.gate("vbn")
label("vbn", 0, xm2bbl.gate("vbn"))

# place the power-down clamp of g5 below the loads
# Each diode takes its gate from its left stripe, so the stack runs from g5 on
# the left to out on the right.
stack_y = xm6l.y - DIODE_W - 3.4
stack = []
for index in range(DIODES):
    x = stack[-1].right + 0.6 if stack else well_right + 1.7
    stack.append(Device("nmosHV", DIODE_W, DIODE_L, 1, x, stack_y))
stack_nets = ["g5"] + [f"d{index}" for index in range(1, DIODES)] + ["out"]
for diode, net in zip(stack, stack_nets):
    diode.gate_below(net)
    extend(net, diode.stripe(0), stack_y - 0.63, stack_y + 0.3)
for left, right, net in zip(stack, stack[1:], stack_nets[1:]):
    wire(net, 0, left.stripe(1) - 0.08, stack_y + DIODE_W / 2 - 0.2, right.stripe(0) + 0.08, stack_y + DIODE_W / 2 + 0.2)
stack_g5 = band("g5", [stack[0].stripe(0)], stack_y + 0.2, stack_y + 0.9, x1=g5_right + 0.3)

# return the stack to the output under the cascodes
out_x = xm5[0].right - 3.5
wire("out", 0, stack[-1].stripe(1) - 0.145, stack_y + 0.2, stack[-1].stripe(1) + 0.145, base - 0.2)
stack_out = wire("out", 1, out_x - 0.5, base - 0.65, stack[-1].stripe(1) + 0.3, base - 0.2)

# feed vdd to the series gates from the tie above the array
vdd_x = well_right + 0.45
wire("vdd", 1, tie_above.right - 1.0, tie_above.bottom + 0.05, vdd_x + 0.3, tie_above.top - 0.05)
series_gates = [series.gate_below("vdd") for series in (xm6lc, xm2blc)]
for bar in series_gates:
    wire("vdd", 1, vdd_x - 0.3, bar.bottom, bar.right, bar.top)
trunk("vdd", vdd_x, tie_above.bottom + 0.05, series_gates[-1].top)

# drop the trunks
vdd_trunks = [1.0, 6.0, 11.0, xm2.x + 3.5, xm2.x + 11.0, xm5c.x + 3.6,
              xm6bb.x - 2.3, xm6bb.x + 3.7]
for x in vdd_trunks + [xm6.x + 3.0]:
    trunk("vdd", x, tie_below.bottom, tie_above.top if x in vdd_trunks else base + 3.1, width=1.0)
    for tie in (tie_below, tie_above):
        pad("vdd", x, tie.center().y)

for x in (3.5, 8.5, 13.5):
    trunk("x", x, 0, xm5[1].y + 4.0, width=1.0)
trunk("x", xm6.x + 1.0, 0, xm6_gate.top + 0.05)
pad("x", xm6.x + 1.0, xm6_gate.center().y)
trunk("x", xmc1.stripe(0), 0, base + 5.8)

for x in (xm2.x + 1.0, xm2.x + 8.5, xm2.x + 13.5):
    trunk("a", x, 0, base + 2.5, width=1.0)
for x in (xm5c.x + 1.3, xm5c.x + 5.9):
    trunk("xc", x, 0, base + 2.0)
    trunk("xcc", x, base + 4.0, xm5cc.y + 3.0)

in_x = xm2.x + 6.0
trunk("in", in_x, gates_in[0].bottom, base + 7.5)
for gate in gates_in:
    pad("in", in_x, gate.center().y)

trunk("out", out_x, stack_out.bottom, xm5[1].y + 6.0, width=1.0)

g5_x = xm5[0].right - 0.8
trunk("g5", g5_x, xm5[0].top + 0.24, g5_y + 0.3)
for half in xm5:
    pad("g5", g5_x, half.top + 0.44)
trunk("g5", xm6.right - 1.2, g5_band.bottom, g5_y + 0.3)
trunk("g5", g5_right, stack_g5.bottom, g5_y + 0.3)

vc2_x = xm2.right - 0.7
trunk("vc2", vc2_x, xm2_gate.bottom - 0.05, vc2_y + 0.3)
pad("vc2", vc2_x, xm2_gate.center().y)
trunk("vc2", xm2bb.stripe(1), base + 2.4, vc2_y + 0.3)
trunk("vc2", xm5c.right - 0.7, xm5c_gate.bottom - 0.05, vc2_y + 0.3)
pad("vc2", xm5c.right - 0.7, xm5c_gate.center().y)
trunk("vc2", xm2blc.stripe(1), xm2bbl.y + 2.2, vc2_y + 0.3)

vbn_x = xm6l.x + 1.0
trunk("vbn", vbn_x, xm6l.top + 0.2, xm2bbl.top + 0.7)
for device in (xm6l, xm2bbl):
    pad("vbn", vbn_x, device.top + 0.44)

# put vias wherever two metals of one net cross
for net, metals in nets.items():
    for level, via in enumerate(VIAS):
        for lower in metals[level]:
            for upper in metals[level + 1]:
                if lower.overlaps(upper):
                    fill(via, lower & upper)

# cover the pmos with nwell and the whole cell with thick oxide
shape(NWELL, -0.62, tie_below.bottom - 0.72, well_right, tie_above.top + 0.72)
shape(NWELL, -0.62, tie_above.top, well_right, max(xm5[1].top, xm5cc.top) + 0.62)
outline = top.dbbox()
shape(TGO, outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3)

layout.write(output)
print(f"md_mirror_p: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {output}")

# md_mirror_p layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, PSD, Cell, bands, snap

# set the sizes: finger width and length in um, finger or unit count
UNIT_W, UNIT_L = 6.4, 3.3
M3_UNITS, M4_UNITS, M4C_UNITS = 10, 50, 9
ARRAY = ["DBBABBBCBBBABBBCBBBABBCBD",
         "DBBCBBABBBABCBABBBABBCBBD",
         "DBCBBABBBCBBBABBBCBBBABBD"]
M2_W, M2_L, M2_NG = 10.0, 0.5, 20
M5_W, M5_L, M5_NG = 8.0, 0.5, 50
M5C_W, M5C_L, M5C_NG = 10.0, 0.5, 18
M5CC_W, M5CC_L, M5CC_NG = 8.0, 0.5, 8
M6_W, M6_L, M6_NG = 9.0, 0.6, 8
M6L_W, M6L_L, M6L_NG = 4.0, 2.0, 2
M2BB_W, M2BB_L, M2BB_NG = 10.0, 0.5, 2
SERIES_W, SERIES_L = 4.0, 0.6
CLAMP_W, CLAMP_L = 8.0, 1.0
DIODE_W, DIODE_L, DIODES = 2.0, 1.0, 4

cell = Cell("md_mirror_p")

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
rows = [[cell.device("pmosHV", UNIT_W, UNIT_L, 1, column * pitch, row * (UNIT_W + row_gap))
         for column in range(len(ARRAY[0]))] for row in range(len(ARRAY))]
array_right = rows[0][-1].right
array_top = rows[-1][-1].top
cell.shape(PSD, -0.18, -0.4, array_right + 0.18, array_top + 0.4)

# join the gates in the channels, tie off the dummies
gates_in = []
for row in range(len(ARRAY) - 1):
    y0, y1 = rows[row][0].top, rows[row + 1][0].y
    first, last = rows[row][1], rows[row][-2]
    gates_in.append(cell.gate_bar("in", first.x + 0.34, last.right - 0.34, y0 + 0.18, y1 - 0.18,
                             first.x + 0.34, last.right - 0.34))
    for unit in (rows[row][0], rows[row][-1]):
        cell.gate_bar("vdd", unit.x + 0.34, unit.right - 0.34, y0 + 0.18, y1 - 0.18,
                 unit.x + 0.34, unit.right - 0.34)
        cell.wire("vdd", 0, unit.x + 0.07, y0, unit.right - 0.07, y1)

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
        array_bands[row, net] = cell.band(net, stripes, y0, y1)
cell.label("vdd", 1, array_bands[0, "vdd"])

# tie the well below and above the array
tie_below = cell.ntap(0, -2.0, array_right, across=True)
tie_above = cell.ntap(0, array_top + 1.0, array_right, across=True)

# place the cascodes, the output one in two stacked halves
base = tie_above.top + 0.9
xm5 = [cell.device("pmosHV", M5_W, M5_L, M5_NG // 2, 0, base),
       cell.device("pmosHV", M5_W, M5_L, M5_NG - M5_NG // 2, 0, base + M5_W + 1.3)]
xm2 = cell.device("pmosHV", M2_W, M2_L, M2_NG, xm5[0].right + 1.5, base)
xm5c = cell.device("pmosHV", M5C_W, M5C_L, M5C_NG, xm2.right + 1.5, base)
xm5cc = cell.device("pmosHV", M5CC_W, M5CC_L, M5CC_NG, xm5c.x, xm5c.top + 1.1)
xm5[0].implant(xm5[1])
xm2.implant()
xm5c.implant(xm5cc)

for half in xm5:
    (s0, s1), (d0, d1) = bands(half.y, half.top, 2)
    cell.band("x", half.stripes(0), s0, s1)
    out_band = cell.band("out", half.stripes(1), d0, d1)
    half.gate("g5")
cell.label("out", 1, out_band)

(s0, s1), (d0, d1) = bands(base, xm2.top, 2)
cell.band("a", xm2.stripes(0), s0, s1)
cell.label("in", 1, cell.band("in", xm2.stripes(1), d0, d1))
xm2_gate = xm2.gate("vc2")

(s0, s1), (d0, d1) = bands(base, base + 8.0, 2)
cell.band("xc", xm5c.stripes(0), s0, s1)
cell.band("xcc", xm5c.stripes(1), d0, d1)
xm5c_gate = xm5c.gate("vc2")

# The g5 line crosses the top of this device, so the bands stop short of it.
(s0, s1), (d0, d1) = bands(xm5cc.y, xm5cc.top - 1.6, 2)
cell.band("xcc", xm5cc.stripes(0), s0, s1)
cell.label("copy", 1, cell.band("copy", xm5cc.stripes(1), d0, d1))
xm5cc_gate = xm5cc.gate("vss")

# tie the well beside the cascodes
side_tie = cell.ntap(xm5c.right + 1.0, base, xm5[1].top - base)

# place the regulation, clamp and balancing devices
x6 = side_tie.right + 1.1
xm6 = cell.device("pmosHV", M6_W, M6_L, M6_NG, x6, base)
xmc1 = cell.device("pmosHV", CLAMP_W, CLAMP_L, 1, xm6.right + 1.3, base)
xmc2 = cell.device("pmosHV", CLAMP_W, CLAMP_L, 1, xmc1.right + 1.0, base)
xm6bb = cell.device("pmosHV", M6_W, M6_L, M6_NG, xmc2.right + 1.4, base)
xm2bb = cell.device("pmosHV", M2BB_W, M2BB_L, M2BB_NG, xm6bb.right + 1.3, base)
for device in (xm6, xmc1, xmc2, xm6bb, xm2bb):
    device.implant()

for device, net in [(xmc1, "c"), (xmc2, "g5"), (xm6bb, "b"), (xm2bb, "vc2")]:
    device.diode(net)
    device.gate(net)
xm6_gate = xm6.gate("x")

g5_band = cell.band("g5", xm6.stripes(1) + [xmc2.stripe(1)], base + 0.4, base + 1.8)
cell.band("b", xm6bb.stripes(1) + xm2bb.stripes(0), base + 0.4, base + 1.8)
cell.band("vdd", xm6.stripes(0) + xm6bb.stripes(0), base + 2.4, base + 3.8, x0=side_tie.left + 0.2)
cell.band("vc2", xm2bb.stripes(1), base + 2.4, base + 3.8)
cell.band("c", [xmc1.stripe(1), xmc2.stripe(0)], base + 4.4, base + 5.8)
cell.band("x", [xmc1.stripe(0)], base + 4.4, base + 5.8)

# place the nmos loads outside the well, with a substrate tie
well_right = max(xm2bb.right, array_right) + 0.62
xm6l = cell.device("nmosHV", M6L_W, M6L_L, M6L_NG, well_right + 1.7, base + 2.0)
xm6lc = cell.device("nmosHV", SERIES_W, SERIES_L, 1, xm6l.right + 0.6, xm6l.y)
xm2bbl = cell.device("nmosHV", M6L_W, M6L_L, M6L_NG, well_right + 1.7, base + 8.0)
xm2blc = cell.device("nmosHV", SERIES_W, SERIES_L, 1, xm2bbl.right + 0.6, xm2bbl.y)
tie_x = xm6lc.right + 1.2
g5_right = xm6lc.right + 0.7

# run the gate lines across the top, with vss between them for the xm5cc gate
g5_y = xm5[1].top + 1.2
vc2_y = xm5[1].top + 3.1
vss_y = xm5cc_gate.center().y
cell.wire("g5", 1, xm5[0].right - 1.1, g5_y - 0.3, g5_right + 0.3, g5_y + 0.3)
cell.wire("vc2", 1, xm2.right - 1.0, vc2_y - 0.3, xm2blc.stripe(1) + 0.3, vc2_y + 0.3)
cell.wire("vss", 1, xm5cc.x + 0.07, vss_y - 0.25, tie_x + 0.77, vss_y + 0.25)

cell.place("ptap1", {"w": "1u", "l": "12u"}, tie_x, base + 1.5)
substrate = cell.wire("vss", 0, tie_x + 0.23, base + 1.53, tie_x + 0.77, vss_y + 0.25)
cell.label("vss", 0, substrate)

for device, series, node, drain, drain_right in [(xm6l, xm6lc, "g6", "g5", g5_right + 0.3),
                                                 (xm2bbl, xm2blc, "vc2l", "vc2", None)]:
    (s0, s1), (d0, d1) = bands(device.y, device.top, 2)
    cell.band("vss", device.stripes(0), s0, s1, x1=tie_x + 0.9)
    cell.band(node, device.stripes(1) + [series.stripe(0)], d0, d1, x0=device.x)
    cell.band(drain, [series.stripe(1)], d0, d1, x1=drain_right)
xm6l.gate("vbn")
cell.label("vbn", 0, xm2bbl.gate("vbn"))

# place the power-down clamp of g5 below the loads
# Each diode takes its gate from its left stripe, so the stack runs from g5 on
# the left to out on the right.
stack_y = xm6l.y - DIODE_W - 3.4
stack = []
for index in range(DIODES):
    x = stack[-1].right + 0.6 if stack else well_right + 1.7
    stack.append(cell.device("nmosHV", DIODE_W, DIODE_L, 1, x, stack_y))
stack_nets = ["g5"] + [f"d{index}" for index in range(1, DIODES)] + ["out"]
for diode, net in zip(stack, stack_nets):
    diode.gate_below(net)
    cell.extend(net, diode.stripe(0), stack_y - 0.63, stack_y + 0.3)
for left, right, net in zip(stack, stack[1:], stack_nets[1:]):
    cell.wire(net, 0, left.stripe(1) - 0.08, stack_y + DIODE_W / 2 - 0.2, right.stripe(0) + 0.08, stack_y + DIODE_W / 2 + 0.2)
stack_g5 = cell.band("g5", [stack[0].stripe(0)], stack_y + 0.2, stack_y + 0.9, x1=g5_right + 0.3)

# return the stack to the output under the cascodes
out_x = xm5[0].right - 3.5
cell.wire("out", 0, stack[-1].stripe(1) - 0.145, stack_y + 0.2, stack[-1].stripe(1) + 0.145, base - 0.2)
stack_out = cell.wire("out", 1, out_x - 0.5, base - 0.65, stack[-1].stripe(1) + 0.3, base - 0.2)

# feed vdd to the balancing series gate from the tie above the array
vdd_x = well_right + 0.45
cell.wire("vdd", 1, tie_above.right - 1.0, tie_above.bottom + 0.05, vdd_x + 0.3, tie_above.top - 0.05)
series_gate = xm2blc.gate_below("vdd")
cell.wire("vdd", 1, vdd_x - 0.3, series_gate.bottom, series_gate.right, series_gate.top)
cell.trunk("vdd", vdd_x, tie_above.bottom + 0.05, series_gate.top)

# bring in to the load's series gate along the upper channel
load_gate = xm6lc.gate_below("in")
load_in_x = snap(load_gate.center().x)
channel_y = gates_in[-1].center().y
cell.wire("in", 1, gates_in[-1].right - 1.0, channel_y - 0.2, load_in_x + 0.3, channel_y + 0.2)
cell.trunk("in", load_in_x, channel_y - 0.2, load_gate.top)
cell.pad("in", load_in_x, load_gate.center().y)

# drop the trunks
vdd_trunks = [1.0, 6.0, 11.0, xm2.x + 3.5, xm2.x + 11.0, xm5c.x + 3.6,
              xm6bb.x - 2.3, xm6bb.x + 3.7, array_right - 13.0, array_right - 2.0]
for x in vdd_trunks + [xm6.x + 3.0]:
    cell.trunk("vdd", x, tie_below.bottom, tie_above.top if x in vdd_trunks else base + 3.1, width=1.0)
    for tie in (tie_below, tie_above):
        cell.pad("vdd", x, tie.center().y)

for x in (3.5, 8.5, 13.5):
    cell.trunk("x", x, 0, xm5[1].y + 4.0, width=1.0)
cell.trunk("x", xm6.x + 1.0, 0, xm6_gate.top + 0.05)
cell.pad("x", xm6.x + 1.0, xm6_gate.center().y)
cell.trunk("x", xmc1.stripe(0), 0, base + 5.8)

for x in (xm2.x + 1.0, xm2.x + 8.5, xm2.x + 13.5):
    cell.trunk("a", x, 0, base + 2.5, width=1.0)
for x in (xm5c.x + 1.3, xm5c.x + 5.9):
    cell.trunk("xc", x, 0, base + 2.0)
    cell.trunk("xcc", x, base + 4.0, xm5cc.y + 3.0)

in_x = xm2.x + 6.0
cell.trunk("in", in_x, gates_in[0].bottom, base + 7.5)
for gate in gates_in:
    cell.pad("in", in_x, gate.center().y)

cell.trunk("out", out_x, stack_out.bottom, xm5[1].y + 6.0, width=1.0)

g5_x = xm5[0].right - 0.8
cell.trunk("g5", g5_x, xm5[0].top + 0.24, g5_y + 0.3)
for half in xm5:
    cell.pad("g5", g5_x, half.top + 0.44)
cell.trunk("g5", xm6.right - 1.2, g5_band.bottom, g5_y + 0.3)
cell.trunk("g5", g5_right, stack_g5.bottom, g5_y + 0.3)

vc2_x = xm2.right - 0.7
cell.trunk("vc2", vc2_x, xm2_gate.bottom - 0.05, vc2_y + 0.3)
cell.pad("vc2", vc2_x, xm2_gate.center().y)
cell.trunk("vc2", xm2bb.stripe(1), base + 2.4, vc2_y + 0.3)
cell.trunk("vc2", xm5c.right - 0.7, xm5c_gate.bottom - 0.05, vc2_y + 0.3)
cell.pad("vc2", xm5c.right - 0.7, xm5c_gate.center().y)
cell.trunk("vc2", xm2blc.stripe(1), xm2bbl.y + 2.2, vc2_y + 0.3)

vbn_x = xm6l.x + 1.0
cell.trunk("vbn", vbn_x, xm6l.top + 0.2, xm2bbl.top + 0.7)
for device in (xm6l, xm2bbl):
    cell.pad("vbn", vbn_x, device.top + 0.44)

# cover the pmos with nwell
cell.shape(NWELL, -0.62, tie_below.bottom - 0.72, well_right, tie_above.top + 0.72)
cell.shape(NWELL, -0.62, tie_above.top, well_right, max(xm5[1].top, xm5cc.top) + 0.62)

cell.write(output)

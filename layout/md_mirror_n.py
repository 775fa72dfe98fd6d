# md_mirror_n layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, PSD, Cell, bands, snap

# device sizes in um: finger width, length, fingers
UNIT_W, UNIT_L = 6.5, 4.8
M2_W, M2_L, M2_NG = 4.0, 0.6, 18
M5_W, M5_L, M5_NG = 10.0, 0.6, 36
INJ_W, INJ_L, INJ_NG = 8.0, 1.0, 2
M6_W, M6_L, M6_NG = 8.0, 0.6, 6
M6L_W, M6L_L, M6L_NG = 11.5, 2.0, 2
M6BB_W, M6BB_L, M6BB_NG = 8.0, 0.6, 6
M2BB_W, M2BB_L, M2BB_NG = 4.0, 0.6, 2
M2BBL_W, M2BBL_L, M2BBL_NG = 11.5, 2.0, 2
SERIES_W, SERIES_L = 8.0, 0.5
CLAMP_W, CLAMP_L = 2.0, 1.0
DIODE_W, DIODE_L, DIODES = 2.0, 1.0, 4

# mirror rows: A input unit (xm3), B output unit (xm4), D dummy
ARRAY = ["DBBABBBBBBABBD", "DBBBBABBABBBBD"]

cell = Cell("md_mirror_n")

# place the mirror array in two rows
pitch = UNIT_L + 0.38 + 0.3 + 0.42
row_gap = 1.2
rows = [[cell.device("nmosHV", UNIT_W, UNIT_L, 1, column * pitch, row * (UNIT_W + row_gap))
         for column in range(len(ARRAY[0]))] for row in range(2)]
array_right = rows[0][-1].right
channel = (UNIT_W, UNIT_W + row_gap)
array_top = 2 * UNIT_W + row_gap

# join the gates in the channel between the rows
real = [column for column, kind in enumerate(ARRAY[0]) if kind != "D"]
first, last = rows[0][real[0]], rows[0][real[-1]]
gate_in = cell.gate_bar("in", first.x + 0.34, last.right - 0.34, channel[0] + 0.18, channel[1] - 0.18,
                   first.x + 0.34, last.right - 0.34)

# Tie each end column's gate, source and drain to vss, so that LVS drops the dummies.
for column in (0, len(ARRAY[0]) - 1):
    unit = rows[0][column]
    cell.gate_bar("vss", unit.x + 0.34, unit.right - 0.34, channel[0] + 0.18, channel[1] - 0.18,
             unit.x + 0.34, unit.right - 0.34)
    cell.wire("vss", 0, unit.x + 0.07, channel[0], unit.right - 0.07, channel[1])

# strap sources and drains across each row
drains = {"A": "a", "B": "x", "D": "vss"}
for row, pattern in enumerate(ARRAY):
    order = ["vss", "a", "x"] if row == 0 else ["x", "a", "vss"]
    spans = bands(rows[row][0].y, rows[row][0].top, 3)
    for net, (y0, y1) in zip(order, spans):
        stripes = []
        for unit, kind in zip(rows[row], pattern):
            if net == "vss":
                stripes.append(unit.stripe(0))
            if drains[kind] == net:
                stripes.append(unit.stripe(1))
        cell.band(net, stripes, y0, y1, x0=-0.15, x1=array_right + 0.15)

# place the cascodes and the injection device
row2 = array_top + 1.3
xm2 = cell.device("nmosHV", M2_W, M2_L, M2_NG, 1.0, row2)
xm5 = cell.device("nmosHV", M5_W, M5_L, M5_NG, xm2.right + 2.3, row2)
xminj = cell.device("nmosHV", INJ_W, INJ_L, INJ_NG, array_right - (INJ_NG * (INJ_L + 0.38) + 0.3), row2)
row2_top = max(xm2.top, xm5.top, xminj.top)

# strap the cascodes
straps = {}
for device, source, drain, gate in [(xm2, "a", "in", "vc2"), (xm5, "x", "out", "g5"), (xminj, "vss", "x", "vcmc")]:
    (s0, s1), (d0, d1) = bands(device.y, device.top, 2)
    cell.band(source, device.stripes(0), s0, s1)
    straps[drain] = cell.band(drain, device.stripes(1), d0, d1)
    straps[gate] = device.gate(gate)
cell.label("out", 1, straps["out"])
cell.label("vcmc", 0, straps["vcmc"])

# tie the substrate below the array and between the rows
ties = []
for y in (-1.6, row2_top + 1.3):
    cell.place("ptap1", {"w": f"{array_right + 0.6:g}u", "l": "1u"}, -0.3, y)
    ties.append(cell.wire("vss", 0, -0.22, y + 0.03, array_right + 0.22, y + 0.97))
cell.label("vss", 0, ties[0])

# place the regulation, balancing and clamp devices
# The PMOS sit 1 um higher, so their well stays 0.62 um from the tie below (NW.f1).
row3 = ties[1].top + 0.73
xm6bb = cell.device("nmosHV", M6BB_W, M6BB_L, M6BB_NG, 1.0, row3)
xm2bb = cell.device("nmosHV", M2BB_W, M2BB_L, M2BB_NG, xm6bb.right + 1.3, row3)
xm2blc = cell.device("pmosHV", SERIES_W, SERIES_L, 1, xm2bb.right + 2.5, row3 + 1.0)
xm2bbl = cell.device("pmosHV", M2BBL_W, M2BBL_L, M2BBL_NG, xm2blc.right + 0.7, row3 + 1.0)
ntap_x = xm2bbl.right + 1.4
xm6l = cell.device("pmosHV", M6L_W, M6L_L, M6L_NG, ntap_x + 2.4, row3 + 1.0)
xm6lc = cell.device("pmosHV", SERIES_W, SERIES_L, 1, xm6l.right + 0.7, row3 + 1.0)
xm6 = cell.device("nmosHV", M6_W, M6_L, M6_NG, xm6lc.right + 3.0, row3)
xmc2 = cell.device("nmosHV", CLAMP_W, CLAMP_L, 1, xm6.right + 1.8, row3)
xmc1 = cell.device("nmosHV", CLAMP_W, CLAMP_L, 1, xmc2.right + 0.82, row3)

# run the sources down to the tie
for device in (xm6bb, xm6):
    for x in device.stripes(0):
        cell.extend("vss", x, ties[1].center().y, row3)

# connect the diodes and gates
for device, net in [(xm6bb, "b"), (xm2bb, "vc2"), (xmc2, "c")]:
    device.diode(net)
    device.gate(net)
xm6.gate("x")
xmc1.gate("g5")
xm2bbl.gate("vbp")
xm6l.gate("vbp")
vbp = cell.wire("vbp", 0, xm2bbl.x + 0.07, xm2bbl.top + 0.25, xm6l.right - 0.07, xm2bbl.top + 0.63)
cell.label("vbp", 0, vbp)

# ground the balancing series gate from below
bar = xm2blc.gate_below("vss")
cell.wire("vss", 0, bar.left, ties[1].top - 0.3, bar.right, bar.top)

# take the load's series gate from the in bar between the rows
# The riser climbs in the gap between xm2 and xm5, because over the output
# cascode it added 0.6 fF from out to in, which the mirror multiplies by five.
load_gate = xm6lc.gate_below("in")
load_in_x = snap((xm2.right + xm5.x) / 2)
cell.trunk("in", load_in_x, gate_in.bottom, load_gate.top)
cell.pad("in", load_in_x, gate_in.center().y)
cell.wire("in", 1, load_in_x - 0.3, load_gate.bottom, load_gate.right, load_gate.top)

# strap the upper row
low, high = xmc1.top + 0.7, xm2bb.top - 0.2
cell.band("b", xm6bb.stripes(1) + xm2bb.stripes(0), row3 + 0.4, xmc1.top - 0.2)
vc2_band = cell.band("vc2", xm2bb.stripes(1) + [xm2blc.stripe(0)], low, high)
cell.band("vc2l", [xm2blc.stripe(1)] + xm2bbl.stripes(1), low, high)
cell.band("g6", xm6l.stripes(1) + [xm6lc.stripe(0)], low, high)
g5_band = cell.band("g5", [xm6lc.stripe(1)] + xm6.stripes(1) + xmc1.stripes(1), low, high)
cell.wire("g5", 0, xmc1.stripe(1) - 0.145, xmc1.top, xmc1.stripe(1) + 0.145, high)
vdd_band = cell.band("vdd", xm2bbl.stripes(0) + xm6l.stripes(0), high + 0.6, high + 3.6)
cell.label("vdd", 1, vdd_band)
middle = row3 + CLAMP_W / 2
cell.wire("c", 0, xmc2.stripe(1) - 0.08, middle - 0.2, xmc1.stripe(0) + 0.08, middle + 0.2)
clamp_x = cell.band("x", [xmc2.stripe(0)], row3 + 0.4, xmc1.top - 0.4)

# place the power-down clamp of g5 above the gate clamp
# Each diode takes its gate from its left stripe, so the stack runs from g5 on
# the left, fed by the drain riser of xmc1, to its own well tie on the right.
stack_y = high + 0.6
stack = []
for index in range(DIODES):
    x = stack[-1].right + 0.6 if stack else xmc1.x
    stack.append(cell.device("pmosHV", DIODE_W, DIODE_L, 1, x, stack_y))
stack_nets = ["g5"] + [f"d{index}" for index in range(DIODES - 1, 0, -1)] + ["vdd"]
for diode, net in zip(stack, stack_nets):
    diode.gate_below(net)
    cell.extend(net, diode.stripe(0), stack_y - 0.63, stack_y + 0.3)
for left, right, net in zip(stack, stack[1:], stack_nets[1:]):
    cell.wire(net, 0, left.stripe(1) - 0.08, stack_y + DIODE_W / 2 - 0.2, right.stripe(0) + 0.08, stack_y + DIODE_W / 2 + 0.2)
cell.wire("g5", 0, xmc1.stripe(1) - 0.145, high - 0.2, xmc1.stripe(1) + 0.145, stack_y - 0.5)

# tie the wells
# An ntap1 narrower or wider than 1 um fails NBL.a on its own buried layer.
ntap_y = vdd_band.center().y - 1.0
cell.place("ntap1", {"w": "1u", "l": "2u"}, ntap_x, ntap_y)
cell.wire("vdd", 0, ntap_x + 0.08, ntap_y + 0.02, ntap_x + 0.92, ntap_y + 1.98)
cell.shape(NWELL, xm2blc.x - 0.62, xm2bbl.y - 0.62, xm6lc.right + 0.62, xm6l.top + 0.8)

stack_tap = stack[-1].right + 0.8
cell.place("ntap1", {"w": "1u", "l": "2u"}, stack_tap, stack_y)
cell.wire("vdd", 0, stack[-1].stripe(1) - 0.08, stack_y + 0.02, stack_tap + 0.92, stack_y + 1.98)
cell.wire("vdd", 1, vdd_band.right - 1.0, stack_y + 0.5, stack_tap + 0.92, stack_y + 1.5)
cell.shape(NWELL, stack[0].x - 0.62, stack_y - 0.62, stack_tap + 1.62, stack[0].top + 0.62)
cell.shape(PSD, stack[0].x - 0.18, stack_y - 0.4, stack[-1].right + 0.18, stack[0].top + 0.4)

# run the trunks between the rows
unit_middle = rows[0][0].x + rows[0][0].width / 2
for x in (unit_middle, xminj.stripe(INJ_NG)):
    cell.trunk("vss", x, -1.6, ties[1].top)
    for tie in ties:
        cell.pad("vss", x, tie.center().y)
cell.trunk("a", snap(xm2.x + 0.3 * xm2.width), 0, xm2.top)

in_x = snap(xm2.right - 2.0)
cell.trunk("in", in_x, gate_in.bottom, xm2.top)
cell.pad("in", in_x, gate_in.center().y)
cell.label("in", 0, gate_in)

vc2_x = snap(vc2_band.center().x)
cell.trunk("vc2", vc2_x, xm2.top, vc2_band.top)
cell.pad("vc2", vc2_x, xm2.top + 0.44)

g5_x = snap((xm6lc.right + xm6.x) / 2)
cell.trunk("g5", g5_x, xm5.top, g5_band.top)
cell.pad("g5", g5_x, xm5.top + 0.44)

for x in (xm5.x + 0.15 * xm5.width, xm5.x + 0.85 * xm5.width):
    cell.trunk("x", snap(x), 0, xm5.top)
xm6_x = snap(xm6.x + xm6.width / 2)
cell.trunk("x", xm6_x, 0, xm6.top + 0.7)
cell.pad("x", xm6_x, xm6.top + 0.44)
cell.trunk("x", xmc2.stripe(0), 0, clamp_x.top)
cell.trunk("x", xminj.stripe(1), 0, xminj.top)

cell.write(output)

# md_cmfb layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, PSD, Cell, bands, snap

# device sizes in um: finger width, length, fingers
PAIR_W, PAIR_L, PAIR_NG = 6.0, 0.6, 4
TAIL_W, TAIL_L, TAIL_NG = 8.0, 2.0, 5
SERIES_W, SERIES_L, SERIES_NG = 6.0, 0.6, 8
LOAD_W, LOAD_L = 4.0, 0.5
COPY_W, COPY_L, COPY_NG = 8.0, 0.5, 2
DIODE_W, DIODE_L, DIODE_NG = 8.0, 1.0, 2
HEAD_W, HEAD_L, HEAD_NG = 10.0, 0.5, 4
FOOT_W, FOOT_L, FOOT_NG = 8.0, 0.6, 2
KEEP_W, KEEP_L = 4.0, 1.0
OUT_W, OUT_L, OUT_LONG = 0.5, 40.0, 160.0
TRIM_W, TRIM_NL, TRIM_PL = 2.0, 0.6, 0.5
UNIT_W, UNIT_L, UNITS, PER_ROW = 2.0, 5.0, 160, 40
DEGEN_W, DEGEN_L, DEGEN_SEGMENTS = 1.0, 11.0, 4

# pair quad from the bottom row (outn pair) up and tail row: A sense side, B reference side
QUAD = ["BA", "AB"]
TAILS = "ABBA"
# load row: R reference diode, M mirror into sense, S sense diode, C copy, D dummy
LOADS = "DRMRMCSCRMRD"

cell = Cell("md_cmfb")


# widen a node to a via landing on Metal1 and Metal2
def landing(net, x, y, half_x=0.25, half_y=0.3):
    cell.wire(net, 0, x - half_x, y - half_y, x + half_x, y + half_y)
    return cell.wire(net, 1, x - half_x, y - half_y, x + half_x, y + half_y)


# drop a Metal3 riser from a Metal1 node to a Metal2 track
def riser(net, x, y, track_y):
    landing(net, x, y)
    cell.trunk(net, x, min(y, track_y) - 0.3, max(y, track_y) + 0.3, width=0.5)


# place a row of stacked PMOS diodes, each in its own well with its tie on the source side
def diode_row(nets, x, y, finger, length):
    units = []
    strip = finger < 2
    for source, drain in zip(nets, nets[1:]):
        if strip:
            cell.place("ntap1", {"w": "1u", "l": "2u"}, x + 2.0, y - 0.25, 1)
            cell.wire(source, 0, x + 0.1, y - 0.15, x + 1.9, y + 0.65)
            device = cell.device("pmosHV", finger, length, 1, x + 2.6, y)
        else:
            cell.ntap(x, y, finger, net=source)
            device = cell.device("pmosHV", finger, length, 1, x + 1.6, y)
        middle = y + finger / 2
        cell.wire(source, 0, x + 0.5, middle - 0.15, device.stripe(0) + 0.08, middle + 0.15)
        if strip:
            cell.gate_bar(drain, device.right - 0.94, device.right - 0.34, device.top + 0.18, device.top + 0.7,
                          device.right - 1.0, device.right - 0.07)
            # Strips get more ties along their top, as no part may be over 20 um from one (LU.a).
            tie_x = device.x + 34.0
            while tie_x < device.right - 4.0:
                cell.place("ntap1", {"w": "1u", "l": "2u"}, tie_x + 2.0, y + 1.6, 1)
                tie_x += 36.0
            bottom, top = y - 0.87, y + 3.22
        else:
            device.gate(drain)
            bottom, top = y - 0.62, device.top + 0.8
        device.diode(drain)
        cell.shape(NWELL, x - 0.62, bottom, device.right + 0.62, top)
        units.append(device)
        x = device.right + 3.04
        if drain != nets[-1]:
            cell.wire(drain, 0, device.stripe(1) - 0.08, middle - 0.15, x + 0.5, middle + 0.15)
    return units


# place the string in four serpentine rows, a dummy at each row end
COLUMN, ROW = 2.82, 7.62
rows = UNITS // PER_ROW
for row in range(rows):
    for column in range(PER_ROW + 2):
        cell.place("rhigh", {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u"}, column * COLUMN, row * ROW)


# find the row and column of a string unit
def column_of(unit):
    row, index = divmod(unit, PER_ROW)
    return row, PER_ROW - index if row % 2 == 0 else 1 + index


# Node k joins unit k-1 to unit k. Odd nodes sit on the top heads and even ones on the bottom.
def node_y(row, node):
    return row * ROW + (5.28 if node % 2 else -0.28)


# join the units, and the rows at their ends
# Taps in row 1 are reached in the gaps and those in row 2 on the heads, so that each has its own column.
names = {0: "foot", UNITS: "head"}
names.update({76 + index: f"tap{index}" for index in range(8)})
spots = {}
for node in range(1, UNITS):
    net = names.get(node, f"s{node}")
    (row_a, col_a), (row_b, col_b) = column_of(node - 1), column_of(node)
    y = node_y(row_b, node)
    if row_a == row_b:
        left = min(col_a, col_b) * COLUMN
        cell.wire(net, 0, left + 0.02, y - 0.13, left + COLUMN + 1.98, y + 0.13)
        spots[node] = (left + 2.41 if row_b == 1 else left + 1.0, y)
    else:
        x = col_b * COLUMN + 1.0
        landing(net, x, node_y(row_a, node))
        landing(net, x, y)
        metal = 2 if col_b == PER_ROW else 1
        cell.wire(net, metal, x - 0.25, node_y(row_a, node) - 0.3, x + 0.25, y + 0.3)
        spots[node] = (x, y)
for node, unit in ((0, 0), (UNITS, UNITS - 1)):
    row, column = column_of(unit)
    spots[node] = (column * COLUMN + 1.0, node_y(row, node))
    landing(names[node], *spots[node])

# tie the dummies to the substrate at both ends of the string
string_right = (PER_ROW + 1) * COLUMN + 2.0
string_top = (rows - 1) * ROW + 5.61
for x, x0, x1 in ((-1.65, -1.15, 0.9), (string_right + 0.6, string_right - 1.0, string_right + 1.5)):
    cell.ptap(x, -0.75, 1.0, string_top + 0.75)
    cell.wire("vss", 0, x + 0.08, -1.1, x + 0.92, -0.6)
    cell.shape(PSD, x - 0.03, -1.0, x + 1.03, -0.7)
    for row in range(rows):
        cell.wire("vss", 0, x0, row * ROW - 0.41, x1, row * ROW + 5.41)

# place the trim tree beside the taps, NMOS row below the PMOS row
TX, NY, PY = 125.0, 13.0, 16.4
lower = [8.6 + 0.55 * index for index in range(7)]
upper = [23.6 + 0.55 * index for index in range(7)]
tracks = dict(zip(["tap1", "tap3", "tap5", "tap7", "sel1", "sel3", "sel5"], lower))
tracks.update(zip(["tap0", "tap2", "tap4", "tap6", "sel0", "sel2", "sel4"], upper))
tree = [("tap1", "tap0", "sel0", "trim0"), ("tap3", "tap2", "sel1", "trim0"), ("tap5", "tap4", "sel2", "trim0"),
        ("tap7", "tap6", "sel3", "trim0"), ("sel1", "sel0", "sel4", "trim1"), ("sel3", "sel2", "sel5", "trim1"),
        ("sel5", "sel4", "vref", "trim2")]
reach = {net: [spots[76 + index][0]] for index, net in enumerate(f"tap{index}" for index in range(8))}
for column, (n_in, p_in, out, gate) in enumerate(tree):
    x = TX + 2.9 * column
    nmos = cell.device("nmosHV", TRIM_W, TRIM_NL, 1, x, NY)
    pmos = cell.device("pmosHV", TRIM_W, TRIM_PL, 1, x + 0.1, PY)
    nmos.gate_below(gate)
    pmos.gate(gate)
    cell.wire(out, 0, nmos.stripe(1) - 0.145, NY + 0.3, nmos.stripe(1) + 0.145, PY + 1.7)
    riser(n_in, nmos.stripe(0), NY + 0.7, tracks[n_in])
    riser(p_in, pmos.stripe(0), PY + 1.3, tracks[p_in])
    reach.setdefault(n_in, []).append(nmos.stripe(0))
    reach.setdefault(p_in, []).append(pmos.stripe(0))
    if out in tracks:
        riser(out, nmos.stripe(1), PY + 1.3 if tracks[out] > PY else NY + 0.7, tracks[out])
        reach.setdefault(out, []).append(nmos.stripe(1))
    else:
        landing(out, nmos.stripe(1), NY + 0.56, half_y=0.19)
        vref_x = nmos.stripe(1)

# join the trim gates of each level
for gate, first, last in (("trim0", 0, 3), ("trim1", 4, 5), ("trim2", 6, 6)):
    x0, x1 = TX + 2.9 * first - 0.9, TX + 2.9 * last + 1.5
    cell.label(gate, 1, cell.wire(gate, 1, x0, NY - 0.63, x1, NY - 0.25))
    cell.wire(gate, 1, x0, PY + TRIM_W + 0.25, x1, PY + TRIM_W + 0.63)
    cell.trunk(gate, x0 + 0.3, NY - 0.7, PY + TRIM_W + 0.7, width=0.5)

# tie the trim well
cell.ntap(TX - 2.0, PY, 2.0)
cell.shape(NWELL, TX - 2.62, PY - 0.62, TX + 2.9 * 6 + 1.9, PY + TRIM_W + 0.62)

# run the tap and select tracks, and the taps up or down to them
for index in range(8):
    net = f"tap{index}"
    x, y = spots[76 + index]
    if index != 4:
        landing(net, x, y)
    cell.trunk(net, x, min(y, tracks[net]) - 0.3, max(y, tracks[net]) + 0.3, width=0.5)
for net, xs in reach.items():
    cell.wire(net, 1, min(xs) - 0.3, tracks[net] - 0.15, max(xs) + 0.3, tracks[net] + 0.15)

# place the foot switch below the tree and the head switch beside it
foot = cell.device("nmosHV", FOOT_W, FOOT_L, FOOT_NG, string_right + 3.2, -0.5)
(d0, d1), _ = bands(foot.y, foot.top, 2)
cell.band("foot", foot.stripes(1), d0, d1)
cell.wire("foot", 1, spots[0][0] - 0.25, spots[0][1] - 0.15, foot.stripe(1) + 0.3, spots[0][1] + 0.15)
for x in foot.stripes(0):
    cell.extend("vss", x, -2.0, 0.2)
vbn_bar = foot.gate("vbn")

head = cell.device("pmosHV", HEAD_W, HEAD_L, HEAD_NG, 148.5, 17.0)
(s0, s1), (d0, d1) = bands(head.y, head.top, 2)
head_band = cell.band("vdd", head.stripes(0), s0, s1, x0=146.6)
cell.band("head", head.stripes(1), d0, d1)
cell.wire("head", 1, spots[UNITS][0] - 0.25, spots[UNITS][1] - 0.15, head.stripe(1) - 0.2, spots[UNITS][1] + 0.15)
cell.label("vbp", 0, head.gate("vbp"))
head_tie = cell.ntap(146.5, head.y, HEAD_W)
cell.shape(NWELL, 146.5 - 0.62, head.y - 0.62, head.right + 0.62, head.top + 0.8)

# place the keeper stack above the string, its middle on tap4
keepers = ["vdd", "k1", "k2", "k3", "tap4", "k5", "k6", "k7", "vss"]
KX, KY = 90.7, 31.0
stack = diode_row(keepers, KX, KY, KEEP_W, KEEP_L)
cell.ptap(stack[-1].right + 1.5, KY, 1.0, KEEP_W)
cell.wire("vss", 0, stack[-1].stripe(1) - 0.08, KY + 1.85, stack[-1].right + 2.0, KY + 2.15)
tap4_x = stack[4].x - 1.1
landing("tap4", tap4_x, KY + 2.0)
cell.trunk("tap4", tap4_x, tracks["tap4"] - 0.3, KY + 2.3, width=0.5)
cell.wire("tap4", 1, spots[80][0], tracks["tap4"] - 0.15, tap4_x + 0.3, tracks["tap4"] + 0.15)

# place the tails and the pair quad
CX = 155.0
tails = [cell.device("nmosHV", TAIL_W, TAIL_L, TAIL_NG, CX + index * (TAIL_NG * (TAIL_L + 0.38) + 1.3), 0.0)
         for index in range(4)]
tail_nets = {"A": ["sp", "sn"], "B": ["rp", "rn"]}
QL, Q0 = CX + 22.5, 14.0
pitch_x, pitch_y = PAIR_NG * (PAIR_L + 0.38) + 0.3 + 3.0, PAIR_W + 1.0
quad = [[cell.device("nmosHV", PAIR_W, PAIR_L, PAIR_NG, QL + column * pitch_x, Q0 + row * pitch_y)
         for column in range(2)] for row in range(2)]
bus = {"sp": 9.4, "rp": 10.2, "rn": 11.0, "sn": 11.8}
reach = {net: [] for net in bus}

# strap the tails and run their drains up to the buses
(s0, s1), (d0, d1) = bands(0.0, TAIL_W, 2)
cell.band("vss", [x for tail in tails for x in tail.stripes(0)], s0, s1)
for tail, kind, offset in zip(tails, TAILS, (3.0, 3.0, 2.5, 3.0)):
    net = tail_nets[kind].pop(0)
    cell.band(net, tail.stripes(1), d0, d1)
    x = tail.x + offset
    cell.trunk(net, x, d0, bus[net] + 0.2, width=0.5)
    reach[net].append(x)
    tail.gate("vbn")
    for x in tail.stripes(0):
        cell.extend("vss", x, -1.5, 0.3)
vbn_line = cell.wire("vbn", 1, 153.8, TAIL_W + 0.25, tails[-1].right, TAIL_W + 0.63)
cell.wire("vbn", 1, vbn_bar.left, vbn_bar.bottom, 154.3, vbn_bar.top)
cell.wire("vbn", 1, 153.8, vbn_bar.bottom, 154.3, TAIL_W + 0.63)
cell.label("vbn", 1, vbn_line)

# tie the substrate along the bottom
cell.ptap(-1.65, -2.0, tails[-1].right + 3.0)
vss_line = cell.wire("vss", 1, -1.6, -1.95, tails[-1].right + 1.3, -1.05)
cell.label("vss", 1, vss_line)

# strap the quad: sources below, drains above, gates outside the quad
# Every vertical run has its own column, so the sense and reference nets never cross.
pairs = [{"A": ("sn", "sensed", "outn"), "B": ("rn", "refd", "vref")},
         {"A": ("sp", "sensed", "outp"), "B": ("rp", "refd", "vref")}]
gates = {}
for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
    device = quad[row][column]
    source, drain, gate = pairs[row][QUAD[row][column]]
    (s0, s1), (d0, d1) = bands(device.y, device.top, 2)
    cell.band(source, device.stripes(0), s0, s1, x0=device.x - 0.3, x1=device.right + 0.3)
    cell.band(drain, device.stripes(1), d0, d1, x0=device.x - 0.3, x1=device.right + 0.3)
    y0, y1 = (device.y - 0.7, device.y - 0.18) if row == 0 else (device.top + 0.18, device.top + 0.7)
    metal_x0, metal_x1 = device.x + 0.07, device.right - 0.07
    if gate == "outp":
        metal_x0 = device.x - 1.1
    elif gate == "outn":
        metal_x1 = device.right + 1.1
    elif column == 0:
        metal_x1 = device.right + 1.8
    else:
        metal_x0 = device.x - 1.8
    gates[row, column] = cell.gate_bar(gate, device.x + 0.34, device.right - 0.34, y0, y1, metal_x0, metal_x1)
QR = QL + pitch_x
x_rn, x_sp, x_refd = QL + 0.6, QL + 1.8, QL + 3.0
x_sn, x_rp, x_sensed = QR + 0.6, QR + 1.8, QR + 3.0
x_vref, x_outp, x_outn = quad[0][0].right + 1.5, QL - 0.8, quad[0][1].right + 0.8
for net, x, y0, y1 in (("rn", x_rn, bus["rn"], Q0 + 3.0), ("sp", x_sp, bus["sp"], Q0 + pitch_y + 3.0),
                       ("sn", x_sn, bus["sn"], Q0 + 3.0), ("rp", x_rp, bus["rp"], Q0 + pitch_y + 3.0)):
    cell.trunk(net, x, y0 - 0.2, y1, width=0.5)
    reach[net].append(x)

# place the degeneration in four series segments on each side of the quad
R0 = 15.0
degen = {"sp": QL - 2.0 - DEGEN_SEGMENTS * 1.82, "sn": QR + 5.5}
for source, x0 in degen.items():
    other = "rp" if source == "sp" else "rn"
    for index in range(DEGEN_SEGMENTS):
        x = x0 + index * 1.82
        cell.resistor("rppd", DEGEN_W, DEGEN_L, x, R0)
        if index:
            y = R0 + DEGEN_L + 0.28 if index % 2 else R0 - 0.28
            cell.wire(f"{source}_{index}", 0, x - 1.8, y - 0.15, x + 0.98, y + 0.15)
    for net, x in ((source, x0 + 0.5), (other, x0 + (DEGEN_SEGMENTS - 1) * 1.82 + 0.5)):
        riser(net, x, R0 - 0.28, bus[net])
        reach[net].append(x)
for net, xs in reach.items():
    cell.wire(net, 1, min(xs) - 0.25, bus[net] - 0.2, max(xs) + 0.25, bus[net] + 0.2)

# run vref from the tree to both reference gates
vref_y = gates[0, 0].center().y
cell.wire("vref", 1, vref_x - 0.25, vref_y - 0.19, x_vref + 0.3, vref_y + 0.19)
cell.trunk("vref", x_vref, vref_y - 0.19, gates[1, 1].top, width=0.5)
cell.wire("vref", 1, x_vref - 0.3, gates[1, 1].bottom, gates[1, 1].right, gates[1, 1].top)

# tie the substrate in the 3 um gap between the quad's columns
# The bottom tie and the side tie lie over 20 um from the quad's left column and
# the sense series device (LU.b). Its vss leaves on a Metal1 leg down the middle
# of the 1.3 um opening between the row-0 gate lines, turns on Metal2 0.3 um above
# the sn bus, and drops on Metal3 to the tails' source strap, 0.8 um left of tail
# 2's riser.
gap_x = (quad[0][0].right + quad[0][1].x) / 2
quad_tie = cell.ptap(gap_x - 0.5, Q0, 1.0, 2 * PAIR_W + 1.0)
leg_x = snap((gates[0, 0].right + gates[0, 1].left) / 2)
leg_y, drop_x = bus["sn"] + 0.75, gap_x - 0.62
cell.wire("vss", 0, quad_tie.left, quad_tie.bottom, leg_x + 0.15, quad_tie.bottom + 0.37)
cell.wire("vss", 0, leg_x - 0.15, leg_y - 0.25, leg_x + 0.15, quad_tie.bottom + 0.37)
cell.wire("vss", 1, drop_x - 0.25, leg_y - 0.25, leg_x + 0.15, leg_y + 0.25)
cell.trunk("vss", drop_x, 1.0, leg_y + 0.25, width=0.5)

# place the series devices above the quad
SY = Q0 + 2 * pitch_y + 1.5
xmsc = cell.device("nmosHV", SERIES_W, SERIES_L, SERIES_NG, QL + 0.65, SY)
xmrc = cell.device("nmosHV", SERIES_W, SERIES_L, SERIES_NG, QR + 3.88, SY)
(s0, s1), (d0, d1) = bands(SY, xmsc.top, 2)
cell.band("sensed", xmsc.stripes(0), s0, s1, x1=x_sensed + 0.3)
cell.band("sense", xmsc.stripes(1), d0, d1)
cell.band("refd", xmrc.stripes(0), s0, s1)
cell.band("ref", xmrc.stripes(1), d0, d1, x1=xmrc.right + 0.5)
series_bar = xmsc.gate_below("vdd")
xmrc.gate_below("vdd")
cell.wire("vdd", 0, x_outp - 0.1, series_bar.bottom, xmrc.right - 0.07, series_bar.top)
refd_y = SY - 1.25
x_refd_up = xmrc.x + 2.5
cell.wire("refd", 1, x_refd - 0.25, refd_y - 0.2, x_refd_up + 0.25, refd_y + 0.2)
for net, x, y0, y1 in (("sensed", x_rn, quad[1][0].y + 3.0, s1), ("refd", x_refd, Q0 + 3.0, refd_y + 0.2),
                       ("refd", x_sn, quad[1][1].y + 3.0, refd_y + 0.2), ("sensed", x_sensed, Q0 + 3.0, s1),
                       ("refd", x_refd_up, refd_y - 0.2, s1)):
    cell.trunk(net, x, y0, y1, width=0.5)

# place the load row above the series devices
RX, RY = QL - 6.1, SY + SERIES_W + 2.5
loads = [cell.device("pmosHV", LOAD_W, LOAD_L, 1, RX + index * 1.6, RY) for index in range(len(LOADS))]
copy = cell.device("pmosHV", COPY_W, COPY_L, COPY_NG, loads[-1].right + 1.0, RY)
xm20 = cell.device("nmosHV", DIODE_W, DIODE_L, DIODE_NG, copy.right + 1.6, RY)
drains = {"R": "ref", "M": "sense", "S": "sense", "C": "vcmc1", "D": "vdd"}
rails = dict(zip(["sense", "vcmc1", "vdd", "ref"], bands(RY, RY + LOAD_W, 4)))
for net, (y0, y1) in rails.items():
    stripes = [unit.stripe(1) for unit, kind in zip(loads, LOADS) if drains[kind] == net]
    if net == "vdd":
        stripes += [unit.stripe(0) for unit in loads]
    if net == "vcmc1":
        stripes += copy.stripes(0)
    rails[net] = cell.band(net, stripes, y0, y1, x0=RX - 1.9 if net == "vdd" else None,
                           x1=xmrc.x + 2.0 if net == "ref" else None)
for unit, kind in zip(loads, LOADS):
    if kind in "SC":
        unit.gate_below("sense")
    else:
        unit.gate("vdd" if kind == "D" else "ref")
    if kind in "RD":
        unit.diode("vdd" if kind == "D" else "ref")
    if kind == "S":
        cell.extend("sense", unit.stripe(1), RY - 0.63, RY + 0.3)
sense_units = [unit for unit, kind in zip(loads, LOADS) if kind in "SC"]
cell.wire("sense", 1, sense_units[0].x + 0.07, RY - 0.63, sense_units[-1].right - 0.07, RY - 0.25)
ref_units = [unit for unit, kind in zip(loads, LOADS) if kind in "RM"]
cell.wire("ref", 1, ref_units[0].x + 0.07, RY + LOAD_W + 0.25, ref_units[-1].right - 0.07, RY + LOAD_W + 0.63)
# Drop sense from a drain stripe of xmsc to the sense diode's gate bar above it. The
# line is kept narrow, so that it gets no via of its own beside the bar's.
cell.extend("sense", xmsc.stripe(3), xmsc.top - 0.3, RY - 0.25)
cell.trunk("ref", xmrc.x + 1.6, d0, rails["ref"].top, width=0.5)
cell.ntap(RX - 2.0, RY, LOAD_W)
cell.shape(PSD, RX - 0.18, RY - 0.4, loads[-1].right + 0.18, RY + LOAD_W + 0.4)
copy_tie = cell.ntap(loads[-1].right - 4.0, RY + LOAD_W + 1.3, 4.0, across=True)
cell.wire("vdd", 0, RX - 1.2, RY + 0.2, loads[0].stripe(0) + 0.08, RY + 0.6)
cell.shape(NWELL, RX - 2.62, RY - 0.62, copy.right + 0.62, copy.top + 0.62)

# strap the copy device and the vcmc diode
cell.label("vcmc", 1, cell.band("vcmc", [copy.stripe(1)] + xm20.stripes(1), RY + 4.2, RY + 7.8))
cell.gate_bar("vss", copy.x + 0.34, copy.right - 0.34, copy.top + 0.18, copy.top + 0.7, copy.x + 0.07, copy.right - 0.07)
xm20.gate("vcmc")
xm20.diode("vcmc")
side_tie = cell.ptap(xm20.right + 1.8, SY, 1.0, copy.top + 0.7 - SY)
cell.band("vss", xm20.stripes(0), RY + 0.2, RY + 3.8, x1=side_tie.right)
cell.wire("vss", 1, copy.x + 0.07, copy.top + 0.25, side_tie.right, copy.top + 0.63)
cell.trunk("vss", side_tie.center().x, -1.95, SY + 0.8, width=0.5)
cell.wire("vss", 1, side_tie.left, SY + 0.1, side_tie.right, SY + 0.8)

# run vdd across the top
VDD_Y = copy.top + 1.5
vdd_line = cell.wire("vdd", 1, -3.6, VDD_Y, side_tie.right, VDD_Y + 1.0)
cell.label("vdd", 1, vdd_line)
for x, y in ((x_outp - 0.3, series_bar.center().y), (TX - 1.5, PY + 1.0), (KX + 0.5, KY + 2.0),
             (copy_tie.center().x, copy_tie.center().y)):
    landing("vdd", x, y)
    cell.trunk("vdd", x, y - 0.3, VDD_Y + 1.0, width=0.5)
for x, band in ((RX - 1.5, rails["vdd"]), (head_tie.center().x, head_band)):
    cell.trunk("vdd", x, band.bottom, VDD_Y + 1.0, width=0.5)

# place the output keepers below, a long and a short strip in each row
# The long strips run down the rows and the short ones back up, so that both
# halves of a chain meet at its output in the chain's top row.
chains = [["vdd", "p1", "p2", "p3", "outp", "p5", "p6", "p7", "vss"],
          ["vdd", "n1", "n2", "n3", "outn", "n5", "n6", "n7", "vss"]]
KEEP_PITCH = 5.9
short_x = OUT_LONG + 6.82
row_y = -7.0
out_lines = {}
for nets in chains:
    above = None
    for index in range(4):
        long = diode_row(nets[4 + index:6 + index], 0.0, row_y, OUT_W, OUT_LONG)[0]
        short = diode_row(nets[3 - index:5 - index], short_x, row_y, OUT_W, OUT_L)[0]
        link_y = row_y + 4.15

        # link to the row above: long strips downwards, short strips upwards
        if above:
            links = [(nets[4 + index], 0.0, False, above[0].stripe(1), True),
                     (nets[4 - index], short_x, True, short.stripe(1), False)]
        else:
            links = [(nets[4], 0.0, False, short.stripe(1), False)]
        for net, tie_x, tie_above, drain_x, drain_above in links:
            tie_y, drain_y = (row_y + KEEP_PITCH + 0.3 if upper else row_y + 0.3 for upper in (tie_above, drain_above))
            cell.wire(net, 0, drain_x - 0.08, min(drain_y, link_y), drain_x + 0.08, max(drain_y, link_y))
            cell.wire(net, 0, tie_x + 0.3, min(tie_y, link_y), tie_x + 0.6, max(tie_y, link_y))
            far = max(drain_x, x_outn) + 0.3 if net == "outn" else drain_x + 0.3
            out_lines[net] = cell.wire(net, 1, tie_x + 0.1, link_y - 0.15, far, link_y + 0.15)
            landing(net, tie_x + 0.45, link_y, half_x=0.2, half_y=0.15)
            landing(net, drain_x, link_y, half_x=0.2, half_y=0.15)
        above = (long, short)
        row_y -= KEEP_PITCH

    # feed the chain from vdd and end it on vss
    cell.wire("vdd", 1, -3.6, row_y + KEEP_PITCH, short_x + 0.75, row_y + KEEP_PITCH + 0.5)
    end_y = row_y + KEEP_PITCH - 0.6
    cell.wire("vss", 0, long.stripe(1) - 0.08, end_y, long.stripe(1) + 0.08, end_y + 1.0)
    landing("vss", long.stripe(1), end_y, half_x=0.2, half_y=0.2)
    cell.trunk("vss", long.stripe(1), end_y - 0.2, -1.05, width=0.5)
cell.trunk("vdd", -3.3, row_y + KEEP_PITCH, VDD_Y + 1.0, width=0.5)

# run the outputs down from the quad to the keeper chains
for net, x, bar in (("outp", x_outp, gates[1, 0]), ("outn", x_outn, gates[0, 1])):
    landing(net, x, bar.center().y, half_y=0.19)
    line = out_lines[net]
    cell.trunk(net, x, line.bottom, bar.top, width=0.5)
    cell.label(net, 1, line)

cell.write(output)

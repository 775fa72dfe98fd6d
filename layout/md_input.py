# md_input layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell, bands, snap

# device sizes in um: finger width, length, fingers
PAIR_W, PAIR_L, PAIR_NG = 10.0, 1.0, 2
TAIL_W, TAIL_L, TAIL_NG = 8.0, 2.0, 20
RES_W, RES_L = 2.0, 13.25

# The rppd PCell draws SalBlock 0.2 um beyond its body, so the segments stand
# 0.85 um apart to keep 0.45 um between blocks (Sal.b 0.42).
RES_PITCH = 2.85
GAP = 0.42

# pair rows: A xm1a unit, B xm1b unit, D dummy, two fingers each
ARRAY = ["DABBAABBAABBAABBAD", "DABBAABBAABBAABBAD"]

# resistor segments, left to right: A xrda half, B xrdb half, D dummy
RESISTORS = "DABBAD"


cell = Cell("md_input")

# check the pair's unit counts and centroids
units = {}
for row, pattern in enumerate(ARRAY):
    for column, kind in enumerate(pattern):
        units.setdefault(kind, []).append((column, row))
assert len(units["A"]) * PAIR_NG * PAIR_W == 320 and len(units["B"]) * PAIR_NG * PAIR_W == 320
for kind, name in zip("AB", ("xm1a", "xm1b")):
    column = sum(spot[0] for spot in units[kind]) / len(units[kind])
    row = sum(spot[1] for spot in units[kind]) / len(units[kind])
    print(f"md_input: {name} {len(units[kind])} units, centroid at column {column:.3f}, row {row:.3f}")

# place a tail row: dummy, two tails, dummy
def tail_row(y):
    row = [cell.device("nmosHV", TAIL_W, TAIL_L, 1, 0.0, y)]
    for fingers in (TAIL_NG, TAIL_NG, 1):
        row.append(cell.device("nmosHV", TAIL_W, TAIL_L, fingers, row[-1].right + GAP, y))
    return row


# place the lower tail row over the bottom substrate tie
# The ties are 1.35 um tall and 0.45 um from the tails (pSD.j1 0.4 um from the
# tails' gates), so that the pair rows' inner edges lie within 20 um of a tie
# (LU.b), 0.25 um inside.
TIE_L = 1.35
tie_y = 0.0
lower_y = tie_y + TIE_L + 0.45
lower = tail_row(lower_y)
xm2bs, xm2as = lower[1], lower[2]
width = lower[-1].right
middle = width / 2

# place the pair rows above, centred on the tails
pair_width = len(ARRAY[0]) * (PAIR_NG * (PAIR_L + 0.38) + 0.3 + GAP) - GAP
pair_x = snap(middle - pair_width / 2)
pair_y = lower[0].top + 1.3
channel_height = 1.7
rows = []
for row in range(len(ARRAY)):
    y = pair_y + row * (PAIR_W + channel_height)
    rows.append([])
    for column in range(len(ARRAY[0])):
        x = pair_x + column * (PAIR_NG * (PAIR_L + 0.38) + 0.3 + GAP)
        rows[-1].append(cell.device("nmosHV", PAIR_W, PAIR_L, PAIR_NG, x, y))
pair_top = rows[-1][0].top
first, last = rows[0][1], rows[0][-2]

# place the upper tail row, crossed with the lower one
upper_y = pair_top + 1.3
upper = tail_row(upper_y)
xm2a, xm2b = upper[1], upper[2]
top_tie_y = upper[0].top + 0.45

# tie the substrate below and above
bottom_tie = cell.ptap(0.0, tie_y, width, TIE_L)
top_tie = cell.ptap(0.0, top_tie_y, width, TIE_L)
cell.label("vss", 0, bottom_tie)

# join the pair gates in the channel, one bar for each run of a letter
# The Metal1 bars are tall enough to reach both gate lines, and the vias land
# only on the line of their own net.
channel = (rows[0][0].top, rows[1][0].y)
centre = (channel[0] + channel[1]) / 2
gate_nets = {"A": "inp", "B": "inn", "D": "vss"}
runs = []
for column, kind in enumerate(ARRAY[0]):
    if runs and runs[-1][0] == kind and kind != "D":
        runs[-1][2] = column
    else:
        runs.append([kind, column, column])
for kind, start, stop in runs:
    left, right = rows[0][start], rows[0][stop]
    net = gate_nets[kind]
    cell.gate_bar(net, left.x + 0.34, right.right - 0.34, channel[0] + 0.18, channel[1] - 0.18,
                  left.x + 0.07, right.right - 0.07)
    if kind == "D":
        cell.wire(net, 0, left.x + 0.07, channel[0], right.right - 0.07, channel[1])
    else:
        cell.wire(net, 0, left.x + 0.07, centre - 0.55, right.right - 0.07, centre + 0.55)
line_inp = cell.wire("inp", 1, first.x, centre + 0.12, last.right, centre + 0.55)
line_inn = cell.wire("inn", 1, first.x, centre - 0.55, last.right, centre - 0.12)
cell.label("inp", 1, line_inp)
cell.label("inn", 1, line_inn)

# strap sources and drains across each pair row
sources = {"A": "sa", "B": "sb"}
drains = {"A": "da", "B": "db"}
pair_bands = {}
for row, pattern in enumerate(ARRAY):
    order = ["sa", "da", "db", "sb"] if row == 0 else ["sb", "db", "da", "sa"]
    spans = bands(rows[row][0].y, rows[row][0].top, 4)
    for net, (y0, y1) in zip(order, spans):
        stripes = []
        for unit, kind in zip(rows[row], pattern):
            if sources.get(kind) == net:
                stripes += unit.stripes(0)
            if drains.get(kind) == net:
                stripes += unit.stripes(1)
        pair_bands[row, net] = cell.band(net, stripes, y0, y1, x0=first.x - 0.15, x1=last.right + 0.15)
cell.label("da", 1, pair_bands[0, "da"])
cell.label("db", 1, pair_bands[0, "db"])

# gate the tails from the channels next to the pair
lower_gate = cell.gate_bar("vbn", xm2bs.x + 0.34, xm2as.right - 0.34, lower[0].top + 0.18, lower[0].top + 0.7,
                           xm2bs.x + 0.07, xm2as.right - 0.07)
upper_gate = cell.gate_bar("vbn", xm2a.x + 0.34, xm2b.right - 0.34, upper_y - 0.7, upper_y - 0.18,
                           xm2a.x + 0.07, xm2b.right - 0.07)
cell.label("vbn", 0, lower_gate)

# Tie each tail dummy's gate, source and drain to the nearer substrate tie, so that LVS drops it.
for unit in (lower[0], lower[-1]):
    unit.gate("vss")
    cell.wire("vss", 0, unit.x + 0.07, unit.top, unit.right - 0.07, unit.top + 0.7)
    for x in unit.stripes(0) + unit.stripes(1):
        cell.extend("vss", x, bottom_tie.center().y, unit.y)
for unit in (upper[0], upper[-1]):
    unit.gate_below("vss")
    cell.wire("vss", 0, unit.x + 0.07, unit.y - 0.7, unit.right - 0.07, unit.y)
    for x in unit.stripes(0) + unit.stripes(1):
        cell.extend("vss", x, unit.top, top_tie.center().y)

# run the lower tail sources down to the tie
for device in (xm2bs, xm2as):
    for x in device.stripes(0):
        cell.extend("vss", x, bottom_tie.center().y, lower_y)

# strap the tails
lower_bands = {}
for net, (y0, y1) in zip(["ta", "tb"], bands(lower_y, lower[0].top, 2)):
    stripes = xm2as.stripes(1) if net == "ta" else xm2bs.stripes(1)
    lower_bands[net] = cell.band(net, stripes, y0, y1, x0=xm2bs.x - 0.15, x1=xm2as.right + 0.15)
upper_bands = {}
for net, (y0, y1) in zip(["sa", "sb", "ta", "tb"], bands(upper_y, upper[0].top, 4)):
    stripes = {"sa": xm2a.stripes(1), "sb": xm2b.stripes(1), "ta": xm2a.stripes(0), "tb": xm2b.stripes(0)}[net]
    upper_bands[net] = cell.band(net, stripes, y0, y1, x0=xm2a.x - 0.15, x1=xm2b.right + 0.15)

# place the degeneration segments beside the pair, centred on its rows
res_x = rows[0][-1].right + 1.5
res_y = snap((rows[0][0].y + pair_top) / 2 - RES_L / 2)
heads = [cell.resistor("rppd", RES_W, RES_L, res_x + index * RES_PITCH, res_y) for index in range(len(RESISTORS))]

# chain sa, A, A, sm, B, B, sb
# A runs down the outer right segment and up the outer left one, B down and up the inner pair.
a_first, a_second = 4, 1
b_first, b_second = 2, 3
head_nets = {(a_first, 1): "sa", (a_first, 0): "ra", (a_second, 0): "ra", (a_second, 1): "sm",
             (b_first, 1): "sm", (b_first, 0): "rb", (b_second, 0): "rb", (b_second, 1): "sb",
             (0, 0): "vss", (0, 1): "vss", (5, 0): "vss", (5, 1): "vss"}
head_boxes = {}
for (index, end), net in head_nets.items():
    head_boxes[index, end] = cell.wire(net, 0, *heads[index][end])
cell.wire("sm", 0, heads[a_second][1][0], heads[a_second][1][1], heads[b_first][1][2], heads[b_first][1][3])
cell.wire("rb", 0, heads[b_first][0][0], heads[b_first][0][1], heads[b_second][0][2], heads[b_second][0][3])
cell.wire("ra", 1, heads[a_second][0][0], heads[a_second][0][1] - 0.05, heads[a_first][0][2],
          heads[a_second][0][3] + 0.05)

# pad the heads that leave on Metal3
head_pads = {}
for (index, end), net in head_nets.items():
    box = head_boxes[index, end]
    if net in ("sa", "sb", "vss"):
        head_pads[index, end] = cell.wire(net, 1, box.left + 0.2, box.bottom - 0.05, box.right - 0.2, box.top + 0.05)

# drop the vss trunks through the dummies
pair_dummies = [rows[0][0], rows[0][-1]]
vss_trunks = [unit.x + unit.width / 2 for unit in pair_dummies]
vss_trunks += [res_x + index * RES_PITCH + RES_W / 2 for index in (0, 5)]
for x in vss_trunks:
    cell.trunk("vss", snap(x), bottom_tie.bottom, top_tie.top)
    for tie in (bottom_tie, top_tie):
        cell.pad("vss", snap(x), tie.center().y)
for unit in pair_dummies:
    cell.pad("vss", snap(unit.x + unit.width / 2), centre)

# join the pair rows and the upper tails on Metal3
for net, columns in [("sa", (2, 10)), ("sb", (7, 15)), ("da", (4, 12)), ("db", (5, 13))]:
    for column in columns:
        unit = rows[0][column]
        top = upper_bands[net].top if net in upper_bands else pair_bands[1, net].top
        cell.trunk(net, snap(unit.x + unit.width / 2), pair_bands[0, net].bottom, top)

# join the resistor ends to the upper tail bands
for index, net in ((a_first, "sa"), (b_second, "sb")):
    x = snap(res_x + index * RES_PITCH + RES_W / 2)
    cell.trunk(net, x, head_pads[index, 1].bottom, upper_bands[net].top)

# join the tail nodes and gates beside the pair
for net, x in (("ta", 4.0), ("tb", 8.0)):
    cell.trunk(net, x, lower_bands[net].bottom, upper_bands[net].top)
vbn_x = 12.0
cell.trunk("vbn", vbn_x, lower_gate.bottom - 0.05, upper_gate.top + 0.05)
for bar in (lower_gate, upper_gate):
    cell.pad("vbn", vbn_x, bar.center().y)

cell.write(output)

# mallard_drive top level
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lef import write_lef

LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
CUTS = {"M1": ((19, 0), 0.19), "M2": ((29, 0), 0.19), "M3": ((49, 0), 0.19), "M4": ((66, 0), 0.19),
        "M5": ((125, 0), 0.42), "TM1": ((133, 0), 0.9)}
LEVELS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
PAD = {"M2": 0.4, "M3": 0.4, "M4": 0.6, "M5": 0.6}
WIDE = 0.6

# macro outline, axis, rings
WIDTH, HEIGHT = 476.0, 308.5
AXIS = WIDTH / 2
VSS_RING, VDD_RING, RING_W = 1.0, 11.0, 4.8
STRAP_W = 2.0

# cell origins, the B PMOS mirror and the A NMOS mirror flipped about the axis
ROW_Y = 239.5
MIRROR_P_X, MIRROR_P_Y = 110.63, ROW_Y + 2.92
MIRROR_N_X, MIRROR_N_Y = 20.9, ROW_Y + 1.93
CMFB_X, CMFB_Y = 134.44, 171.5
INPUT_X, INPUT_Y = 186.79, 72.5
BIAS_X, BIAS_Y = 222.6, 23.0

# tracks between md_cmfb and the mirror row, from the bottom up
# The drain lines and the vcmc branches keep 3 um from their neighbours, which
# run beside them for up to 130 um.
VBN_Y, VCMC_TRUNK_Y, DRAIN_Y, VCMC_Y = 222.5, 224.0, 227.0, 230.0
COPY_T3, COPY_T2B, COPY_T2A, COPY_T1 = 233.0, 234.5, 236.0, 237.5
COPY_JOG, COPY_STEP = 3.0, 6.0
OUT_Y = ROW_Y + 52.0
VBP_Y = 69.0
TRIM_TRACKS = {"trim0": (173.0, 300.0), "trim1": (174.5, 302.0), "trim2": (176.0, 304.0)}

# the cells' GDS lie beside the macro's
gds_folder = os.path.dirname(output)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("mallard_drive")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    shape = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS.get(layer, layer))).insert(shape)
    return shape


def label(net, layer, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))


# horizontal wire on Metal4, vertical on Metal5, ends covered
def hline(y, x0, x1, layer="M4", width=WIDE):
    return box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(x, y0, y1, layer="M5", width=WIDE):
    return box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


# fill a box with cuts of one size at their minimum pitch
def cuts(level, x0, y0, x1, y1, enclosure):
    layer, size = CUTS[level]
    space = {"M5": 0.42, "TM1": 1.06}.get(level, 0.22)
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure
    columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
            box(layer, x, y, x + size, y + size)


# carry a point from one metal up to another, a cut and a pad at each level
# The pin's own metal gets no pad, and Metal5 is wider under TopVia1.
def stack(x, y, bottom, upper):
    first, last = LEVELS.index(bottom), LEVELS.index(upper)
    for level in LEVELS[first:last]:
        layer, size = CUTS[level]
        x0, y0 = snap(x - size / 2), snap(y - size / 2)
        box(layer, x0, y0, x0 + size, y0 + size)
    for level in LEVELS[first:last + 1]:
        if level in PAD and (level != bottom or level in ("M4", "M5")):
            half = (1.0 if level == "M5" and upper == "TM1" else PAD[level]) / 2
            box(level, x - half, y - half, x + half, y + half)


# read a cell's GDS once, place it, and return the map from its coordinates to the macro's
# Renaming on conflict keeps apart the kit's device cells, which every cell names alike.
def place(name, x, y, flipped=False):
    if not layout.has_cell(name):
        options = pya.LoadLayoutOptions()
        options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
        layout.read(os.path.join(gds_folder, f"{name}.gds"), options)
    transform = pya.DTrans(pya.DTrans.M90 if flipped else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(layout.cell(name).cell_index(), transform))
    return lambda cell_x, cell_y: (snap(x - cell_x if flipped else x + cell_x), snap(y + cell_y))


# place the cells
mirror_pa = place("md_mirror_p", MIRROR_P_X, MIRROR_P_Y)
mirror_pb = place("md_mirror_p", 2 * AXIS - MIRROR_P_X, MIRROR_P_Y, flipped=True)
mirror_nb = place("md_mirror_n", MIRROR_N_X, MIRROR_N_Y)
mirror_na = place("md_mirror_n", 2 * AXIS - MIRROR_N_X, MIRROR_N_Y, flipped=True)
cmfb = place("md_cmfb", CMFB_X, CMFB_Y)
pair = place("md_input", INPUT_X, INPUT_Y)
bias = place("md_bias", BIAS_X, BIAS_Y)

# landing spots on the cells' pins, in cell coordinates, each free of other metal up to Metal5
P_OUT, P_IN, P_COPY, P_VBN = (15.37, 39.69, "M2"), (40.4, 31.89, "M2"), (46.8, 40.29, "M2"), (115.2, 36.84, "M1")
N_OUT, N_IN, N_VCMC, N_VBP = (45.0, 22.99, "M2"), (60.0, 7.1, "M1"), (79.65, 23.94, "M1"), (17.0, 41.44, "M1")


# stack up from a pin spot, return where it is in the macro
def reach(cell, spot, upper="M5"):
    x, y = cell(spot[0], spot[1])
    stack(x, y, spot[2], upper)
    return x, y


# outputs: the mirror pins, md_cmfb's output line, up to the top edge
for mirror_p, mirror_n, net, tap in ((mirror_pa, mirror_nb, "outp", (1.0, -2.85, "M2")),
                                     (mirror_pb, mirror_na, "outn", (206.12, -26.45, "M2"))):
    px = reach(mirror_p, P_OUT)[0]
    nx, ny = reach(mirror_n, N_OUT)
    tap_x, tap_y = reach(cmfb, tap, "M4")
    hline(tap_y, tap_x, px)
    stack(px, tap_y, "M4", "M5")
    vline(px, tap_y, HEIGHT - WIDE / 2)
    vline(nx, ny, OUT_Y)
    hline(OUT_Y, nx, px)
    stack(nx, OUT_Y, "M4", "M5")
    stack(px, OUT_Y, "M4", "M5")
    label(net, "M5", px, HEIGHT - 0.5)

# mirror inputs: drain lines from md_input to the PMOS mirrors
for mirror_p, tap in ((mirror_pa, (32.21, 14.86, "M2")), (mirror_pb, (70.21, 17.34, "M2"))):
    tap_x, tap_y = reach(pair, tap)
    mx, my = reach(mirror_p, P_IN)
    vline(tap_x, tap_y, DRAIN_Y)
    stack(tap_x, DRAIN_Y, "M4", "M5")
    hline(DRAIN_Y, tap_x, mx)
    stack(mx, DRAIN_Y, "M4", "M5")
    vline(mx, DRAIN_Y, my)

# copy lines, crossed at the axis
# copya runs its middle stretch on Metal5 left of the axis and on Metal4 right of it,
# copyb the other way round and one track lower, so that their vias never meet.
for mirror_p, mirror_n, sign, middle in ((mirror_pa, mirror_na, 1, COPY_T2A), (mirror_pb, mirror_nb, -1, COPY_T2B)):
    cx, cy = reach(mirror_p, P_COPY)
    nx, ny = reach(mirror_n, N_IN)
    jog = AXIS - sign * COPY_JOG
    step = AXIS + sign * COPY_STEP
    vline(cx, cy, COPY_T1)
    stack(cx, COPY_T1, "M4", "M5")
    hline(COPY_T1, cx, jog)
    stack(jog, COPY_T1, "M4", "M5")
    vline(jog, COPY_T1, middle)
    hline(middle, jog, AXIS, layer="M5")
    stack(AXIS, middle, "M4", "M5")
    hline(middle, AXIS, step)
    vline(step, middle, COPY_T3, layer="M4")
    hline(COPY_T3, step, nx)
    stack(nx, COPY_T3, "M4", "M5")
    vline(nx, COPY_T3, ny)

# vcmc: trunk from md_cmfb to the axis, branches to both NMOS mirrors
vx, vy = reach(cmfb, (196.0, 44.0, "M2"))
vline(vx, vy, VCMC_TRUNK_Y)
stack(vx, VCMC_TRUNK_Y, "M4", "M5")
hline(VCMC_TRUNK_Y, vx, AXIS)
stack(AXIS, VCMC_TRUNK_Y, "M4", "M5")
vline(AXIS, VCMC_TRUNK_Y, VCMC_Y)
stack(AXIS, VCMC_Y, "M4", "M5")
branch = [reach(mirror_nb, N_VCMC), reach(mirror_na, N_VCMC)]
hline(VCMC_Y, branch[0][0], branch[1][0])
for bx, by in branch:
    stack(bx, VCMC_Y, "M4", "M5")
    vline(bx, VCMC_Y, by)

# vbn: up the axis from md_bias through md_input, across to md_cmfb and the PMOS mirrors
# Metal4 carries it over md_bias, whose cap plate is Metal5.
bx, by = reach(bias, (14.4, 8.44, "M1"), "M4")
riser_y = VBP_Y - 2.0
vline(bx, by, riser_y, layer="M4")
hline(riser_y, bx, AXIS)
stack(AXIS, riser_y, "M4", "M5")
vline(AXIS, riser_y, VBN_Y)
reach(pair, (51.21, 10.24, "M1"))
tx, ty = reach(cmfb, (154.05, 8.1, "M2"), "M4")
hline(ty, AXIS, tx)
stack(AXIS, ty, "M4", "M5")
drops = [reach(mirror_pa, P_VBN), reach(mirror_pb, P_VBN)]
hline(VBN_Y, drops[0][0], drops[1][0])
stack(AXIS, VBN_Y, "M4", "M5")
for dx, dy in drops:
    stack(dx, VBN_Y, "M4", "M5")
    vline(dx, VBN_Y, dy)

# vbp: below md_input out to both NMOS mirrors, and up to md_cmfb
sx, sy = reach(bias, (27.81, 30.0, "M3"), "M4")
vline(sx, sy, VBP_Y, layer="M4")
ends = [reach(mirror_nb, N_VBP), reach(mirror_na, N_VBP), reach(cmfb, (150.4, 27.44, "M1"))]
hline(VBP_Y, ends[0][0], ends[1][0])
for x, y in ends:
    stack(x, VBP_Y, "M4", "M5")
    vline(x, VBP_Y, y)

# inputs down to the bottom edge
# The divider's Metal2 covers en's own pad in md_bias, so en leaves it on a Metal1 stub.
ex, ey = bias(-0.6, 11.77)
box("M1", ex - 0.35, ey - 0.2, bias(0.1, 0)[0], ey + 0.2)
for net, cell, spot in (("inp", pair, (25.71, 22.29, "M2")), ("inn", pair, (76.71, 21.62, "M2")),
                        ("iref", bias, (-2.15, 0.22, "M1")), ("en", bias, (-0.6, 11.77, "M1"))):
    x, y = reach(cell, spot)
    vline(x, WIDE / 2, y)
    label(net, "M5", x, 0.5)

# trim bits: right along md_cmfb's lower half, then down beside md_input
for net, cell_x in (("trim0", 126.6), ("trim1", 138.2), ("trim2", 143.5)):
    x, y = reach(cmfb, (cell_x, 12.56, "M2"))
    track, down = TRIM_TRACKS[net]
    vline(x, y, track)
    stack(x, track, "M4", "M5")
    hline(track, x, down)
    stack(down, track, "M4", "M5")
    vline(down, WIDE / 2, track)
    label(net, "M5", down, 0.5)

# supply rings: TopMetal1 along the top and bottom, TopMetal2 up the sides
rings = {}
for net, inset in (("vss", VSS_RING), ("vdd", VDD_RING)):
    outer = inset + RING_W
    pieces = [("TM1", inset, inset, WIDTH - inset, outer), ("TM1", inset, HEIGHT - outer, WIDTH - inset, HEIGHT - inset),
              ("TM2", inset, inset, outer, HEIGHT - inset), ("TM2", WIDTH - outer, inset, WIDTH - inset, HEIGHT - inset)]
    rings[net] = [(layer, box(layer, *corners)) for layer, *corners in pieces]
    for x0 in (inset, WIDTH - outer):
        for y0 in (inset, HEIGHT - outer):
            cuts("TM1", x0, y0, x0 + RING_W, y0 + RING_W, 0.5)
label("vss", "TM2", VSS_RING + RING_W / 2, HEIGHT / 2)
label("vdd", "TM2", VDD_RING + RING_W / 2, HEIGHT / 2)


# strap across the macro on TopMetal1, into both rings' TopMetal2 sides
def strap(net, y):
    inset = VSS_RING if net == "vss" else VDD_RING
    rings[net].append(("TM1", box("TM1", inset, y - STRAP_W / 2, WIDTH - inset, y + STRAP_W / 2)))
    for x0 in (inset, WIDTH - inset - RING_W):
        cuts("TM1", x0, y - STRAP_W / 2, x0 + RING_W, y + STRAP_W / 2, 0.5)


# straps and drops into the cells' rails, mirrored where the cell is
SUPPLIES = [
    ("vdd", ROW_Y + 10.0, [(mirror_pa, mirror_pb, x, "M3") for x in (1.0, 6.0, 27.3, 34.8)]),
    ("vss", ROW_Y + 20.0, [(mirror_nb, mirror_na, x, "M3") for x in (2.74, 82.03)]),
    ("vss", ROW_Y + 32.2, [(mirror_pa, mirror_pb, 120.54, "M1")]),
    ("vdd", ROW_Y + 36.84, [(mirror_nb, mirror_na, 27.0, "M2")]),
    ("vdd", 219.5, [(cmfb, None, x, "M2") for x in (30.0, 100.0, 160.0)]),
    ("vss", 170.0, [(cmfb, None, x, "M2") for x in (40.0, 120.0, 185.0)]),
    ("vss", 73.0, [(pair, None, x, "M1") for x in (10.0, 92.0)]),
]
for net, y, drops in SUPPLIES:
    strap(net, y)
    for first, second, cell_x, layer in drops:
        for cell in (first, second) if second else (first,):
            x = cell(cell_x, 0)[0]
            stack(x, y, layer, "TM1")

# feed md_bias from the bottom of the rings, as its cap keeps TopMetal1 out
for net, spot in (("vss", (24.0, -1.07, "M1")), ("vdd", (31.0, 37.5, "M2"))):
    x, y = reach(bias, spot)
    ring_y = (VSS_RING if net == "vss" else VDD_RING) + RING_W / 2
    vline(x, ring_y, y)
    stack(x, ring_y, "M5", "TM1")

# tie the substrate in a ring under the vss ring, joined to it top and bottom
TAP = 2.5
for x, y, width, length in ((TAP, TAP, WIDTH - 2 * TAP, 1.0), (TAP, HEIGHT - TAP - 1.0, WIDTH - 2 * TAP, 1.0),
                            (TAP, TAP + 1.5, 1.0, HEIGHT - 2 * TAP - 3.0),
                            (WIDTH - TAP - 1.0, TAP + 1.5, 1.0, HEIGHT - 2 * TAP - 3.0)):
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x, y)))
    box("M1", x + 0.08, y + 0.03, x + width - 0.08, y + length - 0.03)
for x in (TAP, WIDTH - TAP - 1.0):
    box("M1", x + 0.08, TAP + 0.03, x + 0.92, HEIGHT - TAP - 0.03)
for x in (30.0, 120.0, 170.0, 306.0, 386.0, 446.0):
    stack(x, TAP + 0.5, "M1", "TM1")
    stack(x, HEIGHT - TAP - 0.5, "M1", "TM1")

# write the layout and its abstract
layout.write(output)
print(f"mallard_drive: {WIDTH:g} x {HEIGHT:g} um written to {output}")
pins = {"outp": ("OUTPUT", "M5"), "outn": ("OUTPUT", "M5")}
pins.update({net: ("INPUT", "M5") for net in ("inp", "inn", "iref", "en", "trim2", "trim1", "trim0")})
write_lef(layout, top, abstract, WIDTH, HEIGHT, pins, rings)

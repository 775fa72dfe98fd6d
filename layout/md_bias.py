# md_bias layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import NWELL, PSD, TOPMETAL1, Cell, bands, snap

# device sizes in um: finger width, length, fingers
PATH_W, PATH_L, PATH_NG = 8.0, 0.6, 4
SWITCH_W, SWITCH_L = 8.0, 0.6
UNIT_W, UNIT_L = 8.0, 2.0
SERIES_W, SERIES_L = 8.0, 0.6
DIODE_W, DIODE_L, DIODE_NG = 11.5, 2.0, 4
KEEP_W, KEEP_L, KEEP_PITCH = 0.5, 5.0, 4.1
PIN_W, PIN_L = 1.0, 4.0
DIVIDER_W, SEGMENT_L, EN_SEGMENTS, GROUND_SEGMENTS = 0.5, 29.0, 2, 8
CAP_SIDE = 26.0

# reference row: A reference diode (xmn0), B copy (xmn1), D dummy
ARRAY = "DABBAD"


cell = Cell("md_bias")

# place the nmos row: path device, switch, reference array, series device
xmt = cell.device("nmosHV", PATH_W, PATH_L, PATH_NG, 0, 0)
xms = cell.device("nmosHV", SWITCH_W, SWITCH_L, 1, xmt.right + 1.0, 0)
pitch = UNIT_L + 0.38 + 0.3 + 0.42
units = [cell.device("nmosHV", UNIT_W, UNIT_L, 1, xms.right + 1.0 + column * pitch, 0)
         for column in range(len(ARRAY))]
xmn1c = cell.device("nmosHV", SERIES_W, SERIES_L, 1, units[-1].right + 1.0, 0)
row_top = UNIT_W

# place the pin resistor left of the path device
pin_x, pin_y = -2.6, 0.5
cell.place("rppd", {"w": f"{PIN_W:g}u", "l": f"{PIN_L:g}u"}, pin_x, pin_y)
iref = cell.wire("iref", 0, pin_x + 0.02, pin_y - 0.45, pin_x + 0.98, pin_y - 0.11)
cell.label("iref", 0, iref)
cell.wire("pin", 0, pin_x + 0.02, pin_y + PIN_L + 0.11, pin_x + 0.98, pin_y + PIN_L + 0.45)

# tie the substrate below the row, between the row and the divider, and above the divider
bottom_tie = cell.ptap(-3.0, -1.6, xmn1c.right + 3.5)
cell.label("vss", 0, bottom_tie)
middle_tie = cell.ptap(-0.3, row_top + 1.3, xmn1c.right + 0.3)
bank_y = middle_tie.top + 1.25
bank_top = bank_y + 1.5 * (EN_SEGMENTS + GROUND_SEGMENTS - 1) + DIVIDER_W
top_tie = cell.ptap(-0.3, bank_top + 0.7, xmn1c.right + 0.3)

# strap the row
(t0, t1), (u0, u1), (v0, v1) = bands(0, row_top, 3)
cell.band("sw", xmt.stripes(0) + [xms.stripe(0)], t0, t1)
cell.band("pin", xmt.stripes(1), u0, u1, x0=pin_x - 0.1)
cell.band("vbn", [xms.stripe(1)] + [unit.stripe(1) for unit, kind in zip(units, ARRAY) if kind == "A"], u0, u1)
copies = [unit for unit, kind in zip(units, ARRAY) if kind == "B"]
cell.band("vbp1", [unit.stripe(1) for unit in copies] + [xmn1c.stripe(0)], v0, v1)
vbp_foot = cell.band("vbp", [xmn1c.stripe(1)], t0, t1)

# run the array sources down to the tie
for unit in units:
    cell.extend("vss", unit.stripe(0), bottom_tie.center().y, 0)

# join the array gates, tie the dummies up to the middle tie
first, last = units[1], units[-2]
vbn_gate = cell.gate_bar("vbn", first.x + 0.34, last.right - 0.34, row_top + 0.18, row_top + 0.7,
                         first.x + 0.07, last.right - 0.07)
cell.label("vbn", 0, vbn_gate)
for unit, kind in zip(units, ARRAY):
    if kind == "A":
        unit.diode("vbn")
    if kind == "D":
        unit.gate("vss")
        cell.wire("vss", 0, unit.x + 0.07, row_top, unit.right - 0.07, middle_tie.bottom + 0.05)

# take the row gates out
vt_gate = xmt.gate("vt")
eng_gate = xms.gate("eng")
vdd_gate = xmn1c.gate("vdd")
cell.wire("vt", 0, -2.0, vt_gate.bottom, vt_gate.left, vt_gate.top)
cell.wire("vdd", 0, vdd_gate.right, vdd_gate.bottom, xmn1c.right + 1.4, vdd_gate.top)

# place the divider as horizontal segments, en at the bottom, vss at the top
# Each segment is turned a quarter, so its contacts sit at its left and right ends.
bank_x = 0.5
segments = EN_SEGMENTS + GROUND_SEGMENTS
links = []
for index in range(segments):
    y = bank_y + 1.5 * index
    cell.place("rhigh", {"w": f"{DIVIDER_W:g}u", "l": f"{SEGMENT_L:g}u"}, bank_x + SEGMENT_L, y, 1)
    if index < segments - 1:
        left = index % 2 == 1
        x = bank_x - 0.55 if left else bank_x + SEGMENT_L + 0.15
        net = "eng" if index == EN_SEGMENTS - 1 else f"r{index}"
        links.append(cell.wire(net, 0, x, y + 0.02, x + 0.4, y + 1.5 + 0.48))
en = cell.wire("en", 0, bank_x - 0.55, bank_y + 0.02, bank_x - 0.15, bank_y + 0.48)
cell.label("en", 0, en)
cell.wire("vss", 0, bank_x - 0.55, bank_top - 0.48, bank_x - 0.15, top_tie.bottom + 0.05)

# bring eng down to the switch gate
eng_link = links[EN_SEGMENTS - 1]
cell.wire("eng", 1, eng_link.left, eng_gate.bottom, eng_link.right, eng_link.top)
cell.wire("eng", 1, eng_link.left, eng_gate.bottom, eng_gate.right, eng_gate.top)

# place the tap stack, xmk4 at the bottom, each diode with its own well and tie
# Each gate bar sits below its diode and feeds the source of the diode below. The
# ties alternate sides and the pitch is 4.1 um, so that each tie's buried layer
# stays 3.2 um from the next tie and 2.2 um from the next well (NBL.c, NBL.d).
stack_y = top_tie.top + 1.55
stack_x = 0.5
keep_nets = [("k3", "vss"), ("k2", "k3"), ("vt", "k2"), ("vdd", "vt")]
keepers = []
for index, (source, drain) in enumerate(keep_nets):
    y = stack_y + KEEP_PITCH * index
    device = cell.device("pmosHV", KEEP_W, KEEP_L, 1, stack_x + 2.6, y)
    keepers.append(device)
    flipped = index % 2 == 1
    source_x = device.stripe(1 if flipped else 0)
    drain_x = device.stripe(0 if flipped else 1)
    tie_x = device.right + 0.6 if flipped else stack_x
    tie = cell.ntap(tie_x, y - 0.25, 2.0, across=True, net=source)
    cell.wire(source, 0, min(source_x, tie.right) - 0.08, y, max(source_x, tie.left) + 0.08, y + KEEP_W)
    cell.shape(NWELL, min(tie_x, device.x) - 0.62, y - 0.87, max(tie_x + 2.0, device.right) + 0.62, y + 1.37)
    bar = device.gate_below(drain)
    cell.extend(drain, drain_x, y - 0.63, y)
    if index == 0:
        cell.wire("vss", 0, bar.left, top_tie.top - 0.05, bar.right, bar.top)
    else:
        cell.wire(drain, 0, drain_x - 0.15, y - KEEP_PITCH, drain_x + 0.15, bar.top)

# place the pmos diode at the right between two dummies, its tie beside them
xmp0 = cell.device("pmosHV", DIODE_W, DIODE_L, DIODE_NG, 18.5, stack_y)
dummies = [cell.device("pmosHV", DIODE_W, DIODE_L, 1, x, stack_y) for x in (xmp0.x - pitch, xmp0.right + 0.42)]
diode_tie = cell.ntap(dummies[1].right + 0.8, stack_y, DIODE_W)
cell.shape(NWELL, dummies[0].x - 0.62, stack_y - 0.62, diode_tie.right + 0.72, xmp0.top + 0.62)
cell.shape(PSD, dummies[0].x - 0.18, stack_y - 0.4, dummies[1].right + 0.18, xmp0.top + 0.4)

# strap the diode, tie the dummies to vdd
(p0, p1), (q0, q1) = bands(stack_y, xmp0.top, 2)
cell.band("vbp", xmp0.stripes(1), p0, p1, x1=vbp_foot.right)
vdd_stripes = xmp0.stripes(0) + [dummy.stripe(index) for dummy in dummies for index in (0, 1)]
vdd_band = cell.band("vdd", vdd_stripes, q0, q1, x0=dummies[0].x - 1.0, x1=diode_tie.right)
cell.label("vdd", 1, vdd_band)
xmp0.diode("vbp")
cell.label("vbp", 0, xmp0.gate("vbp"))
for dummy in dummies:
    dummy.gate("vdd")
    cell.wire("vdd", 0, dummy.x + 0.07, dummy.top, dummy.right - 0.07, dummy.top + 0.7)

# run vdd from the stack and the series gate to the diode
top_keeper = keepers[-1]
top_tie_x = top_keeper.right + 0.6
diode_left = dummies[0].x
cell.wire("vdd", 1, top_tie_x + 0.1, top_keeper.y - 0.05, diode_left - 0.6, top_keeper.y + 0.55)
cell.wire("vdd", 1, diode_left - 1.0, q0, diode_left - 0.6, top_keeper.y + 0.55)
cell.wire("vdd", 1, xmn1c.right + 0.8, vdd_gate.bottom, xmn1c.right + 1.3, q1)

# run the trunks: vbp up from the series device, vss across the ties, vt to the cap
cell.trunk("vbp", xmn1c.stripe(1), t0, p1)
vss_x = 16.0
cell.trunk("vss", vss_x, bottom_tie.bottom, top_tie.top)
for tie in (bottom_tie, middle_tie, top_tie):
    cell.pad("vss", vss_x, tie.center().y)
vt_keeper = keepers[2]
vt_x, vt_y = -1.7, vt_keeper.y + KEEP_W / 2
cell.wire("vt", 0, vt_x - 0.3, vt_y - 0.2, stack_x + 0.2, vt_y + 0.2)
cell.trunk("vt", vt_x, vt_gate.bottom, vt_y + 0.3)
for y in (vt_gate.center().y, vt_y):
    cell.pad("vt", vt_x, y)

# place the decoupling cap over the divider and the stack, top plate to vt
# The bottom plate is vdd on Metal5, so it also shields the wiring below it.
cap_x, cap_y = 0.6, bank_y + 2.5
cell.place("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, cap_x, cap_y)
cell.via_stack(vt_x, vt_y, top=True)
cell.shape(TOPMETAL1, vt_x - 1.0, vt_y - 1.0, cap_x + 1.5, vt_y + 1.0)

# tie the bottom plate to vdd through the diode's vdd band
plate_x = xmp0.x + 4.0
cell.trunk("vdd", plate_x, q0, q1)
cell.via_stack(plate_x, (q0 + q1) / 2)

cell.write(output)

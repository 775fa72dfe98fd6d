# Latch-up rule LU.b on drawn GDS, read as the rule is written
#
#   klayout -zz -rd gds="build/gds/md_input.gds build/gds/md_cmfb.gds" -r layout/latchup.py
#
# SG13G2 Layout Rules, section 7.2, LU.b: max. space from any portion of N+Activ
# inside PWell to a pSD-PWell tie is 20 um. The kit's KLayout deck flags an N+Activ
# shape only when no part of it lies within 20 um of a tie; here every part of it
# is held to the rule. Layers and the sizing of the ties follow the deck: N+Activ
# is Activ outside pSD and nSD:block, PWell is what lies outside NWell and
# PWell:block, and the ties are grown in 0.5 um steps. Each part further away is
# printed with its box in the cell's um; the exit status is the number of GDS
# files with a part over, or that could not be read, up to 100.
import os
import sys

import pya

LU_B = 20.0
STEP = 0.5
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
SHOWN = 10


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


# parts of N+Activ in PWell over LU_B from every tie, as boxes in um
def far_parts(path):
    if not os.path.isfile(path):
        raise ValueError("no such file")
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, not one")
    top = tops[0]
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise ValueError("no Activ drawn")
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    steps = round(LU_B / STEP)
    step = round(STEP / layout.dbu)
    for _ in range(steps):
        ties = ties.sized(step, step, 2)
    far = (n_active - ties).merged()
    boxes = sorted((shape.bbox().to_dtype(layout.dbu) for shape in far.each()), key=lambda box: (box.left, box.bottom))
    return top.name, boxes


paths = globals().get("gds", "").split()
if not paths:
    sys.stderr.write('latchup: error: no GDS given (-rd gds="FILE ...")\n')
    sys.exit(100)
failed = 0
for path in paths:
    try:
        name, boxes = far_parts(path)
    except (ValueError, RuntimeError) as problem:
        sys.stderr.write(f"latchup: error: {path}: {problem}\n")
        failed += 1
        continue
    verdict = "met" if not boxes else "MISSED"
    print(f"{name}: LU.b {verdict}, {len(boxes)} parts of N+Activ over {LU_B:g} um from a substrate tie")
    for box in boxes[:SHOWN]:
        print(f"    ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    if len(boxes) > SHOWN:
        print(f"    and {len(boxes) - SHOWN} more")
    failed += bool(boxes)
sys.exit(min(failed, 100))

# Writes the GDS cases of tests/test_latchup.py into the folder given as -rd out=DIR:
#   klayout -zz -rd out=DIR -r tests/cases/latchup_cases.py
# Each is one top cell of Activ boxes, with pSD over the ties and NWell where named.
# A tie is a 1 um square of Activ under pSD at the origin; distances are along x.
import os

import pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE = [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03)]

CASES = {
    # N+Activ whose far end is 19.5 um from the tie
    "near": TIE + [(ACTIV, 5, 0, 20.5, 1)],
    # N+Activ from 4 um to 24 um: its near end is within 20 um, its far 4 um over
    "far_end": TIE + [(ACTIV, 5, 0, 25, 1)],
    # two far parts, 0.5 um over, on both sides of the tie
    "both_sides": TIE + [(ACTIV, 5, 0, 21.5, 1), (ACTIV, -30, 0, -19.5, 1)],
    # N+Activ with no tie in the cell
    "no_tie": [(ACTIV, 5, 0, 8, 1)],
    # N+Activ 30 um away, but inside an NWell, where LU.b does not apply
    "in_nwell": TIE + [(ACTIV, 31, 0, 33, 1), (NWELL, 30, -1, 34, 2)],
    # a tie inside an NWell is no substrate tie
    "tie_in_nwell": TIE + [(NWELL, -1, -1, 2, 2), (ACTIV, 5, 0, 8, 1)],
}

for name, boxes in CASES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*layer)).insert(pya.DBox(x0, y0, x1, y1))
    layout.write(os.path.join(out, f"{name}.gds"))

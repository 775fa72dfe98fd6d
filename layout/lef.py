# LEF abstract of a drawn block
import pya

NAMES = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5",
         (126, 0): "TopMetal1", (134, 0): "TopMetal2"}
GDS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
PIN_DEPTH, PIN_WIDTH = 2.0, 0.6


def rect(box):
    return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"


# Signal pins are the ends of their labelled lines at the edge, and the supply pins are
# the rings and straps given. An OBS box covers the rest of each layer that the block
# uses, short of the pin strips along the top and bottom edges.
def write_lef(layout, top, path, width, height, pins, supplies):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]

    # find each signal pin's line from its label
    edges = {}
    for net, (direction, layer) in pins.items():
        number = GDS[layer][0]
        texts = [shape.dtext for shape in top.shapes(layout.layer(number, 25)).each() if shape.is_text()
                 and shape.dtext.string == net]
        if len(texts) != 1:
            raise ValueError(f"{net}: {len(texts)} labels on {layer}")
        x, y = texts[0].x, texts[0].y
        low = y < height / 2
        box = pya.DBox(x - PIN_WIDTH / 2, 0 if low else height - PIN_DEPTH, x + PIN_WIDTH / 2,
                       PIN_DEPTH if low else height)
        edges.setdefault(layer, []).append(box)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT",
                  f"      LAYER {NAMES[GDS[layer]]} ;", f"        {rect(box)}", "    END", f"  END {net}"]

    # supply pins
    for net, use in (("vdd", "POWER"), ("vss", "GROUND")):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for layer, box in supplies[net]:
            lines += [f"      LAYER {NAMES[GDS[layer]]} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {net}"]

    # cover every layer that the block draws on
    lines.append("  OBS")
    covered = {GDS[layer] for layer, _ in supplies["vdd"] + supplies["vss"]}
    for key, name in NAMES.items():
        index = layout.find_layer(*key)
        if index is None or top.dbbox_per_layer(index).empty():
            continue
        if key in covered:
            # only what the supply pins leave out
            inner = pya.Region(top.begin_shapes_rec(index))
            for net in ("vdd", "vss"):
                for layer, box in supplies[net]:
                    if GDS[layer] == key:
                        inner -= pya.Region(box.to_itype(layout.dbu))
            if inner.is_empty():
                continue
            lines += [f"    LAYER {name} ;", f"      {rect(inner.bbox().to_dtype(layout.dbu))}"]
            continue
        strips = any(GDS[layer] == key for layer in edges)
        bottom, upper = (PIN_DEPTH, height - PIN_DEPTH) if strips else (0, height)
        lines += [f"    LAYER {name} ;", f"      {rect(pya.DBox(0, bottom, width, upper))}"]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"lef: {path}, {len(pins) + 2} pins")

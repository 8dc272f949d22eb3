import sys

import klayout.db as kdb

# Magic writes rhigh without nSD and EXTBlock. Both are added in the top cell over the poly of
# every rhigh device, grown by 0.18 um as the kit's own rhigh cell draws them. Bodies drawn side
# by side share one region, since the gaps between their grown markers are under the 0.31 um
# EXTBlock space (EXTB.b).
POLY = (5, 0)
POLY_RESISTOR = (128, 0)
MARKERS = ((7, 0), (111, 0))
GROW_UM = 0.18
CLOSE_UM = 0.16


def add_layers(path):
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells")
    top = tops[0]
    grow = round(GROW_UM / layout.dbu)
    close = round(CLOSE_UM / layout.dbu)

    bodies = kdb.Region()
    for layer, datatype in (POLY, POLY_RESISTOR):
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if layout.cell(shapes.cell_index()).name.startswith("rhigh"):
                bodies.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
    if bodies.is_empty():
        sys.exit(f"{path}: no rhigh device")
    marker = bodies.merged().sized(grow).sized(close).sized(-close)
    for layer, datatype in MARKERS:
        top.shapes(layout.layer(layer, datatype)).insert(marker)
    layout.write(path)
    print(f"{path}: nSD and EXTBlock over {marker.count()} rhigh regions")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        add_layers(path)

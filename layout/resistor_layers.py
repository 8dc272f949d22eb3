import sys

import klayout.db as kdb

# Magic writes rhigh cells without nSD and EXTBlock. Both are added here over the resistor's
# poly and its heads, grown by 0.18 um as the kit's own rhigh cell draws them.
POLY = (5, 0)
POLY_RESISTOR = (128, 0)
MARKERS = ((7, 0), (111, 0))
GROW_UM = 0.18


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    grow = round(GROW_UM / layout.dbu)
    resistors = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        body = kdb.Region()
        for layer, datatype in (POLY, POLY_RESISTOR):
            index = layout.find_layer(layer, datatype)
            if index is not None:
                body += kdb.Region(cell.shapes(index))
        if body.is_empty():
            continue
        marker = body.merged().sized(grow)
        for layer, datatype in MARKERS:
            cell.shapes(layout.layer(layer, datatype)).insert(marker)
        resistors += 1
    if resistors == 0:
        print(f"resistor_layers.py: no rhigh cell in {path}", file=sys.stderr)
        return 1
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

import sys

import klayout.db as kdb

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


# Every pSD region that holds an rhigh body is drawn again on nSD and EXTBlock, so the three
# layers are identical there (Rhi.b) and enclose the poly by Magic's 0.18 um (Rhi.c, Rhi.e).
def add_layers(path):
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells")
    top = tops[0]

    def region(layer):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    bodies = region(POLYRES)
    implant = region(PSD).interacting(bodies)
    if implant.is_empty():
        sys.exit(f"{path}: no rhigh body under pSD")
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(implant)
    layout.write(path)
    print(f"{path}: nSD and EXTBlock over {implant.count()} rhigh regions")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        add_layers(path)

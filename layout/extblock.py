import sys
import klayout.db as db

# Magic writes rppd without EXTBlock; it is drawn here over the resistor's pSD.
PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
polyres = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if polyres.is_empty():
    sys.exit(f"{path}: no poly resistor found")
top.shapes(layout.layer(*EXTBLOCK)).insert(psd.interacting(polyres))
layout.write(path)

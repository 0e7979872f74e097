import sys

import klayout.db as db

# met1, met2 and the MIM top plate (capm) in the sky130 GDS numbering
MET1, MET2, CAPM = (68, 20), (69, 20), (89, 44)

failed = False
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    caps = region(CAPM).merged()
    for name, layer in (("met1", MET1), ("met2", MET2)):
        under = (region(layer) & caps).area() * layout.dbu ** 2
        print(f"{path}: {name} under the capacitors: {under:.3f} um2")
        failed |= under > 0
    if caps.is_empty():
        print(f"{path}: no capacitor found", file=sys.stderr)
        failed = True
sys.exit(1 if failed else 0)

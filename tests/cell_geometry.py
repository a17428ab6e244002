# Geometry of a cell as the kit's rows need it: prBoundary 3.78 um tall
# and a whole number of 0.48 um sites wide; VDD and VSS rails on Metal1
# across the full width, as tall as sg13g2_stdcell's; every CDL pin
# labelled on Metal1 (text and pin purpose) over drawn Metal1.
#
#   $PYTHON_EXE tests/cell_geometry.py CELL CELL.gds CELL.cdl KIT.gds
import re
import sys
import klayout.db as db

cell, gds, cdl, kit = sys.argv[1:5]
errors = []
ly = db.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    sys.exit("FAIL: %s has no cell %s" % (gds, cell))
dbu = ly.dbu


def region(layout, c, layer, purpose):
    li = layout.find_layer(layer, purpose)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li))


bnd = region(ly, top, 189, 4)
if bnd.count() != 1:
    errors.append("prBoundary: %d shapes, want 1" % bnd.count())
box = bnd.bbox()
w, h = box.width() * dbu, box.height() * dbu
print("boundary %.3f x %.3f um at (%.3f, %.3f)" % (w, h, box.left * dbu, box.bottom * dbu))
if (box.left, box.bottom) != (0, 0) or abs(h - 3.78) > 1e-6:
    errors.append("boundary must start at the origin and be 3.78 um tall")
sites = w / 0.48
if abs(sites - round(sites)) > 1e-6:
    errors.append("width %.3f um is not a whole number of 0.48 um sites" % w)

# rail height of the kit's cells: how far Metal1 covers the full width
# on either side of the cell edge, in 5 nm steps
def rail(m1, left, right, y, step):
    n = 0
    while n < 400 and (db.Region(db.Box(left, y + min(0, step * (n + 1)), right,
                                        y + max(0, step * (n + 1)))) - m1).is_empty():
        n += 1
    return n * abs(step)


kly = db.Layout()
kly.read(kit)
inv = kly.cell("sg13g2_inv_1")
kbox = region(kly, inv, 189, 4).bbox()
km1 = region(kly, inv, 8, 0).merged()
rail_h = rail(km1, kbox.left, kbox.right, 0, 5) + rail(km1, kbox.left, kbox.right, 0, -5)
m1 = region(ly, top, 8, 0).merged()
for name, y in (("VSS", 0), ("VDD", box.top)):
    got = rail(m1, box.left, box.right, y, 5) + rail(m1, box.left, box.right, y, -5)
    if got != rail_h:
        errors.append("%s rail: Metal1 %.3f um tall across the cell, the kit's %.3f"
                      % (name, got * dbu, rail_h * dbu))
print("rail height %.3f um (kit sg13g2_inv_1)" % (rail_h * dbu))

with open(cdl) as f:
    m = re.search(r"^\.SUBCKT\s+%s\s+(.*)$" % re.escape(cell), f.read(), re.M | re.I)
pins = m.group(1).split() if m else []
if not pins:
    errors.append("%s: no .SUBCKT %s" % (cdl, cell))
texts = {}
li = ly.find_layer(8, 25)
if li is not None:
    for s in top.shapes(li).each():
        if s.is_text():
            texts[s.text.string] = s.text.trans.disp
pinshapes = region(ly, top, 8, 2)
for p in pins:
    if p not in texts:
        errors.append("pin %s: no Metal1 label" % p)
        continue
    pt = db.Region(db.Box(texts[p], texts[p]).enlarged(1))
    if (pt & m1).is_empty():
        errors.append("pin %s: label not on drawn Metal1" % p)
    if (pt & pinshapes).is_empty():
        errors.append("pin %s: label not on a Metal1 pin shape" % p)
print("pins labelled: %s" % " ".join(p for p in pins if p in texts))
for e in errors:
    print("FAIL: " + e)
sys.exit(1 if errors else 0)

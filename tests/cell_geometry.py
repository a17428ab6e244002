# Geometry of a cell as the kit's rows need it: prBoundary 3.78 um tall
# and a whole number of 0.48 um sites wide; VDD and VSS rails on Metal1
# across the full width, reaching as far below and above the cell edge as
# sg13g2_stdcell's; every CDL pin labelled on Metal1 (text and pin
# purpose) over drawn Metal1.
#
#   $PYTHON_EXE tests/cell_geometry.py CELL CELL.gds CELL.cdl KIT.gds
#
# Exit 0: met; 1: not met; 2: could not run (an input unreadable, or any
# error of this script).
import re
import sys
import traceback
import klayout.db as db


def rail(m1, left, right, y, reach):
    """How far Metal1 covers [left, right] below and above y (dbu, to
    the database unit), looked at up to reach either side."""
    holes = (db.Region(db.Box(left, y - reach, right, y + reach)) - m1).merged()
    return cover([(p.bbox().bottom, p.bbox().top) for p in holes.each()], y, reach)


def cover(holes, y, reach):
    """How far from y a band is covered below and above, up to reach,
    given the (bottom, top) of each hole in it: the nearest hole on each
    side; (0, 0) when a hole spans y."""
    below, above = reach, reach
    for bottom, top in holes:
        if bottom >= y:
            above = min(above, bottom - y)
        elif top <= y:
            below = min(below, y - top)
        else:
            return 0, 0
    return below, above


def region(layout, c, layer, purpose):
    li = layout.find_layer(layer, purpose)
    return db.Region() if li is None else db.Region(c.begin_shapes_rec(li))


def check(cell, gds, cdl, kit):
    errors = []
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        return ["%s has no cell %s" % (gds, cell)]
    dbu = ly.dbu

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

    kly = db.Layout()
    kly.read(kit)
    inv = kly.cell("sg13g2_inv_1")
    if inv is None:
        raise RuntimeError("%s has no sg13g2_inv_1" % kit)
    kbox = region(kly, inv, 189, 4).bbox()
    reach = int(round(2.0 / dbu))
    kit_rail = rail(region(kly, inv, 8, 0).merged(), kbox.left, kbox.right, 0, reach)
    m1 = region(ly, top, 8, 0).merged()
    print("rail %.3f below and %.3f um above the cell edge (kit sg13g2_inv_1)" % tuple(r * dbu for r in kit_rail))
    for name, y in (("VSS", 0), ("VDD", box.top)):
        got = rail(m1, box.left, box.right, y, reach)
        if got != kit_rail:
            errors.append("%s rail: Metal1 across the cell %.3f um below and %.3f um above its edge, the kit's %.3f and %.3f"
                          % ((name,) + tuple(r * dbu for r in got + kit_rail)))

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
    return errors


if len(sys.argv) != 5:
    print("usage: $PYTHON_EXE tests/cell_geometry.py CELL CELL.gds CELL.cdl KIT.gds")
    sys.exit(2)
try:
    faults = check(*sys.argv[1:5])
except Exception:
    traceback.print_exc(file=sys.stdout)
    print("cell_geometry: could not run")
    sys.exit(2)
for e in faults:
    print("FAIL: " + e)
sys.exit(1 if faults else 0)

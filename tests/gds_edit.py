# A damaged copy of a cell's GDS for a gate case (tests/case_inputs.tcl
# -gds): the cell flattened, then each EDIT applied in turn. Lengths in um.
#
#   $PYTHON_EXE tests/gds_edit.py IN.gds OUT.gds CELL EDIT...
#
# EDIT (one argument each):
#   "boundary DL DB DR DT"   prBoundary (189/4) edges moved: left, bottom,
#                            right, top
#   "add L/P X1 Y1 X2 Y2"    a rectangle added on layer L/P
#   "cut L/P X1 Y1 X2 Y2"    layer L/P removed inside the rectangle
#   "rail NAME DB DT"        the Metal1 band across the full width at the
#                            label NAME (the rail) with its bottom and top
#                            edges moved
#   "label NAME DX DY"       the Metal1 label NAME (8/25) moved
#   "label_edge NAME SIDE D" the label put on edge SIDE (left right bottom
#                            top) of its Metal1 pin shape (8/2), D outside
#   "unlabel NAME"           the label removed
# An edit that finds nothing to change is an error (exit 2).
import sys
import klayout.db as db


def fail(msg):
    print("gds_edit: " + msg)
    sys.exit(2)


src, dst, name = sys.argv[1:4]
ly = db.Layout()
ly.read(src)
top = ly.cell(name)
if top is None:
    fail("%s has no cell %s" % (src, name))
top.flatten(True)


def um(v):
    return int(round(float(v) / ly.dbu))


def layer(spec):
    lp, dt = spec.split("/")
    return ly.layer(int(lp), int(dt))


def region(li):
    return db.Region(top.shapes(li))


def replace(li, reg):
    top.shapes(li).clear()
    top.shapes(li).insert(reg)


def label(text):
    for s in top.shapes(layer("8/25")).each():
        if s.is_text() and s.text.string == text:
            return s
    fail("no Metal1 label %s" % text)


def rail_band(m1, left, right, y):
    # how far Metal1 covers [left, right] below and above y
    reach = um(10)
    holes = (db.Region(db.Box(left, y - reach, right, y + reach)) - m1).merged()
    lo, hi = y - reach, y + reach
    for p in holes.each():
        b = p.bbox()
        if b.bottom >= y:
            hi = min(hi, b.bottom)
        elif b.top <= y:
            lo = max(lo, b.top)
        else:
            fail("nothing of Metal1 covers the full width at y %.3f" % (y * ly.dbu))
    return lo, hi


bnd = region(layer("189/4")).bbox()
for edit in sys.argv[4:]:
    w = edit.split()
    what, args = w[0], w[1:]
    if what == "boundary" and len(args) == 4:
        d = [um(a) for a in args]
        li = layer("189/4")
        if region(li).is_empty():
            fail("no prBoundary")
        nb = db.Box(bnd.left + d[0], bnd.bottom + d[1], bnd.right + d[2], bnd.top + d[3])
        replace(li, db.Region(nb))
    elif what in ("add", "cut") and len(args) == 5:
        li = layer(args[0])
        box = db.Region(db.Box(*[um(a) for a in args[1:]]))
        if what == "cut" and (region(li) & box).is_empty():
            fail("%s: nothing of %s inside %s" % (edit, args[0], args[1:]))
        replace(li, region(li) + box if what == "add" else region(li) - box)
    elif what == "rail" and len(args) == 3:
        y = label(args[0]).text.trans.disp.y
        li = layer("8/0")
        m1 = region(li).merged()
        lo, hi = rail_band(m1, bnd.left, bnd.right, y)
        band = db.Region(db.Box(bnd.left, lo, bnd.right, hi))
        moved = db.Region(db.Box(bnd.left, lo + um(args[1]), bnd.right, hi + um(args[2])))
        replace(li, (m1 - band) + moved)
        print("gds_edit: %s rail %.3f..%.3f um -> %.3f..%.3f um" % (args[0], lo * ly.dbu, hi * ly.dbu,
              (lo + um(args[1])) * ly.dbu, (hi + um(args[2])) * ly.dbu))
    elif what == "label" and len(args) == 3:
        s = label(args[0])
        s.text = s.text.moved(db.Vector(um(args[1]), um(args[2])))
    elif what == "label_edge" and len(args) == 3:
        s = label(args[0])
        p = s.text.trans.disp
        pins = [q.bbox() for q in region(layer("8/2")).merged().each() if q.bbox().contains(p)]
        if not pins:
            fail("label %s is not on a Metal1 pin shape" % args[0])
        b, d = pins[0], um(args[2])
        x, y = {"left": (b.left - d, p.y), "right": (b.right + d, p.y),
                "bottom": (p.x, b.bottom - d), "top": (p.x, b.top + d)}[args[1]]
        s.text = s.text.moved(db.Vector(x - p.x, y - p.y))
        print("gds_edit: label %s at (%.3f, %.3f) um" % (args[0], x * ly.dbu, y * ly.dbu))
    elif what == "unlabel" and len(args) == 1:
        label(args[0]).delete()
    else:
        fail("unknown edit '%s'" % edit)
ly.write(dst)
print("gds_edit: %s from %s, %d edit(s)" % (dst, src, len(sys.argv) - 4))

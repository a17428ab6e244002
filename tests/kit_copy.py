# A kit cell copied under another name into a GDS of its own, for the
# kit_xor gate cases (made when the case runs, never committed).
#
#   $PYTHON_EXE tests/kit_copy.py KIT.gds KITCELL NAME OUT.gds KIT.lyp [widen=UM] [mirror]
#
# widen=UM: one Metal1 shape made UM wider to the right (the first, in
# order of position, that the widening changes: not under other Metal1
# and not touching the boundary's right edge); mirror: the copy mirrored
# left to right within its boundary. Prints what it made.
import sys
sys.dont_write_bytecode = True
import klayout.db as db
import kit_layers


CHECK = "kit_copy"


def stop(msg):
    kit_layers.stop(CHECK, msg)


def main():
    if len(sys.argv) < 6:
        stop("usage: $PYTHON_EXE tests/kit_copy.py KIT.gds KITCELL NAME OUT.gds KIT.lyp [widen=UM] [mirror]")
    kit_gds, kit_cell, name, out, lyp = sys.argv[1:6]
    opts = sys.argv[6:]
    kit = kit_layers.read(lyp)
    (m1,) = kit_layers.need(kit, lyp, "Metal1.drawing")
    (bl,) = kit_layers.need(kit, lyp, "prBoundary.boundary")
    ly = db.Layout()
    try:
        ly.read(kit_gds)
    except RuntimeError as e:
        stop("nokit: %s: cannot read the kit's layout: %s" % (kit_gds, e))
    src = ly.cell(kit_cell)
    if src is None:
        stop("%s: no cell %s" % (kit_gds, kit_cell))
    new = db.Layout()
    new.dbu = ly.dbu
    cell = new.create_cell(name)
    cell.copy_tree(src)
    box = db.Region(cell.begin_shapes_rec(new.layer(*bl))).bbox()
    made = "%s copied from %s as %s" % (kit_cell, kit_gds, name)
    for o in opts:
        if o.startswith("widen="):
            d = int(round(float(o[6:]) / new.dbu))
            li = new.layer(*m1)
            metal = db.Region(cell.shapes(li)).merged()
            for s in sorted(cell.shapes(li).each(), key=lambda s: (s.bbox().left, s.bbox().bottom, s.bbox().right)):
                grown = db.Region(s.polygon).minkowski_sum(db.Edge(0, 0, d, 0))
                if grown.bbox().right <= box.right and not (grown - metal).is_empty():
                    cell.shapes(li).insert(grown)
                    made += "; Metal1 shape at %s made %g um wider" % (s.bbox().to_dtype(new.dbu), d * new.dbu)
                    break
            else:
                stop("%s: no Metal1 shape of %s can be made wider" % (kit_gds, kit_cell))
        elif o == "mirror":
            cell.transform(db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0)))
            made += "; mirrored left to right"
        else:
            stop("unknown option %s (widen=UM, mirror)" % o)
    new.write(out)
    print(made)
    return 0


if __name__ == "__main__":
    kit_layers.run(main, CHECK)

# Abutment array for the kit DRC: CELL beside itself and beside the kit's
# sg13g2_inv_1 and sg13g2_dfrbp_1, on both sides, in the three row
# orientations a placer makes: an R0 row, an MX row above it sharing the
# VDD rail (mirrored about y = 3.78) and an MX row below sharing the VSS
# rail (mirrored about y = 0). Cells are also mirrored left to right (MY: a
# placer may flip them, SYMMETRY X Y), so that every edge of CELL meets both
# edges of every neighbour. The MX rows hold the R0 row mirrored left to right, so
# that different cells face each other across the shared rails.
#
#   $PYTHON_EXE flow/abut.py CELL CELL.gds KIT.gds OUT.gds
#
# The top cell of OUT.gds is CELL_abut. Cells are placed edge to edge on
# their prBoundary (189/4), which must be 3.78 um tall. CELL may be a kit
# cell copied out of KIT.gds (flow/kit_cell.py): its copy is the one used.
import os
import sys
import klayout.db as db

ROW = 3.78
NEIGHBOURS = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]


def fail(msg):
    sys.stderr.write("abut.py: " + msg + "\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        fail("usage: abut.py CELL CELL.gds KIT.gds OUT.gds")
    name, cell_gds, kit_gds, out = sys.argv[1:]
    if not os.path.isfile(kit_gds):
        fail("nokit: no kit GDS at %s" % kit_gds)
    if not os.path.isfile(cell_gds):
        fail("%s: no such file" % cell_gds)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(cell_gds)
    if ly.cell(name) is None:
        fail("%s: no cell %s" % (cell_gds, name))
    # the kit library is merged in; a cell of the same name would clash,
    # unless CELL is that kit cell (the kit's own then stays out)
    for n in NEIGHBOURS:
        if n != name and ly.cell(n) is not None:
            fail("%s already holds %s" % (cell_gds, n))
    opt = db.LoadLayoutOptions()
    opt.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    ly.read(kit_gds, opt)
    boundary = ly.layer(189, 4)

    def width(n):
        c = ly.cell(n)
        if c is None:
            fail("%s: no cell %s" % (kit_gds, n))
        b = c.dbbox_per_layer(boundary)
        if b.empty():
            fail("%s has no prBoundary (189/4)" % n)
        if b.left != 0 or b.bottom != 0 or abs(b.top - ROW) > 1e-6:
            fail("%s prBoundary %s is not (0,0;w,%g)" % (n, b, ROW))
        return b.width()

    inv, dff = NEIGHBOURS
    # (cell, mirrored left to right). With C = CELL, C' = CELL mirrored: C C, C C'
    # and C' C put its right edge against its left, right against right and
    # left against left; "C N C' N' C" does the four pairings with N.
    row = [(name, False), (name, False), (name, True)]
    for n in (inv, dff):
        row += [(name, False), (n, False), (name, True), (n, True)]
    row += [(name, False)]
    top = ly.create_cell(name + "_abut")
    # (row mirrored about its own x axis, y offset): R0 at 0, MX above, MX below
    for mirror_x, y in [(False, 0.0), (True, 2 * ROW), (True, 0.0)]:
        cells = row if not mirror_x else [(n, not f) for n, f in reversed(row)]
        x = 0.0
        for n, flip in cells:
            w = width(n)
            # MY is rotation 180 plus the row's mirror (or its
            # absence); the offsets keep the boundary at [x, x + w]
            if flip:
                t = db.DCplxTrans(1, 180, not mirror_x, x + w, y)
            else:
                t = db.DCplxTrans(1, 0, mirror_x, x, y)
            top.insert(db.DCellInstArray(ly.cell(n).cell_index(), t))
            x += w
    # keep only the top's tree (the kit file holds every stdcell)
    keep = set(top.called_cells()) | {top.cell_index()}
    for ci in [c.cell_index() for c in ly.each_cell()]:
        if ci not in keep:
            ly.delete_cell(ci)
    ly.write(out)


main()

# Test <cell>.kit_xor: no cell of ours is a kit cell. Activ, GatPoly and
# Metal1 of the cell are XORed with those of every cell of the kit's
# sg13g2_stdcell.gds of the same width, as drawn (R0) and mirrored left to
# right within its boundary (MY); an empty XOR of the three layers
# (the cell equals that kit cell) fails.
# The report gives the nearest kit cell: every kit cell, whatever its
# width, R0 and MY, slid across the cell site by site (every position
# where the two boundaries share a site, bottoms aligned), and at each
# position the area of the whole XOR of the three layers (both cells
# entire, not clipped to the overlap: empty only for an identical cell).
#
#   $PYTHON_EXE tests/kit_xor.py CELL CELL.gds KIT.gds KIT.lef KIT.lyp
#
# KIT.lef (the kit's sg13g2_stdcell.lef) gives the site width (SITE CoreSite). Exit 0: no equal kit
# cell; 1: equal to one; 2: could not run.
import re
import sys
sys.dont_write_bytecode = True
import klayout.db as db
import kit_layers

CHECK = "kit_xor"
LAYERS = ["Activ", "GatPoly", "Metal1"]
SITE = "CoreSite"


def stop(msg):
    kit_layers.stop(CHECK, msg)


def load(path, what=""):
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        stop("%s%s: cannot read the layout: %s" % (what, path, e))
    return ly


def site_width(lef):
    try:
        with open(lef) as f:
            text = f.read()
    except OSError as e:
        stop("nokit: %s: cannot read the kit's LEF: %s" % (lef, e.strerror))
    m = re.search(r"^\s*SITE\s+%s\s*$(.*?)^\s*END\s+%s\b" % (SITE, SITE), text, re.M | re.S)
    size = m and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1))
    if not size:
        stop("%s: no SITE %s with a SIZE" % (lef, SITE))
    return float(size.group(1))


class Shapes:
    """A cell's three layers, merged, moved so that its boundary starts at 0 0."""

    def __init__(self, ly, cell, nums, boundary):
        bi = ly.find_layer(*boundary)
        bnd = db.Region() if bi is None else db.Region(cell.begin_shapes_rec(bi))
        self.ok = not bnd.is_empty()
        box = bnd.bbox()
        self.width, self.height = box.width(), box.height()
        self.layers = []
        for n in nums:
            li = ly.find_layer(*n)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
            self.layers.append(r.moved(-box.left, -box.bottom).merged())
        self.areas = [r.area() for r in self.layers]

    def mirrored(self):
        """MY within the boundary: x -> width - x"""
        m = Shapes.__new__(Shapes)
        m.ok, m.width, m.height, m.areas = self.ok, self.width, self.height, self.areas
        t = db.Trans(db.Trans.M90, db.Vector(self.width, 0))
        m.layers = [r.transformed(t).merged() for r in self.layers]
        return m

    def xor_areas(self, other, dx):
        """area of (self XOR other moved by dx) per layer, in dbu^2"""
        return [a + b - 2 * (ra & rb.moved(dx, 0)).area()
                for a, b, ra, rb in zip(self.areas, other.areas, self.layers, other.layers)]


def main():
    if len(sys.argv) != 6:
        stop("usage: $PYTHON_EXE tests/kit_xor.py CELL CELL.gds KIT.gds KIT.lef KIT.lyp")
    cell, gds, kit_gds, tech_lef, lyp = sys.argv[1:6]
    kit = kit_layers.read(lyp)
    nums = kit_layers.need(kit, lyp, *["%s.drawing" % n for n in LAYERS])
    (boundary,) = kit_layers.need(kit, lyp, "prBoundary.boundary")

    ly = load(gds)
    top = ly.cell(cell)
    if top is None:
        stop("%s: no cell %s" % (gds, cell))
    ours = Shapes(ly, top, nums, boundary)
    if not ours.ok:
        stop("%s: cell %s has no prBoundary" % (gds, cell))
    kly = load(kit_gds, "nokit: ")
    if abs(kly.dbu - ly.dbu) > 1e-12:
        stop("%s and %s have different database units" % (gds, kit_gds))
    dbu = ly.dbu
    site = int(round(site_width(tech_lef) / dbu))
    um2 = dbu * dbu

    kits = []
    for c in sorted(kly.each_cell(), key=lambda c: c.name):
        s = Shapes(kly, c, nums, boundary)
        if s.ok:
            kits.append((c.name, s))
    if not kits:
        stop("%s: no cell with a prBoundary" % kit_gds)
    print("%s: %s, %.3f x %.3f um, against %d cells of %s (%s)"
          % (CHECK, cell, ours.width * dbu, ours.height * dbu, len(kits), kit_gds,
             ", ".join("%s %d/%d" % (n, *d) for n, d in zip(LAYERS, nums))))

    def detail(areas):
        return ", ".join("%s %.4f" % (n, a * um2) for n, a in zip(LAYERS, areas))

    equal, same, found = [], [], []
    for name, k in kits:
        for orient, s in (("R0", k), ("MY", k.mirrored())):
            if k.width == ours.width:
                areas = s.xor_areas(ours, 0)
                same.append("  %s %s: XOR %.4f um2 (%s)" % (name, orient, sum(areas) * um2, detail(areas)))
                if sum(areas) == 0:
                    equal.append("%s (%s)" % (name, orient))
            # every site where the two boundaries overlap
            for j in range(-((k.width - 1) // site), (ours.width - 1) // site + 1):
                areas = ours.xor_areas(s, j * site)
                found.append((sum(areas), name, orient, j, areas))

    print("kit cells as wide as %s (%.3f um), R0 and MY:" % (cell, ours.width * dbu))
    print("\n".join(same) if same else "  none")
    found.sort(key=lambda f: f[:4])
    print("nearest kit cells, each slid site by site (%.3f um) across %s, R0 and MY, whole XOR of %s:"
          % (site * dbu, cell, ", ".join(LAYERS)))
    shown = set()
    for total, name, orient, j, areas in found:
        if name in shown:
            continue
        shown.add(name)
        print("  %-22s %s at x %+7.3f um: %8.4f um2 (%s)" % (name, orient, j * site * dbu, total * um2, detail(areas)))
        if len(shown) == 5:
            break
    total, name, orient, j, _ = found[0]
    print("nearest kit cell: %s (%s, x %+.3f um), mismatched area %.4f um2" % (name, orient, j * site * dbu, total * um2))
    if equal:
        print("FAIL %s: %s equals %s: the XOR of %s is empty" % (CHECK, cell, " and ".join(equal), ", ".join(LAYERS)))
        return 1
    print("%s: %s equals no kit cell of its width" % (CHECK, cell))
    return 0


if __name__ == "__main__":
    kit_layers.run(main, CHECK)

# Test <cell>.lef_layout: a cell's LEF macro against its layout.
#   - SIZE equals the prBoundary, ORIGIN is 0 0, FOREIGN is the cell at 0 0;
#   - the LEF pins are the pins of the CDL's .SUBCKT line, no other;
#   - every PORT shape of a pin lies on the layout's shapes of its layer
#     that belong to the net carrying the pin's label;
#   - OBS covers the rest: each metal's shapes not under a pin of that
#     metal lie under OBS of that metal.
# A net is the conductors joined through contacts and vias: Metal1 to
# TopMetal2 with their vias, Cont, GatPoly (resistor bodies cut) and the
# Activ beside the gates. A pin's label is a text of its name on a
# metal's text purpose (25: where the kit's sg13g2.map puts pin names).
#
#   $PYTHON_EXE tests/lef_layout.py CELL LIB.lef CELL.gds CELL.cdl KIT.lyp
#
# Exit 0: met; 1: not met (each fault on a line "FAIL lef_layout: ...");
# 2: could not run (a file unreadable, a LEF statement it does not know).
import re
import sys
sys.dont_write_bytecode = True
import klayout.db as db
import kit_layers

CHECK = "lef_layout"


def stop(msg):
    kit_layers.stop(CHECK, msg)


def tokens(path):
    """The LEF as (token, line) pairs, ';' a token of its own, comments dropped."""
    try:
        with open(path) as f:
            lines = f.read().split("\n")
    except OSError as e:
        stop("%s: cannot read the LEF: %s" % (path, e.strerror))
    out = []
    for n, l in enumerate(lines, 1):
        out += [(t, n) for t in l.split("#")[0].replace(";", " ; ").split()]
    return out


def read_macro(path, cell):
    """SIZE, ORIGIN, FOREIGN, pins {name: [(layer, coords, line)]} and obs
    [(layer, coords, line)] of MACRO CELL; None when the file has none."""
    toks = tokens(path)
    i = next((k + 1 for k in range(len(toks) - 1)
              if toks[k][0] == "MACRO" and toks[k + 1][0] == cell), None)
    if i is None:
        return None
    m = {"SIZE": None, "ORIGIN": ["0", "0"], "FOREIGN": None, "SIZE_line": 0, "pins": {}, "obs": []}

    def statement(i):
        """tokens up to the next ';' and the index after it"""
        j = i
        while j < len(toks) and toks[j][0] != ";":
            j += 1
        if j == len(toks):
            stop("%s:%d: statement not closed by ';'" % (path, toks[i][1]))
        return [t for t, _ in toks[i:j]], j + 1

    def geometry(i, into):
        """PORT or OBS body up to its END: LAYER, RECT, POLYGON"""
        layer = None
        while i < len(toks):
            t, line = toks[i]
            if t == "END":
                return i + 1
            words, i = statement(i)
            if t == "LAYER":
                layer = words[1]
            elif t in ("RECT", "POLYGON"):
                nums = [w for w in words[1:] if w != "MASK"]
                if words[1:2] == ["MASK"]:
                    nums = nums[1:]
                if layer is None or len(nums) % 2 or len(nums) < 4:
                    stop("%s:%d: %s without a LAYER or with odd coordinates" % (path, line, t))
                try:
                    into.append((layer, [float(v) for v in nums], line))
                except ValueError:
                    stop("%s:%d: %s: a coordinate is not a number" % (path, line, t))
            elif t != "CLASS":
                stop("%s:%d: %s in a PORT or OBS is not read by this check" % (path, line, t))
        stop("%s: PORT or OBS not closed by END" % path)

    i += 1
    while i < len(toks):
        t, line = toks[i]
        if t == "END":
            if i + 1 < len(toks) and toks[i + 1][0] == cell:
                return m
            stop("%s:%d: END without the macro's name" % (path, line))
        if t == "PIN":
            name, i = toks[i + 1][0], i + 2
            shapes = m["pins"].setdefault(name, [])
            while i < len(toks) and toks[i][0] != "END":
                if toks[i][0] == "PORT":
                    i = geometry(i + 1, shapes)
                else:
                    _, i = statement(i)
            if i + 1 >= len(toks) or toks[i + 1][0] != name:
                stop("%s:%d: PIN %s not closed by END %s" % (path, line, name, name))
            i += 2
        elif t == "OBS":
            i = geometry(i + 1, m["obs"])
        else:
            words, i = statement(i)
            if t in ("SIZE", "ORIGIN", "FOREIGN"):
                m[t] = words[1:]
            if t == "SIZE":
                m["SIZE_line"] = line
    stop("%s: MACRO %s not closed" % (path, cell))


def cdl_pins(path, cell):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        stop("%s: cannot read the CDL: %s" % (path, e.strerror))
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.SUBCKT\s+%s\b(.*)$" % re.escape(cell), text, re.M | re.I)
    if not m:
        stop("%s: no .SUBCKT %s" % (path, cell))
    return [p for p in m.group(1).split() if "=" not in p]


def main():
    if len(sys.argv) != 6:
        stop("usage: $PYTHON_EXE tests/lef_layout.py CELL LIB.lef CELL.gds CELL.cdl KIT.lyp")
    cell, lef, gds, cdl, lyp = sys.argv[1:6]
    kit = kit_layers.read(lyp)
    faults = []

    def fault(msg):
        faults.append(msg)
        print("FAIL %s: %s: %s" % (CHECK, cell, msg))

    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        stop("%s: cannot read the layout: %s" % (gds, e))
    top = ly.cell(cell)
    if top is None:
        stop("%s: no cell %s" % (gds, cell))
    dbu = ly.dbu
    pins = cdl_pins(cdl, cell)
    macro = read_macro(lef, cell)
    if macro is None:
        fault("%s has no MACRO %s" % (lef, cell))
        return 1

    def dbu_of(v, line):
        d = v / dbu
        if abs(d - round(d)) > 1e-6:
            fault("%s:%d: %g um is off the layout's %g um grid" % (lef, line, v, dbu))
        return int(round(d))

    def shape(coords, line):
        pts = [dbu_of(v, line) for v in coords]
        if len(pts) == 4:
            return db.Region(db.Box(*pts))
        return db.Region(db.Polygon([db.Point(pts[k], pts[k + 1]) for k in range(0, len(pts), 2)]))

    def fmt(r):
        return "%.3f %.3f %.3f %.3f" % (r.left * dbu, r.bottom * dbu, r.right * dbu, r.top * dbu)

    # --- SIZE, ORIGIN, FOREIGN against the prBoundary
    (bl,) = kit_layers.need(kit, lyp, "prBoundary.boundary")
    bi = ly.find_layer(*bl)
    bnd = db.Region() if bi is None else db.Region(top.begin_shapes_rec(bi)).merged()
    if bnd.count() != 1 or not bnd.is_box():
        fault("the layout's prBoundary is %d shape(s), not one box" % bnd.count())
    box = bnd.bbox()
    size = macro["SIZE"]
    if not size or len(size) != 3 or size[1] != "BY" or not all(re.match(r"^[-+.\d]+$", v) for v in size[::2]):
        fault("MACRO %s has no SIZE W BY H" % cell)
    else:
        w, h = (dbu_of(float(size[0]), macro["SIZE_line"]), dbu_of(float(size[2]), macro["SIZE_line"]))
        if db.Box(0, 0, w, h) != box:
            fault("SIZE %s BY %s is not the prBoundary %s (%.3f x %.3f um)"
                  % (size[0], size[2], fmt(box), box.width() * dbu, box.height() * dbu))
    if [float(v) for v in macro["ORIGIN"]] != [0.0, 0.0]:
        fault("ORIGIN %s, want 0 0" % " ".join(macro["ORIGIN"]))
    foreign = macro["FOREIGN"]
    if not foreign or foreign[0] != cell or [float(v) for v in foreign[1:3]] not in ([], [0.0, 0.0]):
        fault("FOREIGN %s, want FOREIGN %s 0 0" % (" ".join(foreign or ["missing"]), cell))

    # --- the layout's nets
    metals, vias = kit_layers.METALS, kit_layers.VIAS
    names = ["Activ.drawing", "GatPoly.drawing", "PolyRes.drawing", "RES.drawing", "Cont.drawing"] \
        + ["%s.drawing" % n for n in metals + vias] + ["%s.text" % n for n in metals]
    num = dict(zip(names, kit_layers.need(kit, lyp, *names)))
    index = {n: ly.layer(*num[n]) for n in names}   # an absent layer is made empty
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    reg = {n: l2n.make_layer(index[n], n) for n in names if not n.endswith(".text")}
    sd = reg["Activ.drawing"] - reg["GatPoly.drawing"]
    poly = reg["GatPoly.drawing"] - reg["PolyRes.drawing"] - reg["RES.drawing"]
    l2n.register(sd, "sd")
    l2n.register(poly, "poly")
    cond = {n: reg["%s.drawing" % n] for n in metals + vias}
    cont = reg["Cont.drawing"]
    for r in [sd, poly, cont] + list(cond.values()):
        l2n.connect(r)
    l2n.connect(cont, sd)
    l2n.connect(cont, poly)
    l2n.connect(cont, cond["Metal1"])
    for k, v in enumerate(vias):
        l2n.connect(cond[v], cond[metals[k]])
        l2n.connect(cond[v], cond[metals[k + 1]])
    labels = {}
    for n in metals:
        l2n.connect(cond[n], l2n.make_text_layer(index["%s.text" % n], "%s.text" % n))
        it = top.begin_shapes_rec(index["%s.text" % n])
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.setdefault(t.string, []).append((n, t.trans.disp))
            it.next()
    l2n.extract_netlist()
    all_nets = list(l2n.netlist().circuit_by_name(cell).each_net())
    flat = {n: db.Region(top.begin_shapes_rec(index["%s.drawing" % n])) for n in metals + vias}

    def net_metal(nets, layer):
        r = db.Region()
        for net in nets:
            r += l2n.shapes_of_net(net, cond[layer], True)
        return r.merged()

    def net_names(nets):
        return ", ".join(sorted(n.name or "an unlabelled net %s" % n.expanded_name() for n in nets))

    # --- pins: the CDL's, each on the net of its label
    lef_pins = macro["pins"]
    for p in pins:
        if p not in lef_pins:
            fault("pin %s of the CDL has no LEF PIN" % p)
    for p in lef_pins:
        if p not in pins:
            fault("LEF PIN %s is not a pin of the CDL's .SUBCKT %s" % (p, cell))
    pin_cover = {n: db.Region() for n in metals}
    for p in sorted(lef_pins):
        if not lef_pins[p]:
            fault("pin %s has no PORT shape" % p)
            continue
        nets = []
        for layer, at in labels.get(p, []):
            net = l2n.probe_net(cond[layer], at)
            if net is None:
                fault("pin %s: its label on %s at (%.3f, %.3f) is not on %s" % (p, layer, at.x * dbu, at.y * dbu, layer))
            elif net not in nets:
                nets.append(net)
        if p in pins and not labels.get(p):
            fault("pin %s: the layout has no label %s on a metal's text purpose" % (p, p))
        for layer, coords, line in lef_pins[p]:
            r = shape(coords, line)
            if layer not in cond:
                fault("%s:%d: pin %s on %s, not a metal or via of the kit" % (lef, line, p, layer))
                continue
            if layer in pin_cover:
                pin_cover[layer] += r
            if not nets:
                continue
            off = r - net_metal(nets, layer)
            if off.is_empty():
                continue
            what = "%s:%d: pin %s: %s %s %s is not all on the %s of its net (%s):" % (
                lef, line, p, layer, "RECT" if len(coords) == 4 else "POLYGON within",
                fmt(r.bbox()), layer, net_names(nets))
            others = [n for n in all_nets if n not in nets and not (off & net_metal([n], layer)).is_empty()]
            bare = off - flat[layer]
            found = []
            if others:
                found.append("on the %s of another net (%s)" % (layer, net_names(others)))
            if not bare.is_empty():
                found.append("%.6f um2 off the metal at %s" % (bare.area() * dbu * dbu, fmt(bare.bbox())))
            fault(what + " " + "; ".join(found))

    # --- OBS covers every metal shape that no pin of that metal covers
    obs = {n: db.Region() for n in metals}
    for layer, coords, line in macro["obs"]:
        if layer in obs:
            obs[layer] += shape(coords, line)
    for n in metals:
        bare = flat[n] - pin_cover[n] - obs[n]
        if not bare.is_empty():
            fault("%s: %.6f um2 of the layout's %s under neither a %s pin nor %s OBS, within %s"
                  % (lef, bare.area() * dbu * dbu, n, n, n, fmt(bare.merged().bbox())))

    used = [n for n in metals if not flat[n].is_empty()]
    print("%s: %s against %s: SIZE %.3f x %.3f, %d pins (%s), metals %s"
          % (CHECK, cell, lef, box.width() * dbu, box.height() * dbu, len(lef_pins), " ".join(sorted(lef_pins)), " ".join(used)))
    if faults:
        print("%s: %d fault(s) in %s" % (CHECK, len(faults), cell))
        return 1
    print("%s: %s met: pins on their labelled nets, OBS covers the rest, SIZE is the prBoundary" % (CHECK, cell))
    return 0


if __name__ == "__main__":
    kit_layers.run(main, CHECK)

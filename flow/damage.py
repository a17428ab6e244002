# A damaged copy of a cell's GDS, which the project's checks must reject.
#
#   $PYTHON_EXE flow/damage.py CELL CELL.gds OUTDIR DRCDIR KIND [ARGS]
#
# KIND and ARGS:
#   control        no damage: the copy as this script writes every copy
#   space RULE     one edge moved so that the smallest space of RULE's layer
#                  above RULE's minimum becomes 0.01 um under it
#   at_rule RULE.. the same edges of every RULE moved to exactly the minimum
#   contact        the only Cont joining two layers of a net removed
#   swap P Q       the labels of pins P and Q exchanged
#   cut            a wire of an unlabelled net cut so that the part holding
#                  its gates keeps only its pull-up or only its pull-down
# Writes OUTDIR/CELL.gds and OUTDIR/change.txt (what was changed: layer,
# coordinates in um). DRCDIR is the kit's KLayout DRC folder: the layer
# numbers, the rules and their values are read from its rule decks.
# Every choice is the first, in a fixed order, that meets its conditions.
import glob
import json
import os
import re
import sys
import klayout.db as db

UNDER = 0.01      # um under the minimum
SEARCH = 1.0      # um above the minimum: the spaces considered
ALONG = 0.05      # um between the stretches of an edge tried
# Of a moved edge, the strip it sweeps must keep, from every shape of
# these layers, the largest of these kit rules (or lie wholly inside the
# layer, as a pMOS diffusion inside pSD and NWell): what "touches nothing
# else" means. A Metal1 edge meets only Metal1 (a wider Metal1 encloses
# its Cont and Via1 better); Metal1's wide-line space M1.e is avoided
# by its own test.
NEIGHBOURS = {
    "activ_drw": {"gatpoly_drw": ["Gat.d"], "cont_on_gatpoly": ["Cnt.e"],
                  "psd_drw": ["pSD.c", "pSD.d"],
                  "nwell_drw": ["NW.c", "NW.c1", "NW.d", "NW.d1", "NW.e", "NW.e1"],
                  "thickgateox_drw": ["TGO.a", "TGO.b"]},
    "gatpoly_drw": {"activ_drw": ["Gat.d"], "cont_on_activ": ["Cnt.f"]},
    "metal1_drw": {},
}
WIDE = {"metal1_drw": ("M1.e_w", "M1.e_cr")}
# conductors from the diffusion up, vias between metals (kit names)
STACK = ("cont_drw metal1_drw via1_drw metal2_drw via2_drw metal3_drw via3_drw metal4_drw "
         "via4_drw metal5_drw topvia1_drw topmetal1_drw topvia2_drw topmetal2_drw").split()


def fail(msg):
    sys.stderr.write("damage.py: %s\n" % msg)
    sys.exit(1)


def slurp(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        fail("nokit: %s: %s" % (path, e.strerror))


class Deck:
    """Layers, rules and rule values of the kit's KLayout DRC deck."""

    def __init__(self, drcdir):
        decks = os.path.join(drcdir, "rule_decks")
        text = slurp(os.path.join(decks, "layers_def.drc"))
        self.layers = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in re.finditer(
            r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M)}
        self.texts = sorted(n for n in self.layers if n.endswith("_text"))
        # the deck merges its default values over the technology's
        self.values = {}
        tech = os.path.join(drcdir, "..", "..", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")
        for path in (tech, os.path.join(decks, "sg13g2_tech_default.json")):
            if os.path.isfile(path):
                self.values.update(json.loads(slurp(path)).get("drc_rules", {}))
        # every rule written RULE_L = LAYER.space|width(VALUE.um, ...) and
        # RULE_L.output('RULE', ...), VALUE = drc_rules['KEY']: in deck order
        self.rules = []
        for f in sorted(glob.glob(os.path.join(decks, "*", "*.drc"))):
            text = slurp(f)
            for d in re.finditer(r"^\s*(\w+)\s*=\s*(\w+)\.(space|width)\((\w+)\.um", text, re.M):
                m = re.search(r"^\s*%s\.output\('([^']+)'" % d.group(1), text, re.M)
                v = re.search(r"^\s*%s\s*=\s*drc_rules\['(\w+)'\]" % d.group(4), text, re.M)
                if m and v and v.group(1) in self.values and d.group(2) in self.layers:
                    self.rules.append((m.group(1), d.group(3), d.group(2), self.values[v.group(1)]))

    def value(self, rule):
        key = rule.replace(".", "_")
        if key not in self.values:
            fail("the kit's DRC rules have no value %s" % key)
        return self.values[key]

    def space_rule(self, rule):
        """(layer, minimum um) of a space rule."""
        for r, kind, layer, v in self.rules:
            if r == rule and kind == "space":
                return layer, v
        fail("no space rule %s (LAYER.space(VALUE.um)) in the kit's DRC deck" % rule)

    def of_layer(self, kind, layer):
        """(rule, minimum um) of the first space or width rule of LAYER."""
        for r, k, l, v in self.rules:
            if k == kind and l == layer:
                return r, v
        fail("no %s rule of %s in the kit's DRC deck" % (kind, layer))


class Cell:
    """The flat top cell of a GDS and its layers by kit name."""

    def __init__(self, name, gds, deck):
        if not os.path.isfile(gds):
            fail("%s: no such file" % gds)
        self.ly = db.Layout()
        self.ly.read(gds)
        self.top = self.ly.cell(name)
        if self.top is None:
            fail("%s: no cell %s" % (gds, name))
        if self.top.child_cells():
            fail("%s: %s has subcells; damages are made on a flat cell" % (gds, name))
        self.deck = deck
        self.gds = gds
        self.dbu = self.ly.dbu

    def index(self, layer):
        return self.ly.layer(*self.deck.layers[layer])

    def region(self, layer):
        if layer in ("cont_on_gatpoly", "cont_on_activ"):
            return self.region("cont_drw") & self.region(layer[len("cont_on_"):] + "_drw")
        return db.Region(self.top.shapes(self.index(layer))).merged()

    def replace(self, layer, region):
        shapes = self.top.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region)

    def um(self, v):
        return "%.3f" % (v * self.dbu)

    def xy(self, p):
        return "(%s, %s)" % (self.um(p.x), self.um(p.y))

    def write(self, path):
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        opt.gds2_write_timestamps = False
        self.ly.write(path, opt)


# --- connectivity: the kit LVS deck's derivations, MOS devices and wires
def extract(cell):
    ly, top = cell.ly, cell.top
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for n in ["activ_drw", "gatpoly_drw", "psd_drw", "nwell_drw"] + STACK:
        lay[n] = l2n.make_polygon_layer(cell.index(n), n)
    texts = [l2n.make_text_layer(cell.index(t), t) for t in cell.deck.texts
             if t[:-5] + "_drw" in STACK]
    activ, poly = lay["activ_drw"], lay["gatpoly_drw"]
    pactiv = activ & lay["psd_drw"]
    nactiv = activ - lay["psd_drw"]
    tgate = poly & activ
    ngate, pgate = nactiv & tgate, pactiv & tgate
    nsd = (nactiv - lay["nwell_drw"]).interacting(ngate) - ngate
    psd = (pactiv & lay["nwell_drw"]).interacting(pgate) - pgate
    taps = (activ - poly) - nsd - psd
    for r, n in ((ngate, "ngate"), (pgate, "pgate"), (nsd, "nsd_fet"), (psd, "psd_fet"), (taps, "tap")):
        l2n.register(r, n)
        lay[n] = r
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"), {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pmos"), {"SD": psd, "G": pgate, "P": poly})
    conductors = [poly, nsd, psd, taps] + [lay[n] for n in STACK]
    for r in conductors:
        l2n.connect(r)
    for r in (poly, nsd, psd, taps):
        l2n.connect(r, lay["cont_drw"])
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(lay[a], lay[b])
    for t in texts:
        l2n.connect(lay[l2n.layer_name(t)[:-5] + "_drw"], t)
    l2n.extract_netlist()
    return l2n, lay


def circuit(l2n, cell):
    return l2n.netlist().circuit_by_name(cell.top.name)


def terminals(net):
    """Device terminals of a net: {(class, location, terminal)}."""
    out = set()
    for t in net.each_terminal():
        d = t.device()
        out.add((d.device_class().name, str(d.trans), t.terminal_def().name))
    return out


# --- 1. spacing
def facing_edge(polygon, part):
    """The edge of POLYGON on which the edge PART lies."""
    for e in polygon.each_edge():
        if e.contains(part.p1) and e.contains(part.p2) and (e.dx() == 0) == (part.dx() == 0):
            return e
    return None


def owner(region, edge):
    for p in region.each():
        e = facing_edge(p, edge)
        if e is not None:
            return p, e
    return None, None


def sweep(edge, toward, dist):
    """The box an axis-parallel EDGE sweeps moved DIST toward point TOWARD."""
    if edge.dx() == 0:
        x, s = edge.p1.x, (1 if toward.x > edge.p1.x else -1)
        return db.Box(x, min(edge.p1.y, edge.p2.y), x + s * dist, max(edge.p1.y, edge.p2.y))
    y, s = edge.p1.y, (1 if toward.y > edge.p1.y else -1)
    return db.Box(min(edge.p1.x, edge.p2.x), y, max(edge.p1.x, edge.p2.x), y + s * dist)


def run_length(a, b):
    if a.dx() == 0:
        lo, hi = sorted((a.p1.y, a.p2.y)), sorted((b.p1.y, b.p2.y))
    else:
        lo, hi = sorted((a.p1.x, a.p2.x)), sorted((b.p1.x, b.p2.x))
    return min(lo[1], hi[1]) - max(lo[0], hi[0])


def stretches(full, part, length, step):
    """FULL, then PART (the stretch of it facing the other shape), then
    stretches of PART LENGTH long, STEP apart: the edges tried in turn."""
    out = [full, part]
    vertical = part.dx() == 0
    lo_, hi_ = sorted((part.p1.y, part.p2.y) if vertical else (part.p1.x, part.p2.x))
    starts = list(range(lo_, hi_ - length, step)) + [hi_ - length]
    for a in starts if hi_ - lo_ > length else []:
        out.append(db.Edge(part.p1.x, a, part.p1.x, a + length) if vertical
                   else db.Edge(a, part.p1.y, a + length, part.p1.y))
    return out


def space_choice(cell, rule):
    """The edge moved for RULE: a dict, or fail."""
    deck = cell.deck
    layer, minimum = deck.space_rule(rule)
    dbu = cell.dbu
    lo, under = round(minimum / dbu), round((minimum - UNDER) / dbu)
    width = round(deck.of_layer("width", layer)[1] / dbu)
    r = cell.region(layer)
    pairs = [ep for ep in r.isolated_check(lo + round(SEARCH / dbu), False, db.Metrics.Projection).each()
             if ep.distance() > lo and ep.first.dx() * ep.first.dy() == 0]
    pairs.sort(key=lambda ep: (ep.distance(), str(ep.normalized())))
    halos = {n: max(deck.value(x) for x in rules) for n, rules in NEIGHBOURS[layer].items()}
    others = {n: cell.region(n) for n in halos}
    why = {}
    for ep in pairs:
        for mover, fixed in ((ep.first, ep.second), (ep.second, ep.first)):
            poly, edge = owner(r, mover)
            partner, pedge = owner(r, fixed)
            if poly is None or partner is None or poly == partner:
                continue
            d = ep.distance()
            for e in stretches(edge, mover, width, round(ALONG / dbu)):
                b = blocked(cell, r, layer, poly, partner, e, pedge, fixed.p1, d, lo, under, halos, others)
                if b is None:
                    return {"rule": rule, "layer": layer, "minimum": minimum, "edge": e, "full": edge,
                            "toward": fixed.p1, "space": d, "lo": lo, "under": under, "poly": poly,
                            "partner": partner}
                why[b] = why.get(b, 0) + 1
    fail("%s: no pair of %s shapes %s..%s um apart whose edge can move alone (edges tried, by what stops them: %s)"
         % (rule, layer, minimum, minimum + SEARCH, ", ".join("%s %d" % kv for kv in sorted(why.items()))))


def moved(r, poly, edge, toward, dist):
    return (r - db.Region(poly)) + (db.Region(poly) + db.Region(sweep(edge, toward, dist))).merged()


def blocked(cell, r, layer, poly, partner, edge, pedge, toward, d, lo, under, halos, others):
    """Why moving EDGE of POLY toward PARTNER is not clean, or None."""
    # the same layer: no space under the minimum at it, and under it
    # only the pair's
    at = moved(r, poly, edge, toward, d - lo).merged()
    if not at.space_check(lo).is_empty():
        return "another space under the minimum at the minimum"
    below = moved(r, poly, edge, toward, d - under).merged()
    grown = db.Region(poly) + db.Region(sweep(edge, toward, d - under))
    bad = below.space_check(lo)
    if bad.is_empty():
        return "no space under the minimum"
    for ep in bad.each():
        ends = [db.Region(db.Box(e.bbox()).enlarged(1)) for e in (ep.first, ep.second)]
        if not (((ends[0] & grown).count() and (ends[1] & db.Region(partner)).count()) or
                ((ends[1] & grown).count() and (ends[0] & db.Region(partner)).count())):
            return "a space under the minimum to a third shape"
        if ep.distance() < under:
            return "a space below the intended one"
    # other layers: the swept strip keeps their rules' distance
    strip = db.Region(sweep(edge, toward, d - under))
    for n, h in sorted(halos.items()):
        zone = strip.sized(round(h / cell.dbu))
        if not (zone & others[n]).is_empty() and not (zone - others[n]).is_empty():
            return "near %s" % n
    if layer in WIDE:
        w, cr = (round(cell.deck.value(x) / cell.dbu) for x in WIDE[layer])
        wide = any(not db.Region(p).sized(-(w // 2)).is_empty() for p in (poly, partner)) \
            or not grown.sized(-(w // 2)).is_empty()
        if wide and run_length(edge, pedge) > cr:
            return "a wide line with a long parallel run"
    return None


def space_edit(cell, c, dist):
    r = cell.region(c["layer"])
    cell.replace(c["layer"], moved(r, c["poly"], c["edge"], c["toward"], dist).merged())
    e = c["edge"]
    axis = "x" if e.dx() == 0 else "y"
    along = lambda e: ("%s..%s" % tuple(cell.um(v) for v in sorted((e.p1.y, e.p2.y) if axis == "x"
                                                                    else (e.p1.x, e.p2.x))))
    where = "%s=%s, %s %s" % (axis, cell.um(getattr(e.p1, axis)), "y" if axis == "x" else "x", along(e))
    if e != c["full"]:
        where += " (of the edge %s)" % along(c["full"])
    sign = "+" if getattr(c["toward"], axis) > getattr(e.p1, axis) else "-"
    return ("%s %d/%d: edge %s moved %s%s um in %s, toward the shape at %s: space %s -> %s um (%s minimum %.3f um)"
            % (c["layer"], *cell.deck.layers[c["layer"]], where, sign, cell.um(dist), axis,
               cell.xy(c["partner"].bbox().center()), cell.um(c["space"]), cell.um(c["space"] - dist),
               c["rule"], c["minimum"]))


# --- 2. the only contact of a node
def contact_edit(cell):
    conts = cell.region("cont_drw")
    poly = cell.region("gatpoly_drw")
    shapes = cell.top.shapes(cell.index("cont_drw"))
    # gate contacts first, then the others, each from the bottom left
    on_poly = lambda p: not (db.Region(p) & poly).is_empty()
    for p in sorted(conts.each(), key=lambda p: (not on_poly(p), p.bbox().bottom, p.bbox().left)):
        b = p.bbox()
        hits = [s for s in shapes.each() if s.bbox() == b]
        if len(hits) != 1:
            continue
        saved = hits[0].polygon
        shapes.erase(hits[0])
        l2n, lay = extract(cell)
        centre = db.DPoint(b.center().x * cell.dbu, b.center().y * cell.dbu)
        lower = ["gatpoly_drw"] if on_poly(p) else ["nsd_fet", "psd_fet", "tap"]
        above = l2n.probe_net(lay["metal1_drw"], centre)
        below = [n for n in (l2n.probe_net(lay[x], centre) for x in lower) if n is not None]
        if above is not None and below and above.cluster_id != below[0].cluster_id:
            name = above.name or below[0].name or "an unlabelled net"
            return ("cont_drw %d/%d: the Cont %s..%s removed, the only one joining %s and metal1_drw of %s"
                    % (*cell.deck.layers["cont_drw"], cell.xy(b.p1), cell.xy(b.p2),
                       "gatpoly_drw" if on_poly(p) else "the diffusion", name))
        shapes.insert(saved)
    fail("no Cont is the only one joining its two layers")


# --- 3. two pins swapped
def swap_edit(cell, p, q):
    seen = {p: [], q: []}
    for t in cell.deck.texts:
        for s in cell.top.shapes(cell.index(t)).each():
            if s.is_text() and s.text_string in seen:
                seen[s.text_string].append((t, s))
    for n in (p, q):
        if not seen[n]:
            fail("%s: %s has no label %s" % (cell.gds, cell.top.name, n))
    lines = []
    for a, b in ((p, q), (q, p)):
        for t, s in seen[a]:
            lines.append("%s %d/%d: label %s at %s now reads %s" % (
                t, *cell.deck.layers[t], a, cell.xy(s.text.trans.disp), b))
    for a, b in ((p, q), (q, p)):
        for t, s in seen[a]:
            s.text_string = b
    return "\n".join(lines)


# --- 4. an inner node cut
def split_ok(before, after_nets):
    """The net's terminals BEFORE fall into AFTER_NETS (sets): all gates in
    one part, which has diffusion of one type only; the net had both."""
    kinds = lambda ts: {c for c, _, t in ts if t != "G"}
    if kinds(before) != {"nmos", "pmos"} or len(after_nets) < 2:
        return None
    gated = [ts for ts in after_nets if any(t == "G" for _, _, t in ts)]
    if len(gated) != 1 or len(kinds(gated[0])) != 1:
        return None
    return gated[0]


def cut_edit(cell):
    base, lay = extract(cell)
    top = circuit(base, cell)
    vias_of = {}
    for i, m in enumerate(STACK):
        if m.startswith(("metal", "topmetal")):
            vias_of[m] = [v for v in (STACK[i - 1], STACK[i + 1] if i + 1 < len(STACK) else None) if v]
    for metal in [m for m in STACK if m in vias_of]:
        if cell.region(metal).is_empty():
            continue
        width = round(cell.deck.of_layer("space", metal)[1] / cell.dbu)
        whole = cell.region(metal)
        vias = db.Region()
        for v in vias_of[metal]:
            vias += cell.region(v)
        wires = []
        for net in top.each_net():
            ts = terminals(net)
            if net.name or not any(t == "G" for _, _, t in ts):
                continue
            for p in base.shapes_of_net(net, lay[metal], True).merged().each():
                wires.append((p.bbox().bottom, p.bbox().left, p, ts))
        for _, _, poly, ts in sorted(wires, key=lambda x: x[:2]):
            for slot in slots(poly, vias, width):
                cell.replace(metal, whole - (db.Region(slot) & db.Region(poly)))
                l2n, _ = extract(cell)
                parts = [terminals(n) & ts for n in circuit(l2n, cell).each_net()]
                parts = [x for x in parts if x]
                gated = split_ok(ts, parts)
                if gated is not None:
                    return cut_text(cell, metal, poly, slot, ts, gated)
                cell.replace(metal, whole)
    fail("no wire of an unlabelled net whose cut leaves its gates with only a pull-up or only a pull-down")


MOS = {"nmos": "nMOS diffusion", "pmos": "pMOS diffusion"}


def cut_text(cell, metal, poly, slot, ts, gated):
    count = lambda ts, cls: len({loc for c, loc, t in ts if c == cls and t != "G"})
    kept = "nmos" if count(gated, "nmos") else "pmos"
    lost = "pmos" if kept == "nmos" else "nmos"
    gap = slot & poly.bbox()
    across = ("x %s..%s" % (cell.um(gap.left), cell.um(gap.right)) if gap.width() < gap.height()
              else "y %s..%s" % (cell.um(gap.bottom), cell.um(gap.top)))
    return ("%s %d/%d: the wire %s..%s of an unlabelled net cut by a gap at %s: the part holding its %d gates"
            " keeps its %s (%d %s) and loses its %s (%d %s)" % (
                metal, *cell.deck.layers[metal], cell.xy(poly.bbox().p1), cell.xy(poly.bbox().p2), across,
                sum(1 for _, _, t in gated if t == "G"),
                "pull-down" if kept == "nmos" else "pull-up", count(gated, kept), MOS[kept],
                "pull-down" if lost == "nmos" else "pull-up", count(ts, lost), MOS[lost]))


def slots(poly, vias, width):
    """Gaps WIDTH wide across POLY between the vias on it, on the 5 nm grid:
    vertical gaps left to right, then horizontal ones bottom to top."""
    on = [v.bbox() for v in (vias & db.Region(poly)).each()]
    b = poly.bbox().enlarged(1)
    out = []
    for lo_, hi_, make in ((lambda v: v.left, lambda v: v.right, lambda a: db.Box(a, b.bottom, a + width, b.top)),
                           (lambda v: v.bottom, lambda v: v.top, lambda a: db.Box(b.left, a, b.right, a + width))):
        spans = sorted((lo_(v), hi_(v)) for v in on)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            if start - end >= width:
                a = (end + start - width) // 2 // 5 * 5
                if a < end:
                    a += 5
                if a + width <= start:
                    out.append(make(a))
    return out


def main():
    if len(sys.argv) < 6:
        fail("usage: damage.py CELL CELL.gds OUTDIR DRCDIR KIND [ARGS]")
    name, gds, outdir, drcdir, kind = sys.argv[1:6]
    args = sys.argv[6:]
    deck = Deck(drcdir)
    cell = Cell(name, gds, deck)
    if kind == "control" and not args:
        change = "none: the GDS as flow/damage.py writes every copy"
    elif kind == "space" and len(args) == 1:
        c = space_choice(cell, args[0])
        change = space_edit(cell, c, c["space"] - c["under"])
    elif kind == "at_rule" and args:
        chosen = [space_choice(cell, r) for r in args]
        change = "\n".join(space_edit(cell, c, c["space"] - c["lo"]) for c in chosen)
    elif kind == "contact" and not args:
        change = contact_edit(cell)
    elif kind == "swap" and len(args) == 2:
        change = swap_edit(cell, *args)
    elif kind == "cut" and not args:
        change = cut_edit(cell)
    else:
        fail("unknown damage '%s' with %d arguments (control, space RULE, at_rule RULE..., "
             "contact, swap P Q, cut)" % (kind, len(args)))
    os.makedirs(outdir, exist_ok=True)
    cell.write(os.path.join(outdir, name + ".gds"))
    with open(os.path.join(outdir, "change.txt"), "w") as f:
        f.write(change + "\n")


if __name__ == "__main__":
    main()

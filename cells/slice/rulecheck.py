# cells/slice/rulecheck.py -- the slice's own layout rule check (guard ring,
# dummies), on the GDS. Simulation cannot see these; this check must.
#
#   $PYTHON_EXE cells/slice/rulecheck.py build/gds/slice.gds [topcell]
#
# The matched pair = every nmos gate with L > 0.2 um (current sources,
# cascodes, cascode-bias diode; the switches and latches are minimum length).
#  1. guard ring: a ptap (Activ & pSD, outside NWell) polygon and a Metal1
#     polygon, each with a hole that holds every pair gate: a closed,
#     contacted substrate ring around the pair. A gap or a missing ring fails.
#  2. dummies: the pair gates form rows (same y, W and L); the first and the
#     last device of every row must be a dummy: gate and both source/drain
#     sides connected (through contacts and metal) to the guard ring's net.
# Exit 0 and "RULECHECK PASS" when both hold, else exit 1 with
# "RULECHECK FAIL <rule>: <why>" lines.
import sys
import klayout.db as db

L_PAIR = 0.2  # um


def main(gds, top=None):
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        return ["no top cell '%s' in %s" % (top, gds)]
    dbu = ly.dbu
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def lay(n):
        return l2n.make_layer(ly.layer(n, 0), "l%d" % n)

    activ, poly, cont, pdiff_sd = lay(1), lay(5), lay(6), lay(14)
    m1, v1, m2, v2, m3, nwell = lay(8), lay(19), lay(10), lay(29), lay(30), lay(31)
    sd = activ - poly
    l2n.register(sd, "sd")
    for a, b in ((sd, cont), (poly, cont), (cont, m1), (m1, v1), (v1, m2), (m2, v2), (v2, m3)):
        l2n.connect(a, b)
    for a in (sd, poly, cont, m1, v1, m2, v2, m3):
        l2n.connect(a)
    l2n.extract_netlist()

    fails = []
    gates = ((activ & poly) - nwell).merged()
    pair = [p.bbox() for p in gates.each_merged() if p.bbox().width() * dbu > L_PAIR]
    if not pair:
        return ["ring: no pair devices (gates with L > %.2f um) found" % L_PAIR]

    def ring_of(region):
        for poly_ in region.each_merged():
            for h in range(poly_.holes()):
                hole = db.Polygon(list(poly_.each_point_hole(h)))
                if all(hole.inside(b.center()) for b in pair):
                    return poly_
        return None

    ptap = ((activ & pdiff_sd) - nwell).merged()
    ring = ring_of(ptap)
    ring_m1 = ring_of(m1.merged())
    if ring is None:
        fails.append("ring: no closed ptap guard ring around the %d pair devices" % len(pair))
    if ring_m1 is None:
        fails.append("ring: no closed metal1 ring (contacted guard ring) around the pair devices")
    if ring is None:
        fails.append("dummy: not checked (no guard ring net to compare with)")
        return fails

    # a point on the ring's diffusion, to name the ring's net
    e = next(ring.each_edge())
    rp = db.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
    pt = None
    for q in (db.Point(rp.x, rp.y + 2), db.Point(rp.x, rp.y - 2), db.Point(rp.x + 2, rp.y), db.Point(rp.x - 2, rp.y)):
        if db.Region(ring).interacting(db.Region(db.Box(q, q).enlarged(1))).count():
            pt = q
            break
    ring_net = l2n.probe_net(sd, db.DPoint(pt.x * dbu, pt.y * dbu)) if pt else None
    if ring_net is None:
        return fails + ["dummy: guard ring has no net"]

    rows = {}
    for b in pair:
        rows.setdefault((b.center().y, b.width(), b.height()), []).append(b)
    off = 0.06 / dbu
    for key, bs in sorted(rows.items()):
        bs.sort(key=lambda b: b.left)
        where = "row at y=%.2f um (L=%.2f W=%.2f um, %d devices)" % (key[0] * dbu, key[1] * dbu, key[2] * dbu, len(bs))
        if len(bs) < 3:
            fails.append("dummy: %s has fewer than 3 devices" % where)
            continue
        for end, b in (("left", bs[0]), ("right", bs[-1])):
            y = b.center().y * dbu
            probes = {"gate": (poly, b.center().x * dbu),
                      "left side": (sd, (b.left - off) * dbu),
                      "right side": (sd, (b.right + off) * dbu)}
            bad = []
            for what, (layer, x) in probes.items():
                n = l2n.probe_net(layer, db.DPoint(x, y))
                if n is None or n.cluster_id != ring_net.cluster_id:
                    bad.append(what)
            if bad:
                fails.append("dummy: %s end of %s is not a dummy (%s not tied to the guard ring net)"
                             % (end, where, ", ".join(bad)))
    return fails


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: rulecheck.py GDS [TOPCELL]")
        sys.exit(2)
    f = main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    for x in f:
        print("RULECHECK FAIL " + x)
    if f:
        sys.exit(1)
    print("RULECHECK PASS (guard ring closed and contacted around the pair; dummies at both ends of every pair row)")

# tools/gds_xor.py -- geometric XOR of two GDS files (KLayout Python, headless):
# every layer of the top cell, flattened, shapes XOR shapes, and the text labels
# (string and position). Exit 0 when both are identical, 1 otherwise.
#   $PYTHON_EXE tools/gds_xor.py a.gds b.gds topcell ?topcell_of_b?
# Used to show that a generator change leaves a layout unchanged (issue 13: the
# mux-1 blocks and the default bitcell are the same before and after the mux work).
import sys
import klayout.db as db

def texts(lay, cell):
    out = []
    for li in lay.layer_indexes():
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                info = lay.get_info(li)
                out.append((info.layer, info.datatype, t.string, t.x, t.y))
            it.next()
    return sorted(out)

def main(a, b, top, topb=None):
    la = db.Layout(); la.read(a)
    lb = db.Layout(); lb.read(b)
    ca, cb = la.cell(top), lb.cell(topb or top)
    if ca is None or cb is None:
        print("gds_xor: no cell %s in %s" % (top, a if ca is None else b))
        return 1
    keys = set()
    for lay in (la, lb):
        for li in lay.layer_indexes():
            keys.add((lay.get_info(li).layer, lay.get_info(li).datatype))
    bad = 0
    for (l, d) in sorted(keys):
        ia, ib = la.find_layer(l, d), lb.find_layer(l, d)
        ra = db.Region(ca.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(cb.begin_shapes_rec(ib)) if ib is not None else db.Region()
        x = ra ^ rb
        if x.count():
            bad += x.count()
            print("layer %d/%d: %d XOR shapes, %.4f um2" % (l, d, x.count(), x.area() * la.dbu ** 2))
    ta, tb = texts(la, ca), texts(lb, cb)
    if ta != tb:
        bad += 1
        print("labels differ: %d against %d" % (len(ta), len(tb)))
    print("gds_xor %s: %d layers, %d labels, %s" % (top, len(keys), len(ta), "identical" if not bad else "DIFFERENT"))
    return 1 if bad else 0

if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        print("usage: gds_xor.py a.gds b.gds topcell ?topcell_of_b?")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))

"""tests/cases/rf/merge_names.py -- the cells of several register-file variants merged into
one layout by cell name keep what each variant drew: no two different cells share a name.

  $PYTHON_EXE tests/cases/rf/merge_names.py -out MERGED.gds A.gds B.gds ... [-spice a.spice b.spice ...] ...

A layout that holds two macros (a tile's GDS merge, a library of several variants) keeps
one cell per name: a variant whose cell differs from another variant's cell of the same
name would silently be built with the other's. Every GDS is read on its own, and each cell
gets a content key: per layer (number/datatype) its own shapes merged into polygons, its
texts (layer, string, position) and its child instances (child name, transformation,
array), hashed (SHA-1). The files are then read into one layout (KLayout's default: a cell
of a name already there takes the new file's shapes and instances in, as a GDS merge by
name does) and written to MERGED.gds; the check fails when a cell of the merged layout
differs from that cell in any file that holds it (two files with different cells of one
name: the merged cell is the union, which differs from at least one), or when the files'
database units differ. -spice: a group of netlists of one kind (schematic, or extracted)
whose subcircuits must be named apart in the same way (a subcircuit defined in two files
of the group must have the same pins and the same cards, in any order, instance names
left out); each -spice starts a group. Cells or subcircuits of one name and one content in several files pass and are
listed (they are truly the same cell).
Exit 0: no collision; 1: a collision (the first cell and the files it differs in named on
a line "merge_names: FAIL ..."); 2: a file could not be read or the arguments are wrong
(also a failure of the check).
"""
import hashlib
import os
import re
import sys

import klayout.db as db


def cell_key(ly, cell):
    """SHA-1 of the cell's own content (shapes merged per layer, texts, instances)"""
    h = hashlib.sha1()
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
        info = ly.get_info(li)
        shapes = cell.shapes(li)
        if shapes.is_empty():
            continue
        polys = sorted(str(p) for p in db.Region(shapes).merged().each())
        texts = sorted(set("%s@%d,%d" % (s.text_string, s.text_pos.x, s.text_pos.y)
                           for s in shapes.each(db.Shapes.STexts)))
        if not polys and not texts:
            continue
        h.update(("L %d/%d\n" % (info.layer, info.datatype)).encode())
        for p in polys:
            h.update(("P %s\n" % p).encode())
        for t in texts:
            h.update(("T %s\n" % t).encode())
    insts = set()
    for i in cell.each_inst():
        arr = ""
        if i.is_regular_array():
            arr = " %s %s %d %d" % (i.a, i.b, i.na, i.nb)
        insts.add("I %s %s%s" % (ly.cell(i.cell_index).name, i.cplx_trans, arr))
    for s in sorted(insts):
        h.update((s + "\n").encode())
    return h.hexdigest()


def layout_keys(ly):
    return {c.name: cell_key(ly, c) for c in ly.each_cell()}


def read_subckts(path):
    """{name: (pins, sorted cards)} of a SPICE file (continuation lines joined, comments dropped)"""
    with open(path) as f:
        txt = re.sub(r"\n\+", " ", f.read())
    subs = {}
    cur = None
    for line in txt.split("\n"):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            if cur is not None:
                raise ValueError("%s: .subckt %s inside .subckt %s" % (path, t[1], cur))
            cur = t[1]
            if cur in subs:
                raise ValueError("%s: .subckt %s defined twice" % (path, cur))
            subs[cur] = [" ".join(t[2:]), []]
        elif k == ".ends":
            cur = None
        elif cur is not None:
            # a card without its instance name (extractors number them in their own
            # order); a capacitor's two nets in either order
            if k.startswith("c") and len(t) >= 4:
                subs[cur][1].append("C " + " ".join(sorted(t[1:3]) + t[3:]))
            else:
                subs[cur][1].append(k[0].upper() + " " + " ".join(t[1:]))
    if cur is not None:
        raise ValueError("%s: .subckt %s has no .ends" % (path, cur))
    if not subs:
        raise ValueError("%s: no .subckt" % path)
    return {n: (p, tuple(sorted(c))) for n, (p, c) in subs.items()}


def main(argv):
    out = None
    gds = []
    spice = []     # groups of netlists
    args = argv[1:]
    mode = gds
    i = 0
    while i < len(args):
        a = args[i]
        if a == "-out":
            if i + 1 >= len(args):
                print("merge_names: -out needs a file name")
                return 2
            out = args[i + 1]
            i += 2
            continue
        if a == "-spice":
            spice.append([])
            mode = spice[-1]
        elif a.startswith("-"):
            print("merge_names: unknown option '%s' (allowed: -out, -spice)" % a)
            return 2
        else:
            mode.append(a)
        i += 1
    if out is None or len(gds) < 2:
        print("usage: merge_names.py -out MERGED.gds A.gds B.gds ... [-spice a.spice b.spice ...] (two GDS at least)")
        return 2
    # each file on its own
    keys = {}      # cell name -> list of (file, key)
    dbu = {}
    for f in gds:
        ly = db.Layout()
        try:
            if not os.path.isfile(f):
                raise IOError("no such file")
            ly.read(f)
        except Exception as e:  # noqa: BLE001 - any read failure is reported
            print("merge_names: cannot read %s: %s" % (f, e))
            return 2
        if ly.cells() == 0:
            print("merge_names: cannot read %s: no cell" % f)
            return 2
        dbu[f] = ly.dbu
        for n, k in layout_keys(ly).items():
            keys.setdefault(n, []).append((f, k))
    if len(set(round(d * 1e9) for d in dbu.values())) != 1:
        print("merge_names: FAIL database units differ: %s" % ", ".join("%s %g um" % (f, d) for f, d in dbu.items()))
        return 1
    # one layout, merged by cell name
    merged = db.Layout()
    for f in gds:
        merged.read(f)
    d = os.path.dirname(out)
    if d:
        os.makedirs(d, exist_ok=True)
    merged.write(out)
    mkeys = layout_keys(merged)
    tops = [c.name for c in merged.top_cells()]
    bad = []
    for n in sorted(keys):
        if n not in mkeys:
            bad.append("cell %s of %s is missing from the merged layout" % (n, keys[n][0][0]))
            continue
        differ = [f for f, k in keys[n] if k != mkeys[n]]
        if differ:
            fs = [f for f, k in keys[n]]
            bad.append("cell %s is drawn differently in %s (the merged layout's %s differs from the cell in %s)"
                       % (n, " and ".join(fs), n, ", ".join(differ)))
    shared = sorted(n for n in keys if len(keys[n]) > 1)
    print("merge_names: %d GDS files, %d cells, %d cell names, top cells of the merged layout: %s"
          % (len(gds), sum(len(v) for v in keys.values()), len(keys), " ".join(sorted(tops))))
    for n in sorted(keys):
        print("  %-28s %s  %s" % (n, keys[n][0][1][:12], " ".join(os.path.basename(f) for f, k in keys[n])))
    # netlists, group by group
    for grp in spice:
        if len(grp) < 2:
            print("merge_names: -spice needs two netlists at least")
            return 2
        subs = {}
        for f in grp:
            try:
                if not os.path.isfile(f):
                    raise IOError("no such file")
                for n, body in read_subckts(f).items():
                    subs.setdefault(n, []).append((f, body))
            except Exception as e:  # noqa: BLE001
                print("merge_names: cannot read %s: %s" % (f, e))
                return 2
        for n in sorted(subs):
            (f0, b0) = subs[n][0]
            for (f1, b1) in subs[n][1:]:
                if b1 != b0:
                    what = "pins" if b1[0] != b0[0] else "cards"
                    bad.append("subcircuit %s differs between %s and %s (its %s)" % (n, f0, f1, what))
        sshared = sorted(n for n in subs if len(subs[n]) > 1)
        print("merge_names: %d netlists (%s ...), %d subcircuit names, in more than one file: %s"
              % (len(grp), grp[0], len(subs), ", ".join(sshared) if sshared else "none"))
    if bad:
        for b in bad:
            print("merge_names: FAIL " + b)
        return 1
    print("merge_names: PASS: merged layout %s; cell names in more than one file, drawn alike: %s"
          % (out, ", ".join(shared) if shared else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""cells/rf/lef_check.py -- check a register file's LEF against its GDS (issue 14).

  $PYTHON_EXE cells/rf/lef_check.py LEF GDS [PINS]

PINS: the expected pin names, one string separated by spaces (rf::pins).
Checks, each failure printed and counted (exit 1 if any):
  - SIZE equals the GDS boundary (prBoundary 189/4) with the origin at 0 0, and
    every drawn shape lies inside it;
  - every LEF pin shape lies on drawn metal of its layer in the GDS, each
    connected piece of a pin holds a GDS label (text) of the same net, and no
    label of another net; every GDS pin label has a LEF pin; PINS all present;
  - signal pins: the stub that reaches the boundary edge is centred on the
    ORFS ihp-sg13g2 track grid of its layer (make_tracks.tcl: Metal2/Metal4
    x pitch 0.42, Metal3/Metal5 y pitch 0.48, Metal1 0.48), at least the layer's
    minimum width and area (tech LEF: Metal1 0.09 um2, Metal2..Metal5 0.144);
  - the LEF is whole: MACRO, SIZE, 'END <macro>' and 'END LIBRARY' present
    (a LEF cut short fails with its own line);
  - OBS: every drawn shape of every metal layer in the GDS is covered by the
    OBS or by pin shapes of that layer (nothing left uncovered up to the
    highest layer used), and no OBS overlaps a pin shape of its layer.
The LEF reader handles the subset cells/rf/lef.tcl writes.
"""
import re
import sys

import klayout.db as db

GDS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
       "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
TEXT = 25          # label purpose of the metal layers
PIN = 2            # pin purpose
BOUNDARY = (189, 4)
# vertical layers: (x pitch); horizontal layers: (y pitch) -- make_tracks.tcl
TRACK = {"Metal1": ("y", 0.48), "Metal2": ("x", 0.42), "Metal3": ("y", 0.48),
         "Metal4": ("x", 0.42), "Metal5": ("y", 0.48)}
MINAREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}
MINWIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20}


def read_lef(path):
    """-> dict(name, size, pins{name: [(layer, (x0,y0,x1,y1))]}, obs[(layer, rect)], header)"""
    txt = open(path).read()
    m = re.search(r"^MACRO\s+(\S+)", txt, re.M)
    if not m:
        raise ValueError("no MACRO in %s" % path)
    lef = {"name": m.group(1), "pins": {}, "obs": [], "size": None, "origin": (0.0, 0.0)}
    mode, pin, layer = None, None, None
    for raw in txt.splitlines():
        line = raw.split("#")[0].strip()
        if not line:
            continue
        w = line.replace(";", " ").split()
        if w[0] == "SIZE":
            lef["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "ORIGIN":
            lef["origin"] = (float(w[1]), float(w[2]))
        elif w[0] == "PIN":
            mode, pin = "pin", w[1]
            lef["pins"].setdefault(pin, [])
        elif w[0] == "OBS":
            mode = "obs"
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            r = tuple(float(v) for v in w[1:5])
            if mode == "pin":
                lef["pins"][pin].append((layer, r))
            elif mode == "obs":
                lef["obs"].append((layer, r))
        elif w[0] == "END" and len(w) > 1 and mode == "pin" and w[1] == pin:
            mode = None
        elif w[0] == "END" and len(w) == 1 and mode == "obs":
            mode = None
    # a LEF cut short: the macro and the library must both be closed
    if not re.search(r"^\s*END\s+%s\s*$" % re.escape(lef["name"]), txt, re.M):
        raise ValueError("%s: no 'END %s': the LEF is cut short" % (path, lef["name"]))
    if not re.search(r"^\s*END\s+LIBRARY\s*$", txt, re.M):
        raise ValueError("%s: no 'END LIBRARY': the LEF is cut short" % path)
    if lef["size"] is None:
        raise ValueError("%s: macro %s has no SIZE" % (path, lef["name"]))
    return lef


def main(argv):
    lefp, gdsp = argv[1], argv[2]
    want = argv[3].split() if len(argv) > 3 else []
    try:
        lef = read_lef(lefp)
    except (OSError, ValueError, IndexError) as e:
        print("lef-check: FAIL cannot read the LEF: %s" % e)
        return 1
    ly = db.Layout()
    ly.read(gdsp)
    dbu = ly.dbu
    top = ly.cell(lef["name"])
    errs = []
    if top is None:
        print("lef-check: no cell %s in %s" % (lef["name"], gdsp))
        return 1

    def box(r):
        return db.Box(*(int(round(v / dbu)) for v in r))

    def region(layer_dt):
        li = ly.find_layer(*layer_dt)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    # size and boundary
    bnd = region(BOUNDARY)
    W, H = lef["size"]
    if bnd.is_empty():
        errs.append("GDS has no boundary (189/4)")
    else:
        bb = bnd.bbox()
        if bb != box((0, 0, W, H)) or lef["origin"] != (0.0, 0.0):
            errs.append("SIZE %g x %g at the origin differs from the GDS boundary %s" % (W, H, bb.to_dtype(dbu)))
    if not top.bbox().to_dtype(dbu).inside(db.DBox(0, 0, W, H)) and top.dbbox() != db.DBox(0, 0, W, H):
        errs.append("drawn layout %s extends beyond the boundary" % top.dbbox())

    # pin labels per metal layer: [(name, point)]: texts of the top cell that
    # sit on a pin shape (purpose 2) of their layer (Magic ports); labels of
    # internal nets carry no pin shape
    labels = {}
    for lname, (l, _) in GDS.items():
        li = ly.find_layer(l, TEXT)
        lp = ly.find_layer(l, PIN)
        if li is None or lp is None:
            continue
        pinshape = db.Region(top.shapes(lp)).merged()
        for s in top.shapes(li).each():
            if s.is_text():
                pt = s.text.trans.disp
                if pinshape.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).count():
                    labels.setdefault(lname, []).append((s.text.string, pt))

    pinreg = {}
    for pn, shapes in lef["pins"].items():
        if not shapes:
            errs.append("pin %s has no shape" % pn)
        for layer in sorted(set(s[0] for s in shapes)):
            rs = db.Region([box(r) for (lyr, r) in shapes if lyr == layer]).merged()
            pinreg.setdefault(layer, db.Region())
            pinreg[layer] += rs
            metal = region(GDS[layer])
            off = rs - metal
            if not off.is_empty():
                errs.append("pin %s: %s shape %s not on drawn %s" % (pn, layer, off.bbox().to_dtype(dbu), layer))
            for poly in rs.each():
                # inside or on the edge
                names = [n for (n, pt) in labels.get(layer, []) if poly.inside(db.Point(pt.x, pt.y))]
                if pn not in names:
                    errs.append("pin %s: %s piece %s holds no GDS label %s" % (pn, layer, poly.bbox().to_dtype(dbu), pn))
                other = sorted(set(n for n in names if n != pn))
                if other:
                    errs.append("pin %s: %s piece %s holds labels of other nets %s" % (pn, layer, poly.bbox().to_dtype(dbu), other))
                a = poly.area() * dbu * dbu
                if a < MINAREA[layer] - 1e-9:
                    errs.append("pin %s: %s piece area %.4f um2 < minimum %.3f" % (pn, layer, a, MINAREA[layer]))
        # signal pins: the stub touching the boundary on the track grid, and
        # the centre of the pin's bounding box too (OpenROAD's macro placer
        # aligns that centre, MPL-0002)
        if pn in ("VDD", "VSS"):
            continue
        for layer in sorted(set(s[0] for s in shapes)):
            axis, pitch = TRACK[layer]
            rs = [r for (lyr, r) in shapes if lyr == layer]
            c = ((min(r[0] for r in rs) + max(r[2] for r in rs)) / 2 if axis == "x"
                 else (min(r[1] for r in rs) + max(r[3] for r in rs)) / 2)
            if abs(c / pitch - round(c / pitch)) > 1e-6:
                errs.append("pin %s: centre of its %s bounding box %s=%.3f is off the %.2f um track grid"
                            % (pn, layer, axis, c, pitch))
        edge = [(lyr, r) for (lyr, r) in shapes
                if abs(r[1]) < 1e-6 or abs(r[3] - H) < 1e-6 or abs(r[0]) < 1e-6 or abs(r[2] - W) < 1e-6]
        if not edge:
            errs.append("pin %s does not reach the boundary" % pn)
        for lyr, r in edge:
            axis, pitch = TRACK[lyr]
            c = (r[0] + r[2]) / 2 if axis == "x" else (r[1] + r[3]) / 2
            k = c / pitch
            if abs(k - round(k)) > 1e-6:
                errs.append("pin %s: %s centre %s=%.3f is off the %.2f um track grid" % (pn, lyr, axis, c, pitch))
            wd = (r[2] - r[0]) if axis == "x" else (r[3] - r[1])
            if wd < MINWIDTH[lyr] - 1e-9:
                errs.append("pin %s: %s width %.3f < minimum %.2f" % (pn, lyr, wd, MINWIDTH[lyr]))
            if (r[2] - r[0]) * (r[3] - r[1]) < MINAREA[lyr] - 1e-9:
                errs.append("pin %s: %s edge shape area %.4f um2 < minimum %.3f" % (pn, lyr, (r[2] - r[0]) * (r[3] - r[1]), MINAREA[lyr]))

    # every GDS label is a LEF pin; the expected pins are there
    gnames = set(n for v in labels.values() for (n, _) in v)
    for n in sorted(gnames - set(lef["pins"])):
        errs.append("GDS label %s has no LEF pin" % n)
    for n in want:
        if n not in lef["pins"]:
            errs.append("pin %s (rf::pins) missing from the LEF" % n)

    # OBS coverage, up to the highest metal layer drawn
    obs = {}
    for lyr, r in lef["obs"]:
        obs.setdefault(lyr, db.Region())
        obs[lyr] += db.Region(box(r))
    highest = None
    for lname in GDS:
        metal = region(GDS[lname])
        if metal.is_empty():
            continue
        highest = lname
        cover = obs.get(lname, db.Region()) + pinreg.get(lname, db.Region())
        left = metal - cover
        if not left.is_empty():
            errs.append("%s: drawn metal not covered by OBS or pins, e.g. %s (%d pieces)"
                        % (lname, left.bbox().to_dtype(dbu), left.count()))
        if lname in obs and lname in pinreg:
            ov = obs[lname] & pinreg[lname]
            if not ov.is_empty():
                errs.append("%s: OBS overlaps pin shapes at %s" % (lname, ov.bbox().to_dtype(dbu)))

    for e in errs:
        print("lef-check: FAIL " + e)
    npins = len(lef["pins"])
    nsig = len([p for p in lef["pins"] if p not in ("VDD", "VSS")])
    if errs:
        print("lef-check: %s: %d errors" % (lefp, len(errs)))
        return 1
    print("lef-check: %s: %d pins (%d signal pins on the track grid, all on GDS labels of their net, "
          "min area met), SIZE = boundary %.3f x %.3f, metal up to %s covered by OBS/pins"
          % (lef["name"], npins, nsig, W, H, highest))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# tests/cases/limits/plant_cuts.py -- a copy of a signed-off GDS with cut pairs planted
# at the kit's cut-spacing limit (KLayout Python, klayout.db).
#
#   $PYTHON_EXE tests/cases/limits/plant_cuts.py --gds IN.gds --top TOP --out OUT.gds --tsv OUT.tsv
#
# For every cut layer the design uses (Cont 6/0, Via1 19/0, Via2 29/0, Via3 49/0,
# Via4 66/0) it draws in the top cell, to the right of the design, two pairs of
# square cuts of the kit's cut size side by side:
#   fail  the two cuts one grid step closer than the layer's spacing rule
#   pass  the two cuts at exactly the rule's spacing
# Each pair has its own enclosing pads, one rectangle per layer covering both cuts:
#   Cont  GatPoly below (no Activ), Metal1 above
#   ViaN  MetalN below, MetalN+1 above
# The pads enclose the cuts by the largest enclosure rule of the layer plus one cut
# size; their width and area are checked against the kit's minimum. Rule values and
# the grid come from the kit's sg13g2_tech_default.json.
# OUT.tsv: one row per pair (layer, gds, rule, value, grid, want, spacing, cuts box,
# pad box; boxes 'x1 y1 x2 y2' in um). Exit 2 with a message when the GDS cannot be
# read, the top cell is missing, or a cut layer is used that this script cannot plant.
import argparse
import json
import os
import sys

import klayout.db as db

# space between the design's bounding box and the structures, and between structures (um)
FAR = 5.0

# cut layer: gds layer, rule name, size key, spacing key, enclosure keys,
# pad below (name, gds), pad below width/area keys, pad above (name, gds), width/area keys
CUTS = [
    ("Cont", (6, 0), "Cnt.b", "Cnt_a", "Cnt_b", ["Cnt_d", "M1_c", "M1_c1"],
     ("GatPoly", (5, 0)), ("Gat_a", "Gat_e"), ("Metal1", (8, 0)), ("M1_a", "M1_d")),
    ("Via1", (19, 0), "V1.b", "V1_a", "V1_b", ["V1_c", "V1_c1", "Mn_c"],
     ("Metal1", (8, 0)), ("M1_a", "M1_d"), ("Metal2", (10, 0)), ("Mn_a", "Mn_d")),
    ("Via2", (29, 0), "V2.b", "Vn_a", "Vn_b", ["Vn_c", "Vn_c1", "Mn_c"],
     ("Metal2", (10, 0)), ("Mn_a", "Mn_d"), ("Metal3", (30, 0)), ("Mn_a", "Mn_d")),
    ("Via3", (49, 0), "V3.b", "Vn_a", "Vn_b", ["Vn_c", "Vn_c1", "Mn_c"],
     ("Metal3", (30, 0)), ("Mn_a", "Mn_d"), ("Metal4", (50, 0)), ("Mn_a", "Mn_d")),
    ("Via4", (66, 0), "V4.b", "Vn_a", "Vn_b", ["Vn_c", "Vn_c1", "Mn_c"],
     ("Metal4", (50, 0)), ("Mn_a", "Mn_d"), ("Metal5", (67, 0)), ("Mn_a", "Mn_d")),
]
# cut layers whose rules this script does not plant: their presence is an error
OTHER_CUTS = {"TopVia1": (125, 0), "TopVia2": (133, 0)}


def fail(msg):
    print(f"plant_cuts: {msg}", file=sys.stderr)
    sys.exit(2)


def num(v):
    return "%g" % round(v, 6)


def box_um(b, dbu):
    return " ".join(num(c * dbu) for c in (b.left, b.bottom, b.right, b.top))


def main():
    ap = argparse.ArgumentParser(description="plant cut pairs at the kit's spacing limit")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--tsv", required=True)
    ap.add_argument("--rules", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
        "drc", "rule_decks", "sg13g2_tech_default.json"))
    a = ap.parse_args()

    try:
        with open(a.rules) as f:
            rules = json.load(f)["drc_rules"]
    except Exception as e:
        fail(f"kit rule file {a.rules} cannot be read: {e}")

    def rule(k):
        if k not in rules:
            fail(f"kit rule file {a.rules} has no rule {k}")
        return float(rules[k])

    if not os.path.isfile(a.gds):
        fail(f"GDS {a.gds} does not exist")
    ly = db.Layout()
    try:
        ly.read(a.gds)
    except Exception as e:
        fail(f"GDS {a.gds} cannot be read (garbled or truncated?): {e}")
    tops = [c.name for c in ly.top_cells()]
    if not ly.has_cell(a.top):
        fail(f"GDS {a.gds} has no cell {a.top} (top cells: {', '.join(tops) or 'none'})")
    if a.top not in tops:
        fail(f"cell {a.top} of {a.gds} is not a top cell (top cells: {', '.join(tops)})")
    top = ly.cell(a.top)
    bbox = top.bbox()
    if bbox.empty():
        fail(f"top cell {a.top} of {a.gds} is empty")

    dbu = ly.dbu

    def units(v, what):
        u = round(v / dbu)
        if abs(u * dbu - v) > 1e-9:
            fail(f"{what} {v} um is not a multiple of the GDS unit {dbu} um")
        return u

    grid = units(rule("grid"), "grid")

    def used(gds):
        li = ly.find_layer(*gds)
        return li is not None and not top.bbox_per_layer(li).empty()

    for name, gds in OTHER_CUTS.items():
        if used(gds):
            fail(f"{a.gds} uses {name} {gds[0]}/{gds[1]}, for which no cut pair is planted")

    far = units(FAR, "distance")
    x0 = -(-(bbox.right + far) // grid) * grid
    y = (bbox.bottom // grid) * grid
    rows = []
    planted = 0
    for (name, gds, rname, ka, kb, kenc, below, kbelow, above, kabove) in CUTS:
        if not used(gds):
            continue
        size = units(rule(ka), ka)
        space = units(rule(kb), kb)
        enc = -(-(units(max(rule(k) for k in kenc), "enclosure") + size) // grid) * grid
        x = x0
        height = 0
        for want, s in (("fail", space - grid), ("pass", space)):
            c1 = db.Box(x + enc, y + enc, x + enc + size, y + enc + size)
            c2 = db.Box(x + enc + size + s, y + enc, x + enc + 2 * size + s, y + enc + size)
            cuts = c1 + c2
            pad = cuts.enlarged(enc, enc)
            for (pname, pgds), (kw, karea) in ((below, kbelow), (above, kabove)):
                w = min(pad.width(), pad.height()) * dbu
                ar = pad.width() * pad.height() * dbu * dbu
                if w < rule(kw) or ar < rule(karea):
                    fail(f"{name} {want} pad on {pname} is {num(w)} um wide, {num(ar)} um2: "
                         f"below {kw} {rule(kw)} or {karea} {rule(karea)}")
                top.shapes(ly.layer(*pgds)).insert(pad)
            li = ly.layer(*gds)
            top.shapes(li).insert(c1)
            top.shapes(li).insert(c2)
            rows.append([name, f"{gds[0]}/{gds[1]}", rname, num(rule(kb)), num(grid * dbu), want,
                         num(s * dbu), box_um(cuts, dbu), box_um(pad, dbu)])
            print(f"plant_cuts: {name} {want} pair, spacing {num(s * dbu)} um ({rname} {num(rule(kb))}),"
                  f" cuts at ({box_um(cuts, dbu)}), pads {below[0]}/{above[0]} "
                  f"({box_um(pad, dbu)})")
            x = pad.right + far
            height = max(height, pad.height())
            planted += 1
        y += height + far
    if not planted:
        fail(f"{a.gds} (top {a.top}) uses none of the cut layers "
             f"{', '.join(f'{c[0]} {c[1][0]}/{c[1][1]}' for c in CUTS)}")

    try:
        ly.write(a.out)
    except Exception as e:
        fail(f"cannot write {a.out}: {e}")
    with open(a.tsv, "w") as f:
        f.write("layer\tgds\trule\tvalue\tgrid\twant\tspacing\tcuts\tpad\n")
        for r in rows:
            f.write("\t".join(r) + "\n")
    print(f"plant_cuts: {planted} pairs planted in {a.top}, written to {a.out} and {a.tsv}")


if __name__ == "__main__":
    main()

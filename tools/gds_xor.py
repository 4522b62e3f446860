# tools/gds_xor.py -- compare two GDS files of the same cell layer by layer
# (KLayout region XOR over the flattened cell) and by their text labels.
#   $PYTHON_EXE tools/gds_xor.py a.gds b.gds TOPCELL
# Prints the layers that differ (XOR area); exit 1 if anything differs.
# Used to show that the signed-off rf_bitcell is unchanged (reports/rf_read_stack.md).
import sys, klayout.db as db
a, b, top = sys.argv[1], sys.argv[2], sys.argv[3]
la, lb = db.Layout(), db.Layout()
la.read(a); lb.read(b)
ta, tb = la.cell(top), lb.cell(top)
keys = set((i.layer, i.datatype) for i in la.layer_infos()) | set((i.layer, i.datatype) for i in lb.layer_infos())
bad = 0; n = 0
for (l, d) in sorted(keys):
    ia = la.find_layer(l, d); ib = lb.find_layer(l, d)
    ra = db.Region(ta.begin_shapes_rec(ia)) if ia is not None else db.Region()
    rb = db.Region(tb.begin_shapes_rec(ib)) if ib is not None else db.Region()
    x = ra ^ rb
    n += 1
    if not x.is_empty():
        bad += 1; print(f"layer {l}/{d}: XOR area {x.area()*la.dbu**2:.4f} um2")
ta_t = sorted((s.text.string, s.text.x, s.text.y) for ly in la.layer_indexes() for s in ta.shapes(ly).each() if s.is_text())
tb_t = sorted((s.text.string, s.text.x, s.text.y) for ly in lb.layer_indexes() for s in tb.shapes(ly).each() if s.is_text())
if ta_t != tb_t: bad += 1; print("labels differ")
print(f"{top}: {n} layers compared, {bad} differ; bbox {ta.bbox()} vs {tb.bbox()}")
sys.exit(1 if bad else 0)

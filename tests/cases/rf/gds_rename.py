"""tests/cases/rf/gds_rename.py -- a damaged copy of a register file's GDS for the cell-name
check (tests/cases/rf/merge_names.py): one cell renamed, so that it takes another
variant's cell name.

  $PYTHON_EXE tests/cases/rf/gds_rename.py -in IN.gds -out OUT.gds -cell OLD -as NEW ?-nudge 0|1?

-nudge 1: one shape of the renamed cell (the lowest-left shape of its lowest layer
number/datatype) is also moved by one database unit in x, and the copy is refused unless
that changed the cell's content key (merge_names.cell_key): the smallest difference a
drawn cell can have. The input is never changed. Exit 2 with a message naming the
parameter when the input cannot be read, OLD is not a cell of it or NEW already is.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_names import cell_key  # noqa: E402


def main(argv):
    o = {"-in": None, "-out": None, "-cell": None, "-as": None, "-nudge": "0"}
    a = argv[1:]
    if len(a) % 2:
        print("gds_rename: options must be -name value pairs")
        return 2
    for k, v in zip(a[0::2], a[1::2]):
        if k not in o:
            print("gds_rename: unknown parameter '%s' (allowed: %s)" % (k, ", ".join(o)))
            return 2
        o[k] = v
    for k in ("-in", "-out", "-cell", "-as"):
        if not o[k]:
            print("gds_rename: parameter '%s' is required" % k)
            return 2
    if o["-nudge"] not in ("0", "1"):
        print("gds_rename: parameter '-nudge' = '%s' not allowed (0 or 1)" % o["-nudge"])
        return 2
    ly = db.Layout()
    try:
        if not os.path.isfile(o["-in"]):
            raise IOError("no such file")
        ly.read(o["-in"])
    except Exception as e:  # noqa: BLE001
        print("gds_rename: parameter '-in' = '%s': cannot read it: %s" % (o["-in"], e))
        return 2
    c = ly.cell(o["-cell"])
    if c is None:
        print("gds_rename: parameter '-cell' = '%s' is not a cell of %s (cells: %s)"
              % (o["-cell"], o["-in"], ", ".join(x.name for x in ly.each_cell())))
        return 2
    if ly.cell(o["-as"]) is not None:
        print("gds_rename: parameter '-as' = '%s' is already a cell of %s" % (o["-as"], o["-in"]))
        return 2
    before = cell_key(ly, c)
    c.name = o["-as"]
    what = "renamed %s -> %s" % (o["-cell"], o["-as"])
    if o["-nudge"] == "1":
        lis = sorted((i for i in ly.layer_indexes() if not c.shapes(i).is_empty()),
                     key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype))
        moved = False
        for li in lis:
            shapes = [s for s in c.shapes(li).each() if not s.is_text()]
            if not shapes:
                continue
            s = min(shapes, key=lambda x: (x.bbox().left, x.bbox().bottom, x.bbox().right, x.bbox().top))
            s.transform(db.Trans(1, 0))
            if cell_key(ly, c) != before:
                what += ", one shape on layer %s moved by one database unit (%g um) in x" % (ly.get_info(li), ly.dbu)
                moved = True
                break
            s.transform(db.Trans(-1, 0))
        if not moved:
            print("gds_rename: no shape of %s could be moved so that its content changes" % o["-cell"])
            return 2
    d = os.path.dirname(o["-out"])
    if d:
        os.makedirs(d, exist_ok=True)
    ly.write(o["-out"])
    print("gds_rename: %s: %s, written to %s" % (o["-in"], what, o["-out"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

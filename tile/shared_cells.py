"""tile/shared_cells.py -- cells that two or more macro GDS files both hold must be drawn
alike, because the ORFS flow merges the macros' GDS by cell name (run by tile/tile.tcl).

  $PYTHON_EXE tile/shared_cells.py A.gds B.gds [...]

For every cell name found in more than one file, each layer of the cell (its own
shapes, not its children's) is compared by XOR and the child instances by name and
placement. Prints the shared cells; exits 1 naming the first cell drawn differently,
2 when a file cannot be read.
"""
import sys

import klayout.db as db


def own(ly, cell):
    """{(layer, datatype): Region} of the cell's own shapes, and its instances"""
    shapes = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        r = db.Region(cell.shapes(li))
        if not r.is_empty():
            shapes[(info.layer, info.datatype)] = r
    insts = sorted((ly.cell(i.cell_index).name, str(i.trans), str(i.cplx_trans)) for i in cell.each_inst())
    return shapes, insts


def main(argv):
    files = argv[1:]
    if len(files) < 2:
        print("usage: shared_cells.py A.gds B.gds [...]")
        return 2
    seen = {}
    for f in files:
        ly = db.Layout()
        try:
            ly.read(f)
        except Exception as e:  # noqa: BLE001 - any read failure is reported
            print("shared_cells: cannot read %s: %s" % (f, e))
            return 2
        for c in ly.each_cell():
            seen.setdefault(c.name, []).append((f, ly, c))
    shared = sorted(n for n, v in seen.items() if len(v) > 1)
    for n in shared:
        (fa, la, ca) = seen[n][0]
        sa, ia = own(la, ca)
        for (fb, lb, cb) in seen[n][1:]:
            sb, ib = own(lb, cb)
            if ia != ib:
                print("shared_cells: cell %s is drawn differently in %s and %s (its instances differ)" % (n, fa, fb))
                return 1
            for k in sorted(set(sa) | set(sb)):
                ra = sa.get(k, db.Region())
                rb = sb.get(k, db.Region())
                if la.dbu != lb.dbu or not (ra ^ rb).is_empty():
                    print("shared_cells: cell %s is drawn differently in %s and %s (layer %d/%d)" % (n, fa, fb, k[0], k[1]))
                    return 1
    print("shared_cells: %s: %s" % (" ".join(files), ("shared cells drawn alike: " + ", ".join(shared)) if shared else "no shared cells"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

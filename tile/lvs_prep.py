"""tile/lvs_prep.py -- the tile's GDS for LVS extraction (run by tile/tile.tcl).

  $PYTHON_EXE tile/lvs_prep.py IN.gds OUT.gds MACRO.gds [MACRO2.gds ...]

In every cell that comes from a macro's GDS (MACRO.gds: the register file
and its bitcell), texts that do not sit on a pin shape (purpose 2) of their
layer are removed: they name internal nets (readable extracted netlists of
the block), and Magic, reading a GDS whose cells carry no port labels, would
make every text a subcircuit pin. What is left are the macro's pins, matched
by name against the schematic. Prints how many texts were kept and removed.
"""
import sys

import klayout.db as db

TEXT, PIN = 25, 2


def main(argv):
    src, dst, macros = argv[1], argv[2], argv[3:]
    if not macros:
        print("usage: lvs_prep.py IN.gds OUT.gds MACRO.gds [MACRO2.gds ...]")
        return 2
    names = set()
    for macro in macros:
        m = db.Layout()
        m.read(macro)
        names |= set(c.name for c in m.each_cell())
    ly = db.Layout()
    ly.read(src)
    kept = removed = 0
    for c in ly.each_cell():
        if c.name not in names:
            continue
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if info.datatype != TEXT:
                continue
            lp = ly.find_layer(info.layer, PIN)
            pins = db.Region(c.shapes(lp)) if lp is not None else db.Region()
            for s in list(c.shapes(li).each()):
                if not s.is_text():
                    continue
                p = s.text.trans.disp
                if not pins.is_empty() and pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count():
                    kept += 1
                else:
                    c.shapes(li).erase(s)
                    removed += 1
    ly.write(dst)
    print("lvs_prep: %s: macro cells %s: %d pin texts kept, %d internal net texts removed"
          % (dst, " ".join(sorted(names)), kept, removed))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

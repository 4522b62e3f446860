"""tools/netlist_same.py -- two SPICE netlists hold the same circuit card for card once
subcircuit names are mapped: used to show that a rename of cells changed nothing else
(reports/rf_cell_names.md).

  python3 tools/netlist_same.py OLD.spice NEW.spice [OLDNAME=NEWNAME ...]

Every OLDNAME in OLD's text is read as NEWNAME. Per subcircuit, the pins must be equal and
the cards must be equal as a multiset, instance names left out (extractors number devices
and capacitors in their own order) and a capacitor's two nets in either order.
Continuation lines are joined, comments dropped. Prints one line per subcircuit and
SAME or DIFFERENT; exit 0 when the same, 1 when not, 2 when a file cannot be read.
"""
import collections
import re
import sys


def cards(path, maps):
    with open(path) as f:
        txt = f.read()
    for old, new in maps:
        txt = txt.replace(old, new)
    txt = re.sub(r"\n\+", " ", txt)
    subs = collections.OrderedDict()
    cur = None
    for line in txt.split("\n"):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1]
            subs[cur] = [collections.Counter(), " ".join(t[2:])]
            continue
        if k == ".ends":
            cur = None
            continue
        if cur is None:
            continue
        if k.startswith("c") and len(t) >= 4:
            key = "C " + " ".join(sorted(t[1:3]) + t[3:])
        else:
            key = k[0].upper() + " " + " ".join(t[1:])
        subs[cur][0][key] += 1
    if not subs:
        raise ValueError("no .subckt in %s" % path)
    return subs


def main(argv):
    if len(argv) < 3:
        print("usage: netlist_same.py OLD.spice NEW.spice [OLDNAME=NEWNAME ...]")
        return 2
    maps = []
    for m in argv[3:]:
        if "=" not in m or m.startswith("=") or m.endswith("="):
            print("netlist_same: '%s' is not OLDNAME=NEWNAME" % m)
            return 2
        maps.append(tuple(m.split("=", 1)))
    try:
        a = cards(argv[1], maps)
        b = cards(argv[2], [])
    except (IOError, OSError, ValueError) as e:
        print("netlist_same: cannot read: %s" % e)
        return 2
    bad = False
    if sorted(a) != sorted(b):
        print("netlist_same: subcircuits differ: %s / %s" % (" ".join(sorted(a)), " ".join(sorted(b))))
        bad = True
    for s in b:
        if s not in a:
            continue
        if a[s][1] != b[s][1]:
            print("netlist_same: %s: pins differ" % s)
            bad = True
        elif a[s][0] != b[s][0]:
            d1 = a[s][0] - b[s][0]
            d2 = b[s][0] - a[s][0]
            print("netlist_same: %s: %d cards only in %s, %d only in %s, e.g. %s / %s"
                  % (s, sum(d1.values()), argv[1], sum(d2.values()), argv[2], list(d1)[:1], list(d2)[:1]))
            bad = True
        else:
            print("netlist_same: %s: %d cards alike" % (s, sum(b[s][0].values())))
    print("DIFFERENT" if bad else "SAME")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

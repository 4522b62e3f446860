# tools/layout_png.py -- render a GDS to a PNG with the kit's layer colours
# (KLayout Python, headless).
#   $PYTHON_EXE tools/layout_png.py in.gds topcell out.png width height ?--box x0 y0 x1 y1? ?--no-text?
# Without --box the cell is fitted into the picture (zoom_fit, with KLayout's margin).
# With --box (um, the cell's coordinates) exactly that box fills the picture: give
# width / height in the box's own aspect ratio, and a point (x, y) of the cell is at
# pixel ((x - x0) * width / (x1 - x0), (y1 - y) * height / (y1 - y0)) (cells/rf/flow.tcl
# draws the floor plan over it). --no-text: the layout's text labels not drawn.
import sys, os
import klayout.db as db
import klayout.lay as lay

def usage(why):
    sys.exit("layout_png.py: %s (usage: in.gds topcell out.png width height ?--box x0 y0 x1 y1? ?--no-text?)" % why)

args = sys.argv[1:]
if len(args) < 5:
    usage("too few arguments")
gds, top, png = args[0], args[1], args[2]
try:
    w, h = int(args[3]), int(args[4])
except ValueError:
    usage("width and height must be integers")
box, text = None, True
rest = args[5:]
while rest:
    if rest[0] == "--box" and len(rest) >= 5:
        try:
            box = [float(v) for v in rest[1:5]]
        except ValueError:
            usage("--box needs four numbers")
        rest = rest[5:]
    elif rest[0] == "--no-text":
        text = False
        rest = rest[1:]
    else:
        usage("unknown argument '%s'" % rest[0])
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if not text:
    view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
cv = view.active_cellview()
cell = cv.layout().cell(top)
if cell is None:
    sys.exit("layout_png.py: no cell '%s' in %s" % (top, gds))
cv.cell = cell
view.max_hier()
if box:
    view.save_image_with_options(png + ".tmp.png", w, h, 0, 0, 0, db.DBox(*box), False)
else:
    view.zoom_fit()
    view.save_image(png + ".tmp.png", w, h)
os.replace(png + ".tmp.png", png)

# tools/layout_png.py -- render a GDS to a PNG with the kit's layer colours
# (KLayout Python, headless).  $PYTHON_EXE tools/layout_png.py in.gds topcell out.png width height
import sys, os
import klayout.db as db
import klayout.lay as lay

gds, top, png, w, h = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), int(sys.argv[5])
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
cv = view.active_cellview()
cv.cell = cv.layout().cell(top)
view.max_hier()
view.zoom_fit()
view.save_image(png + ".tmp.png", w, h)
os.replace(png + ".tmp.png", png)

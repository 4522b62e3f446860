# cells/slice/png.py -- small layout picture of a GDS (klayout -zz -r png.py -rd gds=X -rd png=Y -rd w=900 ?-rd box=x0,y0,x1,y1?)
import pya
gds = globals().get("gds"); png = globals().get("png"); w = int(globals().get("w", "900"))
view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = globals().get("lyp")
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
zb = globals().get("box")   # optional "x0,y0,x1,y1" in um
box = view.box()
if zb:
    x0, y0, x1, y1 = [float(v) for v in zb.split(",")]
    box = pya.DBox(x0, y0, x1, y1)
    view.zoom_box(box)
h = max(120, int(w * box.height() / box.width())) if box.width() > 0 else w
view.save_image(png, w, h)
print("wrote", png)

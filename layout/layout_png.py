# layout_png.py -- PNG picture of a GDS with the kit's layer colours
# (klayout -zz -r layout/layout_png.py -rd gds=... -rd cell=... -rd out=...
#  -rd lyp=... [-rd w=1200 -rd h=...]).  Only a picture: no layout is drawn.
import pya
gds = gds  # noqa: F821 (set by -rd)
out = out  # noqa: F821
w = int(globals().get("w", "1200"))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)  # noqa: F821
c = globals().get("cell", "")
lay = view.cellview(idx).layout()
if c:
    view.cellview(idx).cell = lay.cell(c)
view.max_hier()
# hide layers that hide everything else (fill/blockage/text-only, nwell outline kept)
hide = {"Substrate", "EXTBlock", "Recog", "TEXT", "PolyRes", "SalBlock", "ThickGateOx"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    nm = lp.name.split(".")[0].split(" ")[0]
    if nm in hide:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
bb = view.cellview(idx).cell.dbbox()
h = int(globals().get("h", str(max(200, int(w * bb.height() / max(bb.width(), 1e-9))))))
view.resize(w, h)
view.zoom_box(bb.enlarged(0.5, 0.5))
view.save_image(out, w, h)
print("PNG", out, w, h)

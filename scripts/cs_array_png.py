"""doc/cs_array.png from build/layout/cs_array.gds (klayout -zz -r scripts/cs_array_png.py)."""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = globals().get("gds") or os.path.join(ROOT, "build/layout/cs_array.gds")
png = globals().get("png") or os.path.join(ROOT, "doc/cs_array.png")
size = int(globals().get("size") or 600)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
# the plate (Metal4, Metal5, Via4) hides everything under it: leave it out of the picture
layout = view.cellview(0).layout()
hidden = {(50, 0), (66, 0), (67, 0), (125, 0), (126, 0)}   # Metal4, Via4, Metal5, TopVia1, TopMetal1
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False
        view.set_layer_properties(it, node)
    it.next()
view.zoom_fit()
box = view.box()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)
print(f"cs_array_png: wrote {png} ({size} x {height})")

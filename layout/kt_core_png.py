# layout picture: python3 layout/kt_core_png.py build/layout/kt_core.gds doc/plots/kt_core_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# implants, markers and pin shapes only clutter a picture this small
hidden = ("areaid", "pr", "bound", "label", "pin", "text", "dnwell", "nsdm", "psdm", "lvtn",
          "hvtp", "npc", "cfom", "pad", "tap", "licon", "mcon", "via")
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    name = props.name.lower()
    if any(name.startswith(word) for word in hidden):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

box = view.active_cellview().layout().top_cell().dbbox()
width = 900
view.zoom_fit()
view.save_image(png, width, int(width * box.height() / box.width()) + 20)

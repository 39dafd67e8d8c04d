import os

import pya

source = os.environ.get("GDS", "build/gds/biquad.gds")
target = os.environ.get("PNG", "doc/biquad-layout.png")
width = int(os.environ.get("WIDTH", "900"))

view = pya.LayoutView()
view.load_layout(source, 0)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
# texts off: the kit's cells carry device names that only clutter the picture
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(target, width, int(width * box.height() / box.width()))

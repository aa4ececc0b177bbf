# Writes doc/plots/biquad_layout.png and doc/plots/kouri_track_layout.png from build/layout/ with the kit's
# layer colours. Run from the project root: klayout -zz -r scripts/layout_png.py (make plots).
import os
import pya

root = os.getcwd()
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for cell, width, height in (("biquad", 900, 720), ("kouri_track", 1200, 540)):
    view = pya.LayoutView()
    view.load_layout(os.path.join(root, "build", "layout", cell + ".gds"), True)
    view.load_layer_props(kit)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(root, "doc", "plots", cell + "_layout.png"), width, height)

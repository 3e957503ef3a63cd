# khn_core layout plot
# Run: klayout -zz -r layout/khn_core_png.py (after make layout); writes doc/khn_core_layout.png.
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout("build/gds/khn_core.gds")
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/khn_core_layout.png", 1400, 820)
print("khn_core: wrote doc/khn_core_layout.png")

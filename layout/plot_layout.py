# ----------------------------------------------------------------------------
# plot_layout.py   PNG of the drawn core, for klayout -zz
# ----------------------------------------------------------------------------
#
# klayout -zz -rd gds=build/layout/fvf_integrator.gds -rd png=doc/plots/fvf_integrator.png \
#         -r layout/plot_layout.py

import os

import pya

gds = globals().get("gds", "build/layout/fvf_integrator.gds")
png = globals().get("png", "doc/plots/fvf_integrator.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 760)

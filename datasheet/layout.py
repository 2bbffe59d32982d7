# ------------------------------------------------------------------------------
# layout.py    KLayout picture of the tiars_idac layout
# ------------------------------------------------------------------------------

# klayout -b -r datasheet/layout.py -rd gds=GDS -rd lyp=LYP -rd png=PNG

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 500, 1150)

import sys

import klayout.lay as lay

PDK_PROPERTIES = sys.argv[3] if len(sys.argv) > 3 else None

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(sys.argv[1], True)
if PDK_PROPERTIES:
    view.load_layer_props(PDK_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 900)

# ------------------------------------------------------------------------------
# picture.py   PNG of a drawn block for the documents
# ------------------------------------------------------------------------------
# Runs inside KLayout:
#   klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -r layout/picture.py
# The picture is generated; make picture writes it again.

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (129, 0), (125, 0)}
OUTLINED = {(36, 0), (67, 0), (126, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by klayout -rd)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# markers hidden, capacitor plates outlined so the rows show below them
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    if key in HIDDEN:
        layer.visible = False
    if key in OUTLINED:
        layer.dither_pattern = 1
        layer.width = 2
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 1000)  # noqa: F821

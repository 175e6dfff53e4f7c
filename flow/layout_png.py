# ==============================================================================
# layout_png.py   PNG of the routed logic from its GDS
# ==============================================================================
# klayout -zz -r flow/layout_png.py -rd gds=GDS -rd png=PNG
import os
import sys

import pya

WIDTH  = 900
HEIGHT = 900

# Routing metals of the ASAP7 GDS map (layer, colour), lowest first. M1 is
# left out, because inside the cells it hides the routing.
METALS = {
    20: 0x3d7be0,   # M2
    30: 0x2fb34a,   # M3
    40: 0xe0a020,   # M4
    50: 0xd03a3a,   # M5
    60: 0xb050d0,   # M6
    70: 0x30c0c0,   # M7
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
# klayout takes a SystemExit with a message as success, so errors exit by code
def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("gds", "png"):
    if name not in globals() or not globals()[name]:
        fail(f"-rd {name}=... is missing")
if not os.path.isfile(gds):
    fail(f"no GDS at {gds}; run make flow first")

# ------------------------------------------------------------------------------
# View with the metals alone
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

shown = 0
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    layer, datatype = node.source_layer, node.source_datatype
    if datatype == 0 and layer in METALS:
        node.fill_color = METALS[layer]
        node.frame_color = METALS[layer]
        node.dither_pattern = 0
        node.visible = True
        shown += 1
    else:
        node.visible = False
    view.set_layer_properties(properties, node)
    properties.next()
if shown == 0:
    fail(f"no routing metal in {gds}")

# ------------------------------------------------------------------------------
# Image
# ------------------------------------------------------------------------------
view.zoom_fit()
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
print(f"layout_png: wrote {png} with {shown} metal layers")

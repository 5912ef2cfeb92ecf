# ============================================================================
# layout_png.py   picture of the routed logic for the notes
# ============================================================================
import sys

import pya

SIZE   = 720
COLORS = {"M1": 0x5a6e8c, "M2": 0x3c8cdc, "M3": 0x3cb45a, "M4": 0xe6a02d, "M5": 0xd23c3c,
          "M6": 0x9b5ad2, "M7": 0xe6dc50, "V1": 0xffffff, "V2": 0xffffff, "V3": 0xffffff,
          "V4": 0xffffff, "V5": 0xffffff, "V6": 0xffffff}

for name in ("gds", "lyp", "png"):
    if name not in globals():
        print(f"layout_png: -rd {name}=... is not given", file=sys.stderr)
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, 0)
if not view.load_layer_props(lyp):
    print(f"layout_png: cannot read the layer properties {lyp}", file=sys.stderr)
    sys.exit(1)

# routing layers only, as the cells' base layers hide the wires
for layer in view.each_layer():
    words = layer.name.split()
    shown = len(words) >= 2 and words[-2] in COLORS and words[-1] == "drawing"
    layer.visible = shown
    if shown:
        layer.fill_color     = COLORS[words[-2]]
        layer.frame_color    = COLORS[words[-2]]
        layer.dither_pattern = 0
        layer.transparent    = True

view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)

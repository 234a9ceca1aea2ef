# ============================================================================
# plot_layout.py   PNG of a GDS top cell, drawn layers only
# ============================================================================

import os

import pya

SOURCE = os.environ.get("PLOT_GDS", "build/gds/pt_disc.gds")
TARGET = os.environ.get("PLOT_PNG", "doc/plots/pt_disc_layout.png")
WIDTH  = int(os.environ.get("PLOT_WIDTH", "900"))

# Drawn layers shown, bottom first: (layer, datatype), fill colour, stipple, frame width
SHOWN = [
    ((31, 0),   0xd8ecd0, 0, 1),  # NWell
    ((1, 0),    0x3aa040, 0, 1),  # Activ
    ((5, 0),    0xd03020, 0, 1),  # GatPoly
    ((128, 0),  0xa04040, 3, 1),  # PolyRes, the rppd bodies
    ((8, 0),    0x2050d0, 5, 1),  # Metal1
    ((10, 0),   0xc020c0, 9, 1),  # Metal2
    ((30, 0),   0xe08000, 7, 1),  # Metal3
    ((50, 0),   0x008080, 7, 1),  # Metal4
    ((36, 0),   0x202020, 1, 3),  # MIM, the cap_cmim plates
    ((126, 0),  0x303030, 1, 1),  # TopMetal1
]

if not os.path.isfile(SOURCE):
    raise SystemExit(f"plot_layout.py: no such file: {SOURCE}")

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple, frame in SHOWN:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = frame
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.box()
height = int(round(WIDTH * box.height() / box.width()))
os.makedirs(os.path.dirname(TARGET) or ".", exist_ok=True)
view.save_image_with_options(TARGET, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {TARGET}, {WIDTH} x {height} px, {os.path.getsize(TARGET)} bytes")

# ==============================================================================
# plot.py: PNG of a layout through KLayout
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ---- layers drawn, bottom to top: GDS layer, datatype, colour, dither pattern ----
LAYERS = [
    ((31, 0),  0xc8c8c8, 2),    # NWell
    ((1, 0),   0x3fa34d, 0),    # Activ
    ((128, 0), 0xd9822b, 0),    # PolyRes
    ((5, 0),   0xd62828, 0),    # GatPoly
    ((8, 0),   0x2b59c3, 5),    # Metal1
    ((10, 0),  0x8e44ad, 5),    # Metal2
    ((30, 0),  0x16a085, 9),    # Metal3
    ((50, 0),  0xb7950b, 9),    # Metal4
    ((36, 0),  0x7f8c8d, 3),    # MIM
    ((126, 0), 0x34495e, 1),    # TopMetal1
]
WIDTH = 700


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    layout = db.Layout()
    layout.read(argv[1])
    box = layout.top_cell().dbbox()
    height = max(1, int(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(argv[1], False)
    view.clear_layers()
    for (layer, datatype), colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, height)
    print(f"plot.py: {argv[2]}, {WIDTH} x {height} px")


if __name__ == "__main__":
    main(sys.argv)

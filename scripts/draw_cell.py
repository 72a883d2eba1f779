"""PNG drawing of one cell's GDS in the kit's layer colours. Run as
klayout -zz -r scripts/draw_cell.py -rd gds=CELL.gds -rd png=CELL.png -rd lyp=sky130A.lyp"""

import sys

import klayout.lay as lay

# Layers drawn, by the kit's names; the rest stay hidden
SHOWN = {"nwell.drawing", "diff.drawing", "poly.drawing", "licon1.drawing", "li1.drawing", "li1.label",
         "mcon.drawing", "met1.drawing", "met1.label"}
PIXELS_PER_UM = 160


def fail(message):
    print(f"draw_cell: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for name in ("gds", "png", "lyp"):
        if name not in globals():
            fail(f"missing -rd {name}=...")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    top = view.active_cellview().layout().top_cell()
    if top is None:
        fail(f"{gds} holds no cell")
    shown = set()
    for layer in view.each_layer():
        name = layer.name.split(" - ")[0]
        layer.visible = name in SHOWN
        if layer.visible:
            shown.add(name)
    if shown != SHOWN:
        fail(f"{lyp} names no layer {sorted(SHOWN - shown)}")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, int(box.width() * PIXELS_PER_UM) + 40, int(box.height() * PIXELS_PER_UM) + 40)


main()
